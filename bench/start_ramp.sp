* Wenlo start-up after a 10 ms supply ramp

.include ip/wenlo.spice

* slow supply ramp, reference, no load
VSUP vsup 0 pwl(0 0 10m {vdd})
RSUP vsup vin 1
VREFS vrefs 0 0.6
RREF vrefs vref 10k
CLOAD vout 0 100p

* PD held low through 1 kohm
VPD pdsrc 0 0
RPD pdsrc pd 1k
XDUT vin vout vref 0 pd wenlo

* tighten the current tolerance, as in the wake deck
* At the default 1 pA the run stopped on a too-small time step at VIN at fs_lo_cold.
.option abstol=1e-13

* step pacing
* ngspice keeps one tmax for a whole run. The run therefore takes a tmax of 10 us, and three sines
* on 1 pF, offset so that their charge never nears zero, hold gear's step under 1 us by truncation
* error in the first 20 us and from 9.9 ms to the end, around the ramp's end.
VPACE pacing 0 pwl(0 1 20u 1 20.01u 0 9.9m 0 9.90001m 1)
BPACE1 pace1 0 V = 1 + 0.1*v(pacing)*sin(2*pi*105e3*time)
BPACE2 pace2 0 V = 1 + 0.1*v(pacing)*sin(2*pi*105e3*time + 2*pi/3)
BPACE3 pace3 0 V = 1 + 0.1*v(pacing)*sin(2*pi*105e3*time + 4*pi/3)
CPACE1 pace1 0 1p
CPACE2 pace2 0 1p
CPACE3 pace3 0 1p

.control
save v(vout)

* every node starts at 0 V
tran 1u 10.1m 0 10u uic

* settle time from the ramp's end, last exit from a 3% band
let error = abs(v(vout) - 0.9)
meas tran settle_at when error=0.027 cross=last
meas tran vout_end_v avg v(vout) from=10.05m to=10.1m
let settle_us = 1e6*(settle_at - 10m)

* count an early settle as zero and an unsettled end as the whole run
if settle_us < 0
  let settle_us = 0
end
if abs(vout_end_v - 0.9) > 0.027
  let settle_us = 1e6*(10.1m - 10m)
end
print settle_us vout_end_v
.endc
.end
