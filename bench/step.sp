* Wenlo load step response

.include ip/wenlo.spice

* supply, reference, 0 to 1 mA load step at 20 us, 1 us edge into 100 pF unless set
* signoff sets a row's or --at parameter again after the deck, so it overrides these defaults
.param edge=1u cload=100p
VSUP vsup 0 {vdd}
RSUP vsup vin 1
VREFS vrefs 0 0.6
RREF vrefs vref 10k
ILOAD vout 0 pwl(0 0 20u 0 {20u+edge} 1m)
CLOAD vout 0 {cload}

* PD held low through 1 kohm
VPD pdsrc 0 0
RPD pdsrc pd 1k
XDUT vin vout vref 0 pd wenlo

.control
save v(vout)

* run 100 us past the step, so the outer loop's tail has settled
tran 10n 120u 0 20n
wrdata step_wave.dat v(vout)

* measure before the step, the dip and the final value
meas tran vout_before avg v(vout) from=15u to=20u
meas tran vout_min min v(vout) from=20u to=120u
meas tran vout_final avg v(vout) from=115u to=120u
let undershoot_mv = 1000*(vout_before - vout_min)

* settle time from the start of the step, last exit from a 10 mV band
let error = abs(v(vout) - vout_final)
meas tran settle_at when error=0.01 cross=last
let settle_us = 1e6*(settle_at - 20u)
print undershoot_mv settle_us vout_before vout_final
.endc
.end
