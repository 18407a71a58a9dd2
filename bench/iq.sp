* Wenlo quiescent current

.include ip/wenlo.spice

* supply ramp, reference, no load
VSUP vsup 0 pwl(0 0 10u {vdd})
RSUP vsup vin 1
VREFS vrefs 0 0.6
RREF vrefs vref 10k
CLOAD vout 0 100p

* PD held low through 1 kohm
VPD pdsrc 0 0
RPD pdsrc pd 1k
XDUT vin vout vref 0 pd wenlo

.control
save v(vout) i(VSUP)

* start from zero and settle
tran 50n 400u 0 1u uic

* average the supply current over the last 100 us
meas tran isup avg i(VSUP) from=300u to=400u
meas tran vout_end_v avg v(vout) from=300u to=400u
let iq_ua = -1e6*isup
print iq_ua vout_end_v
.endc
.end
