* Bias block release from its zero-current state at full supply

* supply through 1 ohm, already up
VSUPPLY supply 0 {vdd}
RSUPPLY supply vin 1

* block with the diodes of its next stages
XBIAS vin 0 ib_ea ib_core wenlo_bias
XLOADEA ib_ea ib_ea 0 0 sg13_lv_nmos w=1u l=4u
VSENSE ib_core core 0
XLOADCORE core core 0 0 sg13_lv_nmos w=2u l=4u

* hold PG at VIN and NG at 0 V through the initial operating point
.ic v(xbias.pg)={vdd} v(xbias.ng)=0

.control
* release both lines at t = 0
tran 10n 150u 0 50n

* take the final value from the last 10 us
let icore = i(VSENSE)
meas tran ifinal avg icore from=140u to=150u
let error = abs(icore / ifinal - 1)

* time from the release until the current stays within 5%
meas tran tsettle when error=0.05 cross=last
let settle_us = tsettle * 1e6

* a bias that never started counts as the rest of the run
if ifinal < 100e-9
  let settle_us = 150
end
print settle_us
.endc
.end
