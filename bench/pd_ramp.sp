* Wenlo held in power-down through a supply ramp

.include ip/wenlo.spice

* supply ramp, reference, no load
VSUP vsup 0 pwl(0 0 10u {vdd})
RSUP vsup vin 1
VREFS vrefs 0 0.6
RREF vrefs vref 10k
CLOAD vout 0 100p

* PD tied to the ramping supply through 1 kohm
RPD vsup pd 1k
XDUT vin vout vref 0 pd wenlo

.control
save v(vout) v(vin) v(xdut.vg) v(xdut.pdl) v(xdut.pdh) i(VSUP)

* every node starts at 0 V, hold 100 us past the ramp
tran 10n 110u 0 50n uic
wrdata pd_ramp_wave.dat v(vin) v(vout) v(xdut.vg) v(xdut.pdl) v(xdut.pdh)

* highest output through the ramp and the hold, and the supply current at its end
meas tran vout_max_v max v(vout) from=0 to=110u
meas tran vout_end_v avg v(vout) from=100u to=110u
meas tran isup_end avg i(VSUP) from=100u to=110u
let ipd_na = -1e9*isup_end
print vout_max_v vout_end_v ipd_na
.endc
.end
