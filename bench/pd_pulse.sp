* Wenlo PD pulse at 1 mA

.include ip/wenlo.spice

* supply, reference, resistive load of 0.9 V / 1 mA
VSUP vsup 0 {vdd}
RSUP vsup vin 1
VREFS vrefs 0 0.6
RREF vrefs vref 10k
RLOAD vout 0 900
CLOAD vout 0 100p

* PD through 1 kohm with 10 ns edges, pulse_ns wide at half height, from 2 us
.param tpulse = 2u
.param width = {pulse_ns*1e-9}
.param tend = {tpulse + width}
VPD pdsrc 0 pwl(0 0 {tpulse} 0 {tpulse + 10n} {vdd} {tend} {vdd} {tend + 10n} 0)
RPD pdsrc pd 1k
XDUT vin vout vref 0 pd wenlo

* edge times as levels, for the control block
VTPULSE tpulsen 0 {tpulse}
VTEND tendn 0 {tend}

.control
save v(vout) v(vin) v(pd) v(xdut.pdh) v(tpulsen) v(tendn)

* start settled, run 10 us past the pulse
op
let start = v(tpulsen)
let finish = v(tendn)
let stop = finish + 10e-6
set start_text = "$&start"
set stop_text = "$&stop"
tran 2n $stop_text 0 20n

* level before the pulse
meas tran vout_before_v avg v(vout) from=1u to=$start_text

* lowest and highest VOUT from the pulse's start to the end of the run
meas tran vout_min_v min v(vout) from=$start_text to=$stop_text
meas tran vout_max_v max v(vout) from=$start_text to=$stop_text
let vout_dev_mv = 1e3*max(0.9 - vout_min_v, vout_max_v - 0.9)

* highest PDH over VIN and the time PDH spent above half of VIN
let half = v(vin)/2
let above = v(xdut.pdh) gt half
let pdh_max_ratio = vecmax(v(xdut.pdh)/v(vin))
meas tran pdh_high_s integ above from=$start_text to=$stop_text
let pdh_high_ns = 1e9*pdh_high_s
print vout_before_v vout_min_v vout_max_v vout_dev_mv pdh_max_ratio pdh_high_ns

* entry and release delays, PD through half of VIN to PDH through half of VIN
if pdh_high_ns > 0
  let pd_up = vecmin(time + 1e3*((v(pd) lt half) + (time lt v(tpulsen))))
  let pdh_up = vecmin(time + 1e3*(1 - above))
  let entry_ns = 1e9*(pdh_up - pd_up)
  let pd_down = vecmin(time + 1e3*((v(pd) gt half) + (time lt v(tendn))))
  let pdh_down = vecmin(time + 1e3*(above + (time lt pdh_up)))
  let release_ns = 1e9*(pdh_down - pd_down)
  print entry_ns release_ns
end
.endc
.end
