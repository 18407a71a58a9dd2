* Wenlo regulator core

.subckt wenlo_core VIN VSS VOUT VCTRL IB VGD VG SENSE PDH PDL SUP

* pass device, 56 fingers of 1 um
* Fourteen units of four fingers, placed seven on each side of the sense finger.
XMP1 VOUT VG VIN VIN sg13_lv_pmos w=4u l=0.13u ng=4 $ 1.39 mA in all at VSG 0.83 V, VSD 0.18 V, slow
XMP2 VOUT VG VIN VIN sg13_lv_pmos w=4u l=0.13u ng=4
XMP3 VOUT VG VIN VIN sg13_lv_pmos w=4u l=0.13u ng=4
XMP4 VOUT VG VIN VIN sg13_lv_pmos w=4u l=0.13u ng=4
XMP5 VOUT VG VIN VIN sg13_lv_pmos w=4u l=0.13u ng=4
XMP6 VOUT VG VIN VIN sg13_lv_pmos w=4u l=0.13u ng=4
XMP7 VOUT VG VIN VIN sg13_lv_pmos w=4u l=0.13u ng=4
XMP8 VOUT VG VIN VIN sg13_lv_pmos w=4u l=0.13u ng=4
XMP9 VOUT VG VIN VIN sg13_lv_pmos w=4u l=0.13u ng=4
XMP10 VOUT VG VIN VIN sg13_lv_pmos w=4u l=0.13u ng=4
XMP11 VOUT VG VIN VIN sg13_lv_pmos w=4u l=0.13u ng=4
XMP12 VOUT VG VIN VIN sg13_lv_pmos w=4u l=0.13u ng=4
XMP13 VOUT VG VIN VIN sg13_lv_pmos w=4u l=0.13u ng=4
XMP14 VOUT VG VIN VIN sg13_lv_pmos w=4u l=0.13u ng=4

* sense finger at the array's centre
* XMSC follows a diode on VOUT at its own current density, so XS carries VOUT's level and ripple and
* XMS sees the pass device's VSD. Gated from VCTRL, XS stood still while VOUT moved, and near triode
* at slow that VSD error gave the sense finger the largest supply entry of all.
XMS XS VG VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 $ one pass finger, 1/56 of the pass current
XMSX XS VIN VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 $ off dummy on XS, so the sense finger's drain is no diffusion end
XMSC SD NG XS XS sg13_lv_pmos w=15.96u l=0.5u ng=19 $ short and wide, so XS stays near VOUT at 1 mA and low supply
XMSG NG NG VOUT VOUT sg13_lv_pmos w=0.84u l=0.5u ng=1 $ one of XMSC's fingers at 1/12 of its current, so XS sits about 27 mV below VOUT at slow and 1 mA
XMSGS1 NG SD VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ two sense-diode units, so the diode tracks the sense current
XMSGS2 NG SD VSS VSS sg13_lv_nmos w=1u l=4u ng=1

* sense diode
XMSD1 SD SD VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ 24 units take the whole sensed current
XMSD2 SD SD VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMSD3 SD SD VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMSD4 SD SD VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMSD5 SD SD VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMSD6 SD SD VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMSD7 SD SD VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMSD8 SD SD VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMSD9 SD SD VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMSD10 SD SD VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMSD11 SD SD VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMSD12 SD SD VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMSD13 SD SD VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMSD14 SD SD VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMSD15 SD SD VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMSD16 SD SD VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMSD17 SD SD VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMSD18 SD SD VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMSD19 SD SD VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMSD20 SD SD VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMSD21 SD SD VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMSD22 SD SD VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMSD23 SD SD VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMSD24 SD SD VSS VSS sg13_lv_nmos w=1u l=4u ng=1

* fast share into the VG sink, 7 units
* XRO and the units' gates put a pole near 1 MHz in the positive sense loop, which keeps pm_inner at 100 uA.
XRO1 SD RO1 VSS rhigh w=0.5u l=100u b=0 $ 1.1 Mohm in four segments
XRO2 RO1 RO2 VSS rhigh w=0.5u l=100u b=0
XRO3 RO2 RO3 VSS rhigh w=0.5u l=100u b=0
XRO4 RO3 SDO VSS rhigh w=0.5u l=100u b=0
XMSO1 SENSE SDO VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMSO2 SENSE SDO VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMSO3 SENSE SDO VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMSO4 SENSE SDO VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMSO5 SENSE SDO VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMSO6 SENSE SDO VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ two more units, so MC's current rises about 9x at slow and 3.5x at fast from 0 to 1 mA
XMSO7 SENSE SDO VSS VSS sg13_lv_nmos w=1u l=4u ng=1

* slow share into MC's well
* No share returns through the pull-up, so the whole fast share raises MC's current and its
* transconductance at load. The slow share's drop across XRW lowers MC's threshold by about the VSG
* that the larger current needs, which holds the inner shift near 15 mV. XRL alone, with no capacitor,
* lets the well follow a step within about 1 us; with 0.1 pF on SDL the uncorrected shift showed as a
* 55 mV overshoot after the dip and a tail that took settling at slow to 9.8 us (extracted core).
XRL1 SD RL1 VSS rhigh w=0.5u l=400u b=0 $ 4.4 Mohm in four segments
XRL2 RL1 RL2 VSS rhigh w=0.5u l=400u b=0
XRL3 RL2 RL3 VSS rhigh w=0.5u l=400u b=0
XRL4 RL3 SDL VSS rhigh w=0.5u l=400u b=0
XMSL NW SDL VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ one unit, about 0.35 V across XRW at slow and 1 mA, 0.2 V at fast

* control transistor
* MC has its own n-well, tied to VOUT through XRW and pulled below it by the slow share, so the
* well's source junction is forward biased by up to about 0.35 V at slow and 1 mA. A larger XRW
* overcorrects at slow, and a negative inner shift of 7 mV already took settling to 9.5 us.
XMC NC VCTRL VOUT NW sg13_lv_pmos w=32u l=0.5u ng=8 $ four times the W/L, so MC stays near weak inversion at 6 uA
XRW1 VOUT NW VSS rhigh w=0.5u l=99u b=0 $ about 270 kohm, drawn as eleven 9 um bars beside XRZ

* level shift, NMOS mirror 4:2
XMN1 NC NC VSS VSS sg13_lv_nmos w=1u l=2u ng=1 $ small gates keep the NC pole above the inner loop on the extracted core
XMN2 NC NC VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XMN3 NC NC VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XMN4 NC NC VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XMN5 NL NC VSS VSS sg13_lv_nmos w=1u l=2u ng=1 $ half of the control current, which doubles NL's current and raises its pole
XMN6 NL NC VSS VSS sg13_lv_nmos w=1u l=2u ng=1

* level shift, PMOS mirror 1:2 into VG
* NL's pole sets the inner margin at 1 mA, where the inner loop crosses near 10 MHz, so NL carries
* half of MC's current and drives three short gates.
XMU1 NL NL VIN VIN sg13_lv_pmos w=1u l=0.5u ng=1 $ half the gate length of the former units
XMU2 VGD NL VIN VIN sg13_lv_pmos w=1u l=0.5u ng=1
XMU3 VGD NL VIN VIN sg13_lv_pmos w=1u l=0.5u ng=1

* VG sink, three times the summing diode
XMNS1 IB IB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ sums IB and the dynamic current
XMNS2 IB IB VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMSK1 VGD IB VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMSK2 VGD IB VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMSK3 VGD IB VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMSK4 VGD IB VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMSK5 VGD IB VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMSK6 VGD IB VSS VSS sg13_lv_nmos w=1u l=4u ng=1

* dynamic sink
* ND has its own bias line, because biasing it from VREP closed a positive loop through XMG
XMDBS NDB IB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ one summing unit, half of IB
XMDB1 NDB NDB VIN VIN sg13_lv_pmos w=1u l=0.5u ng=1
XMDB2 NDB NDB VIN VIN sg13_lv_pmos w=1u l=0.5u ng=1
XMDB3 NDB NDB VIN VIN sg13_lv_pmos w=1u l=0.5u ng=1
XMD IB ND VIN VIN sg13_lv_pmos w=1u l=0.5u ng=1 $ a sixth of IB static, adds current while VOUT falls
XC1 ND VOUT cap_cmim w=37u l=37u $ 2 pF
XRB1 NDB RB1 VSS rhigh w=0.5u l=100u b=0 $ 1.1 Mohm in four segments, 2.2 us with XC1, so ND recovers soon after start-up
XRB2 RB1 RB2 VSS rhigh w=0.5u l=100u b=0
XRB3 RB2 RB3 VSS rhigh w=0.5u l=100u b=0
XRB4 RB3 ND VSS rhigh w=0.5u l=100u b=0

* dynamic sink's twin
* XMD's VSG is VIN - ND, and ND follows VOUT through XC1, so XMD injects VIN's ripple into the sink.
* The twin's gate sits on the same filter from NDB but its capacitor ends on VSS, so it carries the
* same ripple and no dip; half of its current is taken back out of the summing node, and the dip
* response stays. The whole current cancelled more ripple but its noise took the output noise over 150 uV.
XMDT NT NDT VIN VIN sg13_lv_pmos w=1u l=0.5u ng=1 $ matched to XMD, mirrored about their shared VIN
XMDX1 IB VIN VIN VIN sg13_lv_pmos w=1u l=0.5u ng=1 $ off dummies at both outer drains
XMDX2 NT VIN VIN VIN sg13_lv_pmos w=1u l=0.5u ng=1
XCT NDT VSS cap_cmim w=34.4u l=39.8u $ 2 pF, as XC1, drawn over the bank
XRT1 NDB RT1 VSS rhigh w=0.5u l=100u b=0 $ 1.1 Mohm in four segments, as XRB
XRT2 RT1 RT2 VSS rhigh w=0.5u l=100u b=0
XRT3 RT2 RT3 VSS rhigh w=0.5u l=100u b=0
XRT4 RT3 NDT VSS rhigh w=0.5u l=100u b=0
XMTD1 NT NT VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ two summing units, so one unit takes back half
XMTD2 NT NT VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMTM IB NT VSS VSS sg13_lv_nmos w=1u l=4u ng=1

* VG conductance
* XMG ends on VREP, a replica of MP's gate at its zero-load density, so it carries almost no current at zero load.
* Its gate sits one weak-inversion VSG below VREP, so its current saturates near 0.1 uA as VG falls with load.
XMR VREP VREP VIN VIN sg13_lv_pmos w=4u l=0.13u ng=4 $ one pass unit, so VREP tracks MP's threshold
XMRS1 VREP IB MRS VSS sg13_lv_nmos w=1u l=4u ng=1 $ two in series, a quarter of IB
XMRS2 MRS IB VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMR2 VRB VRB VREP VIN sg13_lv_pmos w=0.5u l=2u ng=1
XMRB1 VRB IB MRB1 VSS sg13_lv_nmos w=1u l=4u ng=1 $ four in series, an eighth of IB
XMRB2 MRB1 IB MRB2 VSS sg13_lv_nmos w=1u l=4u ng=1
XMRB3 MRB2 IB MRB3 VSS sg13_lv_nmos w=1u l=4u ng=1
XMRB4 MRB3 IB VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMG1 VGD VRB VREP VIN sg13_lv_pmos w=0.5u l=2u ng=1 $ about 4 uS at zero load
XMG2 VGD VRB VREP VIN sg13_lv_pmos w=0.5u l=2u ng=1

* pole splitting
* Both capacitors end on VOUT. Ending the XCZ branch on VIN lets VG follow the supply's ripple, but
* then VG's pole is to AC ground and the inner margin at 10 uA to 100 uA falls to 25 deg (design notes).
XCM VG VOUT cap_cmim w=28u l=42.86u $ 1.8 pF, taken from XCZ, sets the inner crossing at 1 mA against the boost
XCZ VZ VG cap_cmim w=75u l=66.26u $ 7.46 pF, so XCM and XCZ still total 9.26 pF; drawn over the NMOS group and MC
XRZ1 VZ RZ1 VSS rhigh w=0.5u l=9u b=0 $ 75 kohm in three segments
XRZ2 RZ1 RZ2 VSS rhigh w=0.5u l=9u b=0
XRZ3 RZ2 VOUT VSS rhigh w=0.5u l=9u b=0

* power-down
* While VOUT falls on entry, XC1 drives XMD and the VG sink hard, so the pull-up is many times wider than that current needs.
XMPU VG PDL VIN VIN sg13_lv_pmos w=2u l=0.5u ng=1 $ pass gate to VIN, MP and MS off
XMOD VOUT PDH VSS VSS sg13_lv_nmos w=2u l=1u ng=1 $ output to VSS, so MP's conduction during a supply ramp leaves no charge
XMDU NDB PDL VIN VIN sg13_lv_pmos w=0.5u l=4u ng=1 $ dynamic sink's bias line to VIN, XMD off

* wake-up sink
* SUP carries a copy of the amplifier's start-up current, which flows only while FB is below about
* 0.75 VREF. It moves the charge that power-down leaves across XCM and XCZ, and a load dip never reaches it.
XMWD SUP SUP VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMWK1 VGD SUP VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ eight units
XMWK2 VGD SUP VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMWK3 VGD SUP VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMWK4 VGD SUP VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMWK5 VGD SUP VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMWK6 VGD SUP VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMWK7 VGD SUP VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMWK8 VGD SUP VSS VSS sg13_lv_nmos w=1u l=4u ng=1

* ND reset
* VOUT's rise at start-up or wake lifts ND through XC1 and leaves XMD off for a step soon after.
* XMNR ties ND to its bias line while the start-up current flows and in power-down, and XMWN
* takes XC1's current meanwhile, so NDB itself is not lifted above VIN.
XMNR ND RST NDB NDB sg13_lv_pmos w=1u l=0.5u ng=1 $ own well on NDB, so it conducts at slow
XMNRT NDT RST NDB NDB sg13_lv_pmos w=1u l=0.5u ng=1 $ the twin's gate too, or its current starves the sink at start-up
XMRU RST NDB VIN VIN sg13_lv_pmos w=1u l=2u ng=1 $ a quarter of a dynamic-bias unit holds RST at VIN
XMRD RST SUP VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ one start-up unit outruns it
XMRP RST PDH VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
XMWN1 NDB SUP VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ three start-up units, above XC1's current at 0.25 V/us
XMWN2 NDB SUP VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMWN3 NDB SUP VSS VSS sg13_lv_nmos w=1u l=4u ng=1

.ends wenlo_core
