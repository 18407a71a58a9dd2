* Wenlo load step soon after a wake from power-down

.include ip/wenlo.spice

* supply, reference, 0 to 1 mA load step with a 1 us edge 20 us after the wake
VSUP vsup 0 {vdd}
RSUP vsup vin 1
VREFS vrefs 0 0.6
RREF vrefs vref 10k
ILOAD vout 0 pwl(0 0 1030u 0 1031u 1m)
CLOAD vout 0 100p

* PD through 1 kohm with 10 ns edges, high from 10 us to 1010 us
VPD pdsrc 0 pwl(0 0 10u 0 10.01u {vdd} 1010u {vdd} 1010.01u 0)
RPD pdsrc pd 1k
XDUT vin vout vref 0 pd wenlo

* step pacing for the hold
* ngspice keeps one tmax for a whole run. The run therefore takes a tmax of 5 us, and three sines
* on 1 pF, offset so that their charge never nears zero, hold gear's step under 48 ns by truncation
* error up to 30 us and from 1000 us to the end, around PD's edges and the step.
VPACE pacing 0 pwl(0 1 30u 1 30.01u 0 1000u 0 1000.01u 1)
BPACE1 pace1 0 V = 1 + 0.1*v(pacing)*sin(2*pi*2.1e6*time)
BPACE2 pace2 0 V = 1 + 0.1*v(pacing)*sin(2*pi*2.1e6*time + 2*pi/3)
BPACE3 pace3 0 V = 1 + 0.1*v(pacing)*sin(2*pi*2.1e6*time + 4*pi/3)
CPACE1 pace1 0 1p
CPACE2 pace2 0 1p
CPACE3 pace3 0 1p

.control
save v(vout)

* start settled, run 100 us past the step
tran 10n 1130u 0 5u
wrdata wake_step_wave.dat v(vout)

* measure before the step, the dip and the final value
meas tran vout_before avg v(vout) from=1025u to=1030u
meas tran vout_min min v(vout) from=1030u to=1130u
meas tran vout_final avg v(vout) from=1125u to=1130u
let undershoot_mv = 1000*(vout_before - vout_min)

* settle time from the start of the step, last exit from a 10 mV band
let error = abs(v(vout) - vout_final)
meas tran settle_at when error=0.01 cross=last
let settle_us = 1e6*(settle_at - 1030u)
print undershoot_mv settle_us vout_before vout_final
.endc
.end
