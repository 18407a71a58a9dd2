* Wenlo error amplifier

.subckt wenlo_ea VIN VSS VOUT INP INN OUT IB PDH SUP

* bias diode and tails
* Finger counts follow the drawn unit fingers, so the schematic simulates as the layout does.
XMB IB IB VSS VSS sg13_lv_nmos w=1u l=8u ng=2 $ weak inversion at every corner, saturated above 0.1 V
XMT1 tail IB VSS VSS sg13_lv_nmos w=1u l=8u ng=2
XMT2 tail IB VSS VSS sg13_lv_nmos w=1u l=8u ng=2
XMT3 tail IB VSS VSS sg13_lv_nmos w=1u l=8u ng=2
XMTS stail IB VSS VSS sg13_lv_nmos w=1u l=8u ng=2
XMTO otail IB VSS VSS sg13_lv_nmos w=1u l=8u ng=2

* input pair
XM1 mirror INP tail VSS sg13_lv_nmos w=0.8u l=30u ng=2 $ gm/ID 12 at slow lowers the tail node for the floor, long L for gain
XM2 OUT INN tail VSS sg13_lv_nmos w=0.8u l=30u ng=2

* load mirror on VOUT
* The diode runs at MC's current density with its well on VOUT, so the mirror node sits at VCTRL
* at every supply, process and temperature.
XM3 mirror mirror VOUT VOUT sg13_lv_pmos w=16u l=10u ng=4 $ MC's W/L times a tenth of its current, 10 um for gain
XM4 OUT mirror VOUT VOUT sg13_lv_pmos w=16u l=10u ng=4

* compensation
XCC OUT VSS cap_cmim w=51u l=51u $ 3.90 pF, outer unity gain 1.2 x 25 kHz at slow

* start-up pair
* XPB returns twice the XMS2 current to sdiode, so XPD carries only the excess of XMS1
* and turns fully off once INN rises past about 3/4 of INP.
XMS1 sdiode INP stail VSS sg13_lv_nmos w=0.5u l=2u $ narrow side of the start-up pair
XMS2 sreturn INN stail VSS sg13_lv_nmos w=8u l=2u ng=1 $ 16x XMS1, moves the crossover below INP

* start-up mirrors
XPR sreturn sreturn VIN VIN sg13_lv_pmos w=1u l=2u $ start-up mirror diode
XPB sdiode sreturn VIN VIN sg13_lv_pmos w=2u l=2u ng=2 $ 2x XPR, holds XPD off above the crossover
XPD sdiode sdiode VIN VIN sg13_lv_pmos w=1u l=2u $ start-up mirror diode
XPO OUT sdiode VIN VIN sg13_lv_pmos w=3u l=2u ng=3 $ 3x XPD into OUT
XPSU SUP sdiode VIN VIN sg13_lv_pmos w=2u l=2u ng=2 $ 2x XPD, the core's wake-up sink and ND reset, a larger copy delays VCTRL

* overvoltage pair
* XPOB returns twice the XMO1 current to osense, so XPOD conducts only once INN passes
* about 1.05 INP, and nothing flows in the pull-down below that.
XMO1 oref INP otail VSS sg13_lv_nmos w=2u l=2u $ weak inversion, threshold n Ut ln 2
XMO2 osense INN otail VSS sg13_lv_nmos w=2u l=2u

* overvoltage mirrors
* Short PMOS keep the gate load on osense small, because the pull-down must let go soon after FB.
XPOR oref oref VIN VIN sg13_lv_pmos w=1u l=0.5u
XPOB osense oref VIN VIN sg13_lv_pmos w=2u l=0.5u ng=2 $ 2x XPOR sets the threshold
XPOD osense osense VIN VIN sg13_lv_pmos w=1u l=0.5u
XPOO odown osense VIN VIN sg13_lv_pmos w=8u l=0.5u ng=8 $ 8x XPOD
XNOD odown odown VSS VSS sg13_lv_nmos w=0.5u l=4u
XNOO OUT odown VSS VSS sg13_lv_nmos w=0.5u l=16u $ a quarter of XNOD, so a release overshoot cannot drag VCTRL far below its level
XNVS VOUT odown VSS VSS sg13_lv_nmos w=32u l=1u ng=16 $ discharges VOUT while MP is off, up to 100 uA at slow

* leakage floor
* XNOL takes up to one IB from odown, so the leakage of XPOO at fast never reaches XNOO.
XNOL odown IB VSS VSS sg13_lv_nmos w=1u l=8u ng=2

* pull-down limit
* XPF copies MC's current at 1/64, and XNFS subtracts it from odown, so the pull-down
* eases once MC draws many times its zero-load current and VCTRL is not driven far below its level.
XPF ofb OUT VOUT VOUT sg13_lv_pmos w=1u l=4u $ MC's W/L over 64
XNFD ofb ofb VSS VSS sg13_lv_nmos w=1u l=4u ng=2
XNFS odown ofb VSS VSS sg13_lv_nmos w=1u l=4u ng=2

* starved-MC clamp
* XPK is a copy of MC, so K falls only while MC draws less than an eighth of IB, as in an overload
* that holds VOUT low. XPKC then pulls OUT down until MC conducts again, so MC is already on at the
* release and turns the pass gate off before VOUT reaches VIN. A load step's dip does not trip it.
XPK K OUT VOUT VOUT sg13_lv_pmos w=16u l=1u ng=4 $ MC's size
XNK K IB VSS VSS sg13_lv_nmos w=1u l=64u $ an eighth of IB
XPKC VSS K OUT OUT sg13_lv_pmos w=16u l=1u ng=4 $ outruns the start-up branch and the load mirror together

* power-down
* XNPM matches XNPD's leakage on the diode side, which at fast and hot would otherwise add 0.9 mV of input offset.
XNPD OUT PDH VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 $ VCTRL to VSS as after a supply ramp
XNPM mirror VSS VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 $ off, balances XNPD

.ends wenlo_ea
