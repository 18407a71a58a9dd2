* Wenlo DC load regulation

* blocks and top; a configuration supplies its own netlist for each cell it lists
.include ip/wenlo_pd.spice
.include ip/wenlo_bias.spice
.include ip/wenlo_ea.spice
.include ip/wenlo_core.spice
.include ip/wenlo_div.spice
.include ip/wenlo.spice

* supply, reference and load
VSUP vsup 0 {vdd}
RSUP vsup vin 1
VREFS vrefs 0 0.6
RREF vrefs vref 10k
ILOAD vout 0 0
CLOAD vout 0 100p

* PD held low through 1 kohm
VPD pdsrc 0 0
RPD pdsrc pd 1k
XDUT vin vout vref 0 pd wenlo

* replica of the level shift's diode, four units at the NC level, reads MC's current
* It reads a core net by its name and no device, so it works on the extracted core too.
ENC ncr 0 xdut.xcore.nc 0 1
VMC ncr ncm 0
XRN1 ncm ncm 0 0 sg13_lv_nmos w=1u l=2u ng=1
XRN2 ncm ncm 0 0 sg13_lv_nmos w=1u l=2u ng=1
XRN3 ncm ncm 0 0 sg13_lv_nmos w=1u l=2u ng=1
XRN4 ncm ncm 0 0 sg13_lv_nmos w=1u l=2u ng=1

* start the operating point at the working levels
* Without them a mismatch sample can miss the operating point, and ngspice's transient fallback
* then returns a point with FB still charging (VOUT 0.835 V at slow), which reads as a DC result.
.nodeset v(vout)=0.9 v(xdut.fb)=0.6

.control
save v(vout) v(xdut.vctrl) v(xdut.vg) v(xdut.xcore.nc) v(xdut.xcore.vrep) v(xdut.fb) i(VSUP) i(VMC)

* settle at zero load from the operating point
tran 1u 300u
meas tran vout_settled avg v(vout) from=280u to=300u
set settled = $curplot

* sweep the load
dc ILOAD 0 1m 10u
wrdata load_sweep.dat v(vout)
let err = abs(v(vout) - 0.9)
let vout_error_mv = 1000*vecmax(err)
let last = length(v(vout)) - 1
let vout_0_v = v(vout)[0]
let vout_1m_v = v(vout)[last]
let vctrl_0_v = v(xdut.vctrl)[0]
let vctrl_1m_v = v(xdut.vctrl)[last]
let vg_0_v = v(xdut.vg)[0]
let vg_1m_v = v(xdut.vg)[last]
let nc_0_v = v(xdut.xcore.nc)[0]
let nc_1m_v = v(xdut.xcore.nc)[last]
let vrep_0_v = v(xdut.xcore.vrep)[0]
let vrep_1m_v = v(xdut.xcore.vrep)[last]
let ic_0_ua = 1e6*i(VMC)[0]
let ic_1m_ua = 1e6*i(VMC)[last]
let boost = ic_1m_ua/ic_0_ua
let iq_dc_ua = -1e6*i(VSUP)[0]

* fail the figures when the sweep's first point is not the settled one
* A disagreement means the sweep started from a fallback point, so the error reads 1 V and the boost 0.
let dc_settled_diff_mv = 1000*abs(vout_0_v - {$settled}.vout_settled)
if dc_settled_diff_mv > 1
  let vout_error_mv = 1000
  let boost = 0
end
print vout_error_mv dc_settled_diff_mv vout_0_v vout_1m_v vctrl_0_v vctrl_1m_v vg_0_v vg_1m_v nc_0_v nc_1m_v vrep_0_v vrep_1m_v ic_0_ua ic_1m_ua boost iq_dc_ua
.endc
.end
