* Wenlo power-down buffer threshold

* supply and PD through 1 kohm
VSUP vsup 0 {vdd}
RSUP vsup vin 1
VPD pdsrc 0 0
RPD pdsrc pd 1k
XPD vin 0 pd pdh pdl wenlo_pd

* half of VIN, the level that PDH is read at
BHALF half 0 V = v(vin)/2

* switch loads of the blocks
CPDH pdh 0 20f
CPDL pdl 0 20f

.control
save v(pd) v(pdh) v(pdl) v(vin) v(half) i(VSUP)

* sweep PD past the highest supply and read where PDH crosses half of VIN
dc VPD 0 1.32 1m
meas dc trip_v when v(pdh)=v(half) rise=1
let trip_ratio = trip_v/v(vin)[0]

* read the static draw at both rails
let last = length(v(pd)) - 1
let idle_run_na = -1e9*i(VSUP)[0]
let idle_down_na = -1e9*i(VSUP)[last]
let crowbar_ua = 1e6*vecmax(-i(VSUP))

* read the draw with PD high at 0.1 V below VIN and at 0.9 V
let high_level = v(vin)[0] - 0.1
set high_text = "$&high_level"
meas dc idle_high find i(VSUP) at=$high_text
meas dc idle_09 find i(VSUP) at=0.9
let idle_high_na = -1e9*idle_high
let idle_09_na = -1e9*idle_09

* lowest PD high level, below VIN, at which the draw is back under 10 nA
meas dc level_10na when i(VSUP)=-10n rise=last
let drop_10na_v = v(vin)[0] - level_10na
print trip_ratio trip_v idle_run_na idle_down_na crowbar_ua idle_high_na idle_09_na drop_10na_v
.endc
.end
