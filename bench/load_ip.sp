* Wenlo DC load regulation, whole IP as one cell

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

* Read only the pins, because an extracted top names its inner nets after its blocks' instances.
.control
save v(vout) i(VSUP)

* sweep the load
dc ILOAD 0 1m 10u
let err = abs(v(vout) - 0.9)
let vout_error_mv = 1000*vecmax(err)
let last = length(v(vout)) - 1
let vout_0_v = v(vout)[0]
let vout_1m_v = v(vout)[last]
let iq_dc_ua = -1e6*i(VSUP)[0]
print vout_error_mv vout_0_v vout_1m_v iq_dc_ua
.endc
.end
