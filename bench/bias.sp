* Bias block start-up after a 10 us supply ramp

* blocks; a configuration supplies its own netlist for each cell it lists
.include ip/wenlo_pd.spice
.include ip/wenlo_bias.spice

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

* replicas of the leaker MSL and the injector MSI at their terminal voltages
* They read the block's nets by name and no device, so they work on the extracted block too.
ELEAKD leakd 0 xbias.su 0 1
VLEAK leakd leakm 0
ELEAKS leaks 0 xbias.ns 0 1
XLEAK leakm 0 leaks 0 sg13_lv_nmos w=16u l=4u ng=8
EINJD injd 0 xbias.ng 0 1
VINJ injd injm 0
EINJG injg 0 xbias.su 0 1
EINJS injs 0 xbias.si 0 1
XINJ injm injg injs vin sg13_lv_pmos w=0.15u l=4u ng=1

.control
save all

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

* add the leaker's current to the injector's for the start-up draw, both read at the replicas' drains
let startup = abs(i(VLEAK)) + abs(i(VINJ))
meas tran startup_final avg startup from=150u to=160u
let startup_off_na = startup_final * 1e9
print ib_core_na ib_ea_na startup_off_na
.endc
.end
