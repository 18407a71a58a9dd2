* Wenlo recovery after an overload

.include ip/wenlo.spice

* supply, reference, 5 mA from 21 us to 40 us with 1 us edges
VSUP vsup 0 {vdd}
RSUP vsup vin 1
VREFS vrefs 0 0.6
RREF vrefs vref 10k
ILOAD vout 0 pwl(0 0 20u 0 21u 5m 40u 5m 41u 0)
CLOAD vout 0 100p

* PD held low through 1 kohm
VPD pdsrc 0 0
RPD pdsrc pd 1k
XDUT vin vout vref 0 pd wenlo

.control
save v(vout) v(xdut.vctrl)

* run 60 us past the release
tran 10n 100u 0 20n

* measure the overload level and the peak after the release
meas tran vout_overload_v min v(vout) from=21u to=40u
meas tran peak_v max v(vout) from=40u to=100u
meas tran vout_end_v avg v(vout) from=95u to=100u
meas tran vctrl_overload_v max v(xdut.vctrl) from=21u to=41u

* time from the release, last exit from a 3% band
let error = abs(v(vout) - 0.9)
meas tran recover_at when error=0.027 cross=last
let recover_us = 1e6*(recover_at - 40u)

* count a VOUT that never left the band as zero and an unsettled end as the whole run
if recover_us < 0
  let recover_us = 0
end
if abs(vout_end_v - 0.9) > 0.027
  let recover_us = 1e6*(100u - 40u)
end
print recover_us peak_v vout_overload_v vctrl_overload_v vout_end_v
.endc
.end
