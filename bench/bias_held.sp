* Bias block release from its zero-current state at full supply

* supply through 1 ohm, already up
VSUPPLY supply 0 {vdd}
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

* hold lines on PG and NG, opened 1 ns after t = 0
VHOLDPG holdpg 0 {vdd}
RHOLDPG holdpg switchpg 1e15
SHOLDPG switchpg xbias.pg release 0 hold
VHOLDNG holdng 0 0
SHOLDNG holdng xbias.ng release 0 hold
VRELEASE release 0 PWL(0 1 1n 0)
.model hold sw vt=0.5 vh=0.1 ron=1 roff=1e15

* replica of the injector MSI at its terminal voltages, read at its drain
* It reads the block's nets by name and no device, so it works on the extracted block too.
EINJD injd 0 xbias.ng 0 1
VINJ injd injm 0
EINJG injg 0 xbias.su 0 1
EINJS injs 0 xbias.si 0 1
XINJ injm injg injs vin sg13_lv_pmos w=0.15u l=4u ng=1

.control
save all

* find PG's own level with NG held at 0 V and PG free
* Holding PG at VIN would take MN2's leakage off MP1 and the start-up mirror, a state the circuit never
* rests in, so this operating point lets MP1 carry that leakage and the next one holds PG where it settled.
op
let pg_zero = v(xbias.pg)

* hold PG there and NG at 0 V through the initial operating point, then release both
alter vholdpg dc = pg_zero
alter rholdpg = 1
tran 10n 150u 0 50n

* print the state at t = 0, with the start-up already injecting into the NG hold
let su_start_v = v(xbias.su)[0]
let pg_drop_v = v(vin)[0] - v(xbias.pg)[0]
let core_start_na = i(VSENSE)[0] * 1e9
let inject_start_na = abs(i(VINJ)[0]) * 1e9
let pg_hold_start_na = i(VHOLDPG)[0] * 1e9
print su_start_v pg_drop_v core_start_na inject_start_na pg_hold_start_na

* take the final value from the last 10 us
let icore = i(VSENSE)
meas tran ifinal avg icore from=140u to=150u
let error = abs(icore / ifinal - 1)

* time from the release until the current stays within 5%, or the rest of the run for a bias that never started
if ifinal < 100e-9
  let settle_us = 150
else
  meas tran tsettle when error=0.05 cross=last
  let settle_us = tsettle * 1e6
end
print settle_us
.endc
.end
