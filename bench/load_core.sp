* Wenlo DC load regulation, core drawn

.include ip/wenlo_bias.spice
.include ip/wenlo_ea.spice
.include ip/wenlo_div.spice
.include ip/wenlo_core.spice
.include ip/wenlo.spice

* supply, reference and load
VSUP vsup 0 {vdd}
RSUP vsup vin 1
VREFS vrefs 0 0.6
RREF vrefs vref 10k
ILOAD vout 0 0
CLOAD vout 0 100p
XDUT vin vout vref 0 wenlo

.control
save v(vout)

* sweep the load
dc ILOAD 0 1m 10u
let err = abs(v(vout) - 0.9)
let vout_error_mv = 1000*vecmax(err)
print vout_error_mv
.endc
.end
