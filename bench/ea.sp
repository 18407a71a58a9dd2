* Wenlo error amplifier bench

* control current over the core's bias current at zero load (load bench, ic_0_ua)
.param ic_ratio = 4.2

* supply with a 10 us ramp
VSUP sup 0 dc {vdd} pwl(0 0 10u {vdd})
RSUP sup vin 1

* reference through its series resistor
VREF ref 0 0.6
RREF ref inp 10k

* PD held low through 1 kohm and buffered
VPD pdsrc 0 0
RPD pdsrc pd 1k
XPD vin 0 pd pdh pdl wenlo_pd

* bias block, the first output read at the amplifier's IB, the second into a diode like the core's
XBIAS vin 0 ib ibcore pdh pdl wenlo_bias
VIB ib ibea 0
XCOREDIODE ibsense ibsense 0 0 sg13_lv_nmos w=3u l=8u
VICORE ibcore ibsense 0

* replica of MC at the control current, its gate is the regulator's VCTRL
XMCR mcg mcg vout vout sg13_lv_pmos w=16u l=1u ng=4
FMCR mcg 0 VICORE {ic_ratio}

VOUTS vout 0 0.9
XEA vin 0 vout inp inn out ibea pdh sucopy wenlo_ea
XSUPDIODE sucopy sucopy 0 0 sg13_lv_nmos w=1u l=4u

* replicas of the pair XM1 and XM2, the start-up tail XMTS, the start-up output XPO and the pull-down XNOO
* Each copies its device at the amplifier's own net voltages, so the readings below work on the extracted
* amplifier too. They read the replica's ids, because its drain current would add the replica's junction
* leakage, which is more than the settled start-up current itself at slow.
EM1D m1d 0 xea.mirror 0 1
EM1G m1g 0 inp 0 1
ETAIL tail 0 xea.tail 0 1
XRM1 m1d m1g tail 0 sg13_lv_nmos w=0.8u l=30u ng=2
EM2D m2d 0 out 0 1
EM2G m2g 0 inn 0 1
XRM2 m2d m2g tail 0 sg13_lv_nmos w=0.8u l=30u ng=2
ETSD tsd 0 xea.stail 0 1
ETSG tsg 0 ib 0 1
XRMTS tsd tsg 0 0 sg13_lv_nmos w=1u l=8u ng=2
EPOD pod 0 out 0 1
EPOG pog 0 xea.sdiode 0 1
EPOS pos 0 vin 0 1
XRPO pod pog pos pos sg13_lv_pmos w=3u l=2u ng=3
ENOD nod 0 out 0 1
ENOG nog 0 xea.odown 0 1
XRNOO nod nog 0 0 sg13_lv_nmos w=0.5u l=16u

* gate of MC
XCL out 0 cap_cmim w=8.2u l=8.2u

* output servo
* The servo holds OUT at VLEVEL through a 1e9 s RC, so the AC run sees the open loop.
* Its tanh keeps INN inside the rails, because an unbounded servo finds a false operating
* point where gate leakage of XM2 holds OUT at ground.
BSERVO servo 0 V = v(mode)*(0.6 + 0.6*tanh(200*(v(out) - v(level)))) + (1 - v(mode))*v(innset)
RSERVO servo filt 1meg
CSERVO filt 0 1k
VAC inn filt dc 0 ac 1
VMODE mode 0 1
VLEVEL level 0 0.55
VINNSET innset 0 0

* output hold, closed only for the start-up sweep
RHOLD out hold 1e15
VHOLD hold 0 0.55

.control
save all @n.xrm1.nsg13_lv_nmos[ids] @n.xrm2.nsg13_lv_nmos[ids] @n.xrm2.nsg13_lv_nmos[gm]
+ @n.xrmts.nsg13_lv_nmos[ids] @n.xrpo.nsg13_lv_pmos[ids] @n.xrnoo.nsg13_lv_nmos[ids]

* Move the OUT level to the replica's gate
op
let replica_v = v(mcg)
alter vlevel dc = replica_v
alter vhold dc = replica_v
destroy

* Read the operating point at the VCTRL level
op
let vctrl_v = v(level)
let ib_ua = i(VIB)*1e6
let tail_ua = (@n.xrm1.nsg13_lv_nmos[ids] + @n.xrm2.nsg13_lv_nmos[ids])*1e6
let startup_tail_ua = @n.xrmts.nsg13_lv_nmos[ids]*1e6
let pair_gm_us = @n.xrm2.nsg13_lv_nmos[gm]*1e6
let mirror_v = v(xea.mirror)
let tail_v = v(xea.tail)
let sys_offset_mv = (v(inp) - v(inn))*1e3
print vctrl_v ib_ua tail_ua startup_tail_ua pair_gm_us mirror_v tail_v sys_offset_mv
set vctrl_text = "$&vctrl_v"
destroy

* Measure gain and unity-gain frequency
echo "ea: AC with OUT at $vctrl_text V"
ac dec 20 1 10meg
let outer = mag(v(out)/(v(inn) - v(inp)))*2/3
let outer_gain_db = db(outer[0])
meas ac ugf_hz when outer=1 fall=1
let ugf_khz = ugf_hz/1e3
print outer_gain_db ugf_khz
destroy

* Sweep the OUT level
* Tight tolerances here, because the gain is the slope of INN against OUT.
echo "ea: gain against OUT level"
option reltol=1e-6 vntol=1e-9 abstol=1e-15
dc vlevel 0.25 0.85 0.01
option reltol=1e-4 vntol=1e-6 abstol=1e-12
let levels = v(out)
let points = length(levels)

* Keep only the levels where the servo holds OUT
* The starved-MC clamp stops OUT near VOUT less one weak-inversion VSG, and above that
* the servo rails INN, so INN's slope can be exactly zero there (mismatch sample 8 at slow).
* Those levels, and any other that OUT does not follow, are printed at -200 dB, left out of
* the peak search, and stop the walk down at the lowest level held.
let slope_inn = deriv(v(inn))
let held = (abs(v(out) - v(level)) lt 0.005)*(abs(slope_inn) gt 0)
let held_any = vecmax(held)
let slope_safe = slope_inn + (slope_inn eq 0)
let gains = held*db(abs(deriv(v(out))/slope_safe)*2/3 + 1e-30) - (1 - held)*200
print levels gains

* Find the peak where the servo holds OUT
let peak_index = 0
let index = 0
repeat $&points
  if held[index] > 0
    if gains[index] > gains[peak_index]
      let peak_index = index
    end
  end
  let index = index + 1
end
let top_v = vecmax(levels)
let limit = gains[peak_index] - 6

* Walk down to the 6 dB point
let index = peak_index
let floor_v = levels[0]
let searching = 1
repeat $&points
  if searching > 0
    if index > 0
      let below = index - 1
      if held[below] < 1
        let floor_v = levels[index]
        let searching = 0
      end
      if searching > 0
        if gains[below] < limit
          let floor_v = levels[below] + (levels[index] - levels[below])*(limit - gains[below])/(gains[index] - gains[below])
          let searching = 0
        end
      end
      if searching > 0
        let index = below
      end
    else
      let searching = 0
    end
  end
end
let peak_gain_db = gains[peak_index]
let peak_level_v = levels[peak_index]

* print the sweep's figures only if some level was held
if held_any > 0
  print peak_gain_db peak_level_v floor_v top_v
else
  echo "ea: OUT followed the servo at no level, so the gain sweep gives no figure"
end

* Sweep INN with OUT held
echo "ea: start-up current against INN"
alter vmode dc = 0
alter rhold = 1
dc vinnset 0 0.6 0.005
let start_na = @n.xrpo.nsg13_lv_pmos[ids]*1e9
let startup_full_na = start_na[0]
meas dc inn_release_v find v(inn) when start_na=20 fall=last
let release_ratio = inn_release_v/v(inp)[0]
let startup_off_na = abs(start_na[length(start_na) - 1])
print startup_full_na release_ratio startup_off_na
destroy

* Sweep INN above INP
echo "ea: overvoltage pull-down against INN"
dc vinnset 0.6 0.7 0.001
let down_na = @n.xrnoo.nsg13_lv_nmos[ids]*1e9
let ov_off_na = abs(down_na[0])
meas dc inn_ov_v find v(inn) when down_na=20 rise=1
let ov_ratio = inn_ov_v/v(inp)[0]
let ov_full_na = down_na[length(down_na) - 1]
print ov_off_na ov_ratio ov_full_na
destroy

* Start from 0 V with INN low
echo "ea: start-up transient"
alter rhold = 1e15
tran 50n 40u uic
meas tran out_100mv_s when v(out)=0.1 rise=1
meas tran out_400mv_s when v(out)=0.4 rise=1
let startup_slew_vus = 0.3/(out_400mv_s - out_100mv_s)/1e6
print startup_slew_vus
.endc
.end
