* Wenlo start-up after a 10 us supply ramp

.include ip/wenlo.spice

* supply ramp, reference, resistive load of 0.9 V / iload
VSUP vsup 0 pwl(0 0 10u {vdd})
RSUP vsup vin 1
VREFS vrefs 0 0.6
RREF vrefs vref 10k
RLOAD vout 0 {0.9/max(iload, 1e-12)}
CLOAD vout 0 100p

* PD held low through 1 kohm
VPD pdsrc 0 0
RPD pdsrc pd 1k
XDUT vin vout vref 0 pd wenlo

.control
save v(vout)

* every node starts at 0 V
tran 10n 150u 0 50n uic
wrdata start_wave.dat v(vout)

* settle time from the ramp's end, last exit from a 3% band
let error = abs(v(vout) - 0.9)
meas tran settle_at when error=0.027 cross=last
meas tran vout_end_v avg v(vout) from=140u to=150u
let settle_us = 1e6*(settle_at - 10u)

* count an early settle as zero and an unsettled end as the whole run
if settle_us < 0
  let settle_us = 0
end
if abs(vout_end_v - 0.9) > 0.027
  let settle_us = 1e6*(150u - 10u)
end
print settle_us vout_end_v
.endc
.end
