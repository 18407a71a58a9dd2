* Wenlo supply rejection

.include ip/wenlo.spice

* supply with an AC ripple, reference, 1 mA load
VSUP vsup 0 dc {vdd} ac 1
RSUP vsup vin 1
VREFS vrefs 0 0.6
RREF vrefs vref 10k
ILOAD vout 0 1m
CLOAD vout 0 100p

* PD held low through 1 kohm
VPD pdsrc 0 0
RPD pdsrc pd 1k
XDUT vin vout vref 0 pd wenlo

.control
ac dec 20 10 10meg
let rejection = -db(v(vout)/v(vin))
meas ac psrr_1k_db find rejection at=1k
meas ac psrr_10k_db find rejection at=10k
meas ac psrr_100k_db find rejection at=100k
meas ac psrr_1meg_db find rejection at=1meg
print psrr_1k_db psrr_10k_db psrr_100k_db psrr_1meg_db
wrdata psrr_curve.dat rejection
.endc
.end
