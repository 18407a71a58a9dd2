* Wenlo line and load regulation and dropout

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

.control
save v(vout) v(vin)

* Each sweep makes a new plot, so its figures are printed before the next one.
* sweep the load at the corner's supply
dc ILOAD 0 1m 10u
let last = length(v(vout)) - 1
let vout_0_v = v(vout)[0]
let vout_1m_v = v(vout)[last]
let load_regulation_mv_ma = 1000*(vout_1m_v - vout_0_v)
print load_regulation_mv_ma vout_0_v vout_1m_v

* sweep the supply over its range with no load, then with 1 mA
dc VSUP 1.08 1.32 5m
let last = length(v(vout)) - 1
let line_regulation_0_mv_v = 1000*(v(vout)[last] - v(vout)[0])/(v(vin)[last] - v(vin)[0])
print line_regulation_0_mv_v
alter @ILOAD[dc] = 1m
dc VSUP 1.08 1.32 5m
let last = length(v(vout)) - 1
let line_regulation_mv_v = 1000*(v(vout)[last] - v(vout)[0])/(v(vin)[last] - v(vin)[0])
print line_regulation_mv_v

* The supply falls from 1.32 V, so every point starts from the regulating one above it.
dc VSUP 1.32 0.9 -1m
let vout_high = v(vout)[0]
let target = 0.99*vout_high
set target_text = "$&target"
meas dc vin_drop find v(vin) when v(vout)=$target_text fall=1
let dropout_mv = 1000*(vin_drop - target)
print dropout_mv vin_drop vout_high
.endc
.end
