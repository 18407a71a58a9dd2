* Bias block start-up after a 10 us supply ramp

* supply ramp through 1 ohm
VSUPPLY supply 0 PWL(0 0 10u {vdd})
RSUPPLY supply vin 1

* block with the diodes of its next stages
XBIAS vin 0 ib_ea ib_core wenlo_bias
XLOADEA ib_ea ib_ea 0 0 sg13_lv_nmos w=1u l=4u
VSENSE ib_core core 0
XLOADCORE core core 0 0 sg13_lv_nmos w=2u l=4u

.control
* run from every node at 0 V
tran 10n 160u 0 50n uic

* take the final value from the last 10 us, 140 us after the ramp
let icore = i(VSENSE)
meas tran ifinal avg icore from=150u to=160u
let error = abs(icore / ifinal - 1)

* time from the ramp's end until the current stays within 5%
meas tran tsettle when error=0.05 cross=last
let settle_us = (tsettle - 10e-6) * 1e6
if settle_us < 0
  let settle_us = 0
end

* a bias that never started counts as the rest of the run
if ifinal < 100e-9
  let settle_us = 150
end
print settle_us
.endc
.end
