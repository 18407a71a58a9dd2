* Bias block start-up after a 10 ms supply ramp

* slow supply ramp through 1 ohm
VSUPPLY supply 0 PWL(0 0 10m {vdd})
RSUPPLY supply vin 1

* PD held low through 1 kohm and buffered
VPD pdsrc 0 0
RPD pdsrc pd 1k
XPD vin 0 pd pdh pdl wenlo_pd

* block with the diodes of its next stages
XBIAS vin 0 ib_ea ib_core pdh pdl wenlo_bias
XLOADEA ib_ea ib_ea 0 0 sg13_lv_nmos w=1u l=4u
VSENSE ib_core core 0
XLOADCORE core core 0 0 sg13_lv_nmos w=2u l=4u

* step pacing
* ngspice keeps one tmax for a whole run. The run therefore takes a tmax of 10 us, and three sines
* on 1 pF, offset so that their charge never nears zero, hold gear's step under 100 ns by truncation
* error in the first 20 us and from 9.9 ms to 10.2 ms, around the ramp's end.
VPACE pacing 0 pwl(0 1 20u 1 20.01u 0 9.9m 0 9.90001m 1 10.2m 1 10.20001m 0)
BPACE1 pace1 0 V = 1 + 0.1*v(pacing)*sin(2*pi*1.05e6*time)
BPACE2 pace2 0 V = 1 + 0.1*v(pacing)*sin(2*pi*1.05e6*time + 2*pi/3)
BPACE3 pace3 0 V = 1 + 0.1*v(pacing)*sin(2*pi*1.05e6*time + 4*pi/3)
CPACE1 pace1 0 1p
CPACE2 pace2 0 1p
CPACE3 pace3 0 1p

.control
* run from every node at 0 V, 2 ms past the ramp
tran 1u 12m 0 10u uic

* take the final value from the last 100 us
let icore = i(VSENSE)
meas tran ifinal avg icore from=11.9m to=12m
let error = abs(icore / ifinal - 1)

* time from the ramp's end until the current stays within 5%, or the rest of the run for a bias that never started
if ifinal < 100e-9
  let settle_us = 2000
else
  meas tran tsettle when error=0.05 cross=last
  let settle_us = max((tsettle - 10e-3) * 1e6, 0)
end
print settle_us
.endc
.end
