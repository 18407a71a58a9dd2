* Bias block start-up after a 10 us supply ramp

* supply ramp through 1 ohm
VSUPPLY supply 0 PWL(0 0 10u {vdd})
RSUPPLY supply vin 1

* PD held low through 1 kohm and buffered
VPD pdsrc 0 0
RPD pdsrc pd 1k
XPD vin 0 pd pdh pdl wenlo_pd

* block with the diodes of its next stages
XBIAS vin 0 ib_ea ib_core pdh pdl wenlo_bias
VSENSEEA ib_ea ea 0
XLOADEA ea ea 0 0 sg13_lv_nmos w=1u l=4u
VSENSE ib_core core 0
XLOADCORE core core 0 0 sg13_lv_nmos w=2u l=4u

.control
save all @n.xbias.xmsl.nsg13_lv_nmos[ids] @n.xbias.xmsi.nsg13_lv_pmos[ids]

* run from every node at 0 V
tran 10n 160u 0 50n uic

* take the final value from the last 10 us, 140 us after the ramp
let icore = i(VSENSE)
meas tran ifinal avg icore from=150u to=160u
let error = abs(icore / ifinal - 1)

* time from the ramp's end until the current stays within 5%, or the rest of the run for a bias that never started
if ifinal < 100e-9
  let settle_us = 150
else
  meas tran tsettle when error=0.05 cross=last
  let settle_us = max((tsettle - 10e-6) * 1e6, 0)
end
print settle_us

* read the output currents at the end
meas tran ea_final avg i(VSENSEEA) from=150u to=160u
let ib_core_na = ifinal * 1e9
let ib_ea_na = ea_final * 1e9

* add the leaker's current to the injector's for the start-up draw
let startup = abs(@n.xbias.xmsl.nsg13_lv_nmos[ids]) + abs(@n.xbias.xmsi.nsg13_lv_pmos[ids])
meas tran startup_final avg startup from=150u to=160u
let startup_off_na = startup_final * 1e9
print ib_core_na ib_ea_na startup_off_na
.endc
.end
