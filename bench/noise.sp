* Wenlo output noise

.include ip/wenlo.spice

* supply, reference through its resistor, no load
VSUP vsup 0 {vdd}
RSUP vsup vin 1
VREFS vrefs 0 dc 0.6 ac 1
RREF vrefs vref 10k
CLOAD vout 0 100p

* PD held low through 1 kohm
VPD pdsrc 0 0
RPD pdsrc pd 1k
XDUT vin vout vref 0 pd wenlo

* Sparse for this run, because KLU breaks .noise
.option sparse

.control
* integrate from 10 Hz to 100 kHz
noise v(vout) VREFS dec 20 10 100k 1
setplot noise2
let vout_uvrms = 1e6*onoise_total
print vout_uvrms
.endc
.end
