* Wenlo load step soon after start-up

.include ip/wenlo.spice

* supply ramp to 10 us, 0 to 1 mA load step with a 1 us edge at 30 us
VSUP vsup 0 pwl(0 0 10u {vdd})
RSUP vsup vin 1
VREFS vrefs 0 0.6
RREF vrefs vref 10k
ILOAD vout 0 pwl(0 0 30u 0 31u 1m)
CLOAD vout 0 100p

* PD held low through 1 kohm
VPD pdsrc 0 0
RPD pdsrc pd 1k
XDUT vin vout vref 0 pd wenlo

.control
save v(vout)

* every node starts at 0 V, run 100 us past the step
tran 10n 130u 0 20n uic
wrdata start_step_wave.dat v(vout)

* measure before the step, the dip and the final value
meas tran vout_before avg v(vout) from=25u to=30u
meas tran vout_min min v(vout) from=30u to=130u
meas tran vout_final avg v(vout) from=125u to=130u
let undershoot_mv = 1000*(vout_before - vout_min)

* settle time from the start of the step, last exit from a 10 mV band
let error = abs(v(vout) - vout_final)
meas tran settle_at when error=0.01 cross=last
let settle_us = 1e6*(settle_at - 30u)
print undershoot_mv settle_us vout_before vout_final
.endc
.end
