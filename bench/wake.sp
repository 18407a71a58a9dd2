* Wenlo wake-up from power-down

.include ip/wenlo.spice

* supply, reference, resistive load of 0.9 V / iload
VSUP vsup 0 {vdd}
RSUP vsup vin 1
VREFS vrefs 0 0.6
RREF vrefs vref 10k
RLOAD vout 0 {0.9/max(iload, 1e-12)}
CLOAD vout 0 100p

* PD through 1 kohm with 10 ns edges, high from 10 us for pd_us
.param tdown = 10u
.param hold = {pd_us}
.param tup = {tdown + hold*1e-6}
VPD pdsrc 0 pwl(0 0 {tdown} 0 {tdown + 10n} {vdd} {tup} {vdd} {tup + 10n} 0)
RPD pdsrc pd 1k
XDUT vin vout vref 0 pd wenlo

* tighten the current tolerance
* With the default 1 pA, the power-down entry at 1 mA and typical stopped on 'timestep too small' at VIN.
.option abstol=1e-13

* edge times as levels, for the control block
VTDOWN tdownn 0 {tdown}
VTUP tupn 0 {tup}

* step pacing for a long hold
* ngspice keeps one tmax for a whole run. A hold longer than 100 us therefore runs at a tmax of 5 us,
* and three sines on 1 pF, offset so that their charge never nears zero, hold gear's step under 48 ns
* by truncation error up to 20 us after PD rises and from 10 us before the wake to the end.
* Shorter holds keep a tmax of 50 ns throughout.
.param paced = {pd_us > 100 ? 1 : 0}
.param coarse_from = {tdown + 20u}
.param coarse_to = {max(tup - 10u, coarse_from + 10u)}
VPACE pacing 0 pwl(0 {paced} {coarse_from} {paced} {coarse_from + 10n} 0 {coarse_to} 0 {coarse_to + 10n} {paced})
BPACE1 pace1 0 V = 1 + 0.1*v(pacing)*sin(2*pi*2.1e6*time)
BPACE2 pace2 0 V = 1 + 0.1*v(pacing)*sin(2*pi*2.1e6*time + 2*pi/3)
BPACE3 pace3 0 V = 1 + 0.1*v(pacing)*sin(2*pi*2.1e6*time + 4*pi/3)
CPACE1 pace1 0 1p
CPACE2 pace2 0 1p
CPACE3 pace3 0 1p
VPACED pacedn 0 {paced}

* two units of the core's summing diode at its level read the core's bias current
EIB ibr 0 xdut.ibcore 0 1
VIB ibr ibm 0
XRB1 ibm ibm 0 0 sg13_lv_nmos w=1u l=4u ng=1
XRB2 ibm ibm 0 0 sg13_lv_nmos w=1u l=4u ng=1

* replicas of the SUP diode XMWD and the reset's pull-up XMRU
* They run from copies of SUP, NDB and VIN, so they draw nothing from the IP or VSUP. XMRU's drain sits
* at half VIN, where RST trips, and both are read by channel current, without their junction leakage.
ESUP supr 0 xdut.sup 0 1
XRSUP supr supr 0 0 sg13_lv_nmos w=1u l=4u ng=1
EVIN vinr 0 vin 0 1
ERST rstr 0 vin 0 0.5
ENDB ndbr 0 xdut.xcore.ndb 0 1
XRRU rstr ndbr vinr vinr sg13_lv_pmos w=1u l=2u ng=1

.control
save v(vout) v(xdut.vg) v(xdut.vctrl) v(xdut.xbias.su) v(tupn) v(tdownn) v(pacedn) i(VSUP) i(VIB)
+ @n.xrsup.nsg13_lv_nmos[ids] @n.xrru.nsg13_lv_pmos[ids]

* start settled, run 100 us past the wake
op
let stop = v(tupn) + 100e-6
let up = v(tupn)
let down = v(tdownn)
let hold_from = max(down, up - 10e-6)
let ib_2us = up + 2e-6
let end_from = stop - 10e-6
set stop_text = "$&stop"
set up_text = "$&up"
set down_text = "$&down"
set hold_text = "$&hold_from"
set ib_text = "$&ib_2us"
set end_text = "$&end_from"
* run a long hold at a coarse tmax
let tmax = 50e-9 + v(pacedn)*(5e-6 - 50e-9)
set tmax_text = "$&tmax"
tran 10n $stop_text 0 $tmax_text
wrdata wake_wave.dat v(vout) v(xdut.vg) v(xdut.vctrl)

* state before PD rises and at the end of the hold
meas tran vout_before_v avg v(vout) from=5u to=$down_text
meas tran vout_pd_v find v(vout) at=$up_text
meas tran isup_pd avg i(VSUP) from=$hold_text to=$up_text
let ipd_na = -1e9*isup_pd

* state at the release
meas tran su_release_v find v(xdut.xbias.su) at=$up_text
meas tran vg_release_v find v(xdut.vg) at=$up_text
let vg_vout_release_v = vg_release_v - vout_pd_v
meas tran ib_core_2us find i(VIB) at=$ib_text
meas tran ib_core_end avg i(VIB) from=$end_text to=$stop_text
let ib_core_2us_ua = 1e6*ib_core_2us
let ib_core_end_ua = 1e6*ib_core_end

* SUP current and the reset's pull-up current once the IP runs settled
let isup = @n.xrsup.nsg13_lv_nmos[ids]
let ipullup = @n.xrru.nsg13_lv_pmos[ids]
meas tran isup_run avg isup from=$end_text to=$stop_text
meas tran reset_pullup avg ipullup from=$end_text to=$stop_text
let isup_run_na = 1e9*isup_run
let reset_pullup_na = 1e9*reset_pullup

* time from the release until VG stays within 50 mV above its final level, searched over 20 us
meas tran vg_final avg v(xdut.vg) from=$end_text to=$stop_text
let vg_outside = v(xdut.vg) gt (vg_final + 0.05)
let vg_fall_us = 1e6*(vecmax(vg_outside*(time le v(tupn)[0] + 20e-6)*time) - v(tupn)[0])

* time from PD's falling edge until VOUT stays within 3%, from the last sample outside the band
let outside = abs(v(vout) - 0.9) gt 0.027
let last_out = vecmax(outside*time)
let wake_us = 1e6*(last_out - v(tupn)[0])
if wake_us < 0
  let wake_us = 0
end
print wake_us vout_before_v vout_pd_v ipd_na su_release_v vg_vout_release_v vg_fall_us ib_core_2us_ua ib_core_end_ua
print isup_run_na reset_pullup_na
.endc
.end
