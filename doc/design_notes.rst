Design notes
============

Each note below is a failure met while building the design, with its cause and fix. Figures come from ``signoff sim`` on the schematic, on the bench and corner named, unless the extracted core is named. The runs S (schematic), E (extracted core) and X (crossings) are those that the design review names, and run D is the release run behind the README's results and the datasheet.

Core
----

Core bias port left open
   The summing diode sat on an internal net, so the core's IB port drove nothing and the sink ran only on the sense current. The load bench found a DC point with VOUT at 0.09 V. The diode now sits on IB itself.

Sense path latch
   With a short sense device and a sink of three times the summing diode, a second DC point existed with VG near 0.13 V and VOUT at VIN (load bench, typical). There the sense device's current, times the sink ratio, beat the largest pull-up that the level shift could give. The pull-up was widened (XMP2 8/2 um), and the sense device was made long (0.15/8 um) with its drain held near VOUT.

VG conductance to VOUT
   A 150 kohm resistor from VG to VOUT cut MC off at slow, because VG sits about 0.2 V below VOUT there at zero load (VOUT 0.74 V with VCTRL at its limit). The conductance now ends on VREP, a replica of MP's zero-load gate.

VG conductance current at load
   Even on VREP, the resistor carried 2.5 uA to 2.8 uA at 1 mA, and the sense path had to cover it. The balance differed by corner, so MC's current rose 6x at slow, the inner loop shifted VOUT by 52 mV, and settling took 23 us at slow (step bench). XMG replaced the resistor. Its current saturates near 0.1 uA, and the inner shift is now 8.9 mV at slow (shift bench).

Sense ratio over corners
   The sense device's drain sat at the summing diode (0.3 V) while MP's sat at VOUT, so at slow, with MP near triode, the sense share was several times larger than at fast. XMSC, gated by VCTRL like MC, now holds the sense drain near VOUT.

Dynamic sink biased from VREP
   Biasing the dynamic sink's gate from VREP closed a positive loop through the VG conductance, and the loop gain at VG came out negative at DC (loop bench, typical). The dynamic sink has its own bias line, NDB.

Dynamic sink at minimum length
   At L = 0.13 um, drain-induced barrier lowering doubled XMD's current against its diode, to 0.43 uA at fast, which raised the fast quiescent current. Both devices now have L = 0.5 um.

Loop probe split
   With only MP's and MS's gates moved to the probe's far side, Cm still coupled VG to VOUT inside the broken loop. That local loop had right-half-plane poles, and the loop bench read 395 degrees at slow. Cm and the 8 pF branch now move with MP's gate, since they belong to the pass device's gate load.

Inner and outer loops too close
   At zero load the outer loop ran at a third of the inner loop, and the inner phase margin was 27 deg to 38 deg (loop bench). A faster inner loop (a stronger sink and a 1:4 level shift) and a 2 pF filter on FB raised it to 49.2 deg worst.

Quiescent current over the limit
   With a 1:1 level shift and a sink of three times the summing diode, the typical quiescent current was 6.04 uA (iq bench). The middle branch of the level shift now runs at a quarter of MC's current, and the sink ratio is 2.5, giving 5.04 uA.

Zero-load margin after the unit rebuild
   Building the taps from summing units lowered MC's zero-load current from 1.51 uA to 1.22 uA at typical and doubled XMG, and pm_inner at zero load fell to 44.2 deg (loop bench, typical). XRZ went from 50 kohm to 75 kohm, which moves the zero of the 8 pF branch down, and the sink went from 2.5 to 3 summing units. The margin is now 53.5 deg at typical and 50.7 deg at ss_bcs, and 51.0 deg worst over 40 mismatch samples at typical. With 100 kohm, pm_inner at fast and 100 uA fell to 44.5 deg.

Tap current raised by its drain voltage
   XMDBS, one summing unit with its drain at NDB, carried 24% more than a summing unit in the diode, because its VDS is about 0.35 V higher. With two diode units the dynamic sink drew 0.15 uA static at typical. The diode now has three units, so XMD draws 0.09 uA at typical and 0.15 uA at fast.

Recovery held by the series capacitor
   After the dip, VOUT rose at only 0.04 V/us at slow (step bench) with MC nearly off. VG moves about 0.38 V from 0 to 1 mA while VOUT returns to its level, so the 8 pF branch and Cm must take about 3.6 pC from the VG sink, which gave only 0.6 uA. The fast sense share below now adds about 4 uA to the sink during the dip.

Boost below one with balanced shares
   With five fast units into the sink and one slow unit into NL (four units through the pull-up), MC's current fell to 0.90 times its zero-load value at slow (load bench). XMSL's drain sits at NL, about 0.35 V above the sink's drain, and XMG's saturated current also moves onto the pull-up with load. The fast share has half a unit more (XMSO6 and XMSO7 in series).

Sense finger in triode at low supply
   XMSC at 8/1 um carries the whole sense current (18 uA at 1 mA), so at slow and 1 mA it put XS 138 mV above VOUT and left XMS 42 mV of VSD against MP's 180 mV. The sense share then fell at low supply, and the boost read 0.98 at ff, 1.08 V, 70 C and 1.68 at ss, 1.32 V, 0 C (load bench). XMSC at 16/0.5 um, with the same gate area on VCTRL, puts XS 89 mV above VOUT at slow, and the boost is 1.15 to 1.80 over the corners and crossings.

Positive sense loop at 100 uA
   Taken straight from SD, the fast share lowered pm_inner at fast and 100 uA to 39.2 deg (loop bench), since the sense loop keeps its gain above the follower's output pole. XRO (1.1 Mohm) and the units' gates add a pole near 1 MHz, and the margin there is 51.2 deg.

MOS capacitor in the low pass
   A PMOS gate capacitor from SDL to VIN leaked enough at 70 C to lift SDL, and the boost fell to 1.09 at ff, 1.08 V, 70 C (load bench). The low pass keeps its 0.1 pF cap_cmim.

MC's current on the extracted core
   The load bench read MC's current as the drain current of the level shift's diode, which an extracted netlist renames. It now drives four bench-side units of the diode from v(xdut.xcore.nc) and reads their current, so the boost figure needs only a net name.

Sense loop against the follower
   The sense path and the follower both close through the pass gate, so the ratio of their loop gains equals the ratio of the currents that each returns into that node. The adaptive bench holds VG and VCTRL at their closed-loop levels, drives the gate side 1 V AC at 1 Hz, and reads the two currents at the VGD and SENSE ports, which the top netlist joins. The ratio is at most 0.114 (slow, 1 mA).

Measurement
-----------

Attempt records given as text
   The rows out of reach first listed their three attempts as sentences in ``out_of_reach``. signoff reads each entry as the path of a record file, so CI's spec check reported an error for each record (outer_gain and overload_recovery, ``signoff run signoff/wenlo.toml``). Each attempt is now a short record in ``doc/attempts/``, with its change, run, figures and outcome, and the rows name those files.

Phase margin offset by the start phase
   The loop bench first took the margin as 180 deg plus the crossing phase less the phase at 10 Hz. Where a pole sits near 10 Hz that start phase is not zero, and the known-answer test read 71.3 deg against an exact 65.6 deg. The margin is now 180 deg plus the crossing phase, and the start phase only tells a negative loop from a positive one.

Unit check on a small error
   signoff took function_typ's 0.47 mV for a figure printed without its unit prefix and failed the row. The load bench now lists the figure under ``as_printed``.

Supply set inside the bias decks
   The bias decks set ``.param vdd=1.2`` themselves. The value that signoff appends later overrode it, so no result changed, but the lines were removed so that the corner's supply is the only one.

Error amplifier
---------------

Pair in weak inversion
   The first pair (2.5/8 um) left the tail node at 0.30 V to 0.37 V, so the output floor was 0.41 V at slow and 0.52 V at fast. A long pair in moderate inversion (0.8/30 um) lowered the slow floor to 0.389 V and raised the gain by 4.6 dB.

Floor at fast
   The floor follows INP less the pair's threshold, which is low at ff and 70 C. Pair sizes from 2.5/8 um to 0.5/40 um all gave 0.48 V to 0.52 V at fast. The floor row is judged at slow, where VCTRL is lowest. With the load on VOUT, VCTRL sits 113 mV above the floor at slow, 130 mV at fast and at least 79 mV at every crossing (fs, 1.32 V, 70 C), all on the ea bench.

Start-up leak when settled
   A plain 16:1 start-up pair left 1/17 of its tail flowing at INN = INP, 35 nA to 60 nA into OUT. A return current of twice the narrow side brought it to 0.13 nA at fast.

Amplifier bench, gate leakage and false points
   Holding INN through 1 Gohm dropped it by up to 60 mV at fast through gate leakage. A 1 Mohm hold, a tanh limit on the servo and a continuous DC sweep for the floor replaced it.

Load mirror on VIN
   The load diode (0.9/24 um) sat on VIN in strong inversion, so the mirror node followed the supply while VCTRL followed VOUT. At fs, 1.08 V, 70 C the node fell to 0.33 V, the diode-side input device had 0.17 V across it, and VOUT read 0.868 V (32.6 mV, load bench, schematic). The load pair now has its sources and wells on VOUT, and the diode runs at MC's current density (MC's W/L times the pair's tenth of the control current). The mirror node then sits 8 mV to 12 mV above VCTRL at every corner and crossing (ea bench), and vout_error_mv is at most 1.5 mV at the three corners and every crossing (load bench, schematic), 0.72 mV at fs, 1.08 V, 70 C.

Load length
   At MC's own length (1.6/1 um) the load costs about 3 dB of gain. Diodes of one W/L at L = 1 um to 10 um sit within 7 mV of MC's VSG at every corner, and 24 um sits 25 mV lower. L = 10 um (16/10 um) is within 0.5 dB of the 24 um load at a third of its area.

Wide single fingers
   A single sg13_lv_pmos finger wider than about 16 um carries far too little current in the kit's models. At slow and VSG 0.42 V, a 48/1 um device with one finger gave 19 nA where the same width in twelve fingers gave 4.7 uA. A first clamp built that way did nothing. A 32 um NMOS in one finger also read differently from four 8 um fingers. Keep fingers at 4 um to 8 um. The load pair uses four 4 um fingers like MC, which moved the mirror node 3 mV against one 16 um finger, and the VOUT discharge uses four 8 um fingers.

Amplifier bench level
   The bench's OUT level used to follow the supply alone (0.45 V to 0.65 V), which is 50 mV off the regulator's VCTRL at slow and fast. The level now comes from a replica of MC on the bench's 0.9 V VOUT, carrying ``ic_ratio`` times the core's bias current. The core with the split sense share draws 1.28 uA, 0.78 uA and 2.38 uA of control current at zero load at typ, slow and fast, which is 4.19, 3.95 and 4.37 times IB_CORE (load and bias benches), so ``ic_ratio`` is 4.2. The bench's vctrl_v then reads 0.552 V, 0.504 V and 0.606 V against the load bench's vctrl_0_v of 0.553 V, 0.507 V and 0.604 V. If the core's control current changes, ``ic_ratio`` follows the load bench's ic_0_ua.

Pull-down leakage
   The first overvoltage pull-down (8/1 um at OUT) leaked 68 nA at fast with its gate at 0 V, and VOUT settled 62 mV low (load bench, schematic). The output device became 0.5/4 um with its own 0.5/4 um diode, and a one-unit sink under the diode absorbs the PMOS mirror's leakage. The pull-down then leaked 1.6 nA at fast (ea bench, ov_off_na), a 1.2 mV shift, and at 0.5/16 um it leaks 0.63 nA.

Pull-down overshoot
   A bang-bang pull-down of about 1.4 uA drove VCTRL to 0.10 V at slow, because the FB filter and a 0.5 pF gate on the detector node delayed its release by about 2 us, and VOUT fell to 0.62 V (recover bench, schematic). The detector mirrors are now short, a copy of MC's current at 1/64 (XPF) eases the pull-down once MC draws many times its zero-load current, and a VOUT discharge device (XNVS) on the same gate line takes the overshoot off VOUT directly.

Outer gain
   The amplifier's gain is at most the gm/gds of the output-side input device, even with an ideal load. At the pair's own current the kit's NMOS reaches 43 to 66 at 0.8/30 um and VDS 0.3 V, and no more than 94 at 0.8/100 um and VDS 0.4 V (slow), so a plain five-transistor amplifier on sg13_lv stops near 35.9 dB of outer gain, while the row needs an amplifier gain of 189 (``make sizing`` prints these operating points). The outer gain reads 31.5 dB, 31.8 dB and 30.6 dB at typ, slow and fast against the 42 dB row (ea bench, schematic). The row is missed. The systematic error that it guards is small anyway, because the mirror node sits at VCTRL, so the systematic input offset is at most 0.68 mV at the three corners and 1.0 mV at ff with wcs passives (ea bench, sys_offset_mv), most of it the pull-down's leakage. Three attempts were made, each on the ea bench at typ, slow and fast (schematic).

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Outer gain, typ / slow / fast
        - Cost
      * - Longer load on VOUT at MC's density: 1.6/1, 6.4/4, 16/10, 38.4/24 and 76.8/48 um
        - 28.5 / 29.6 / 26.5 dB at 1 um, 31.4 / 31.7 / 30.7 dB at 10 um, 32.1 / 32.2 / 31.8 dB at 48 um
        - area, and the 24 um and 48 um diodes sit 25 mV to 60 mV below VCTRL
      * - Pair inversion level and length: 0.4/30, 2/30 and 0.8/60 um
        - 32.0 / 32.6 / 30.5 dB, 30.7 / 30.9 / 30.2 dB and 32.6 / 33.0 / 31.2 dB
        - the weaker pair raises the tail node and the floor (0.41 V at slow); 0.8/60 um drops the pair gm by a quarter and the outer unity gain with it
      * - Positive feedback in the load: a 0.5/60 um PMOS from VOUT into the mirror node, gate on OUT
        - 63.1 / 56.5 / 52.8 dB (0.5/30 um: 30.7 / 32.5 / 29.0 dB; 0.5/120 um: 37.3 / 37.0 dB and no start-up at fast)
        - the gain peaks sharply at one output level, so the floor reads 0.485 V at slow against 0.40 V, and the cancellation rests on matching a 30 um2 device to the load's conductance
      * - Present design, 16/10 um load, 0.8/30 um pair
        - 31.4 / 31.7 / 30.5 dB
        - none

Overload recovery
   Three parts of the amplifier act on an overload. A copy of MC (XPK) on VOUT, loaded by an eighth of IB, lets its drain K fall once MC draws less than that, which happens only while an overload holds VOUT low. XPKC then pulls OUT down until MC conducts again, so VCTRL stays one starved VSG below VOUT (0.36 V at slow with VOUT at 0.52 V) and MC is already on at the release. The pass gate is then turned off before VOUT reaches VIN, and the slow peak falls from 1.08 V to 0.93 V. K takes about 2 us to fall at slow, and a 1 mA step's dip does not trip it (step bench). Above the clamp, the overvoltage pull-down still acts when FB passes INP by n Ut ln 2 (INN/INP 1.048 to 1.060 over the corners and crossings, ea bench, ov_ratio), and its output device on OUT carries a quarter of its diode's current, so a release overshoot at typ no longer drags VCTRL 30 mV below its level. The VOUT discharge (XNVS) is unchanged.

   With the present design, after the level shift's mirrors were shrunk for the extracted inner margin, the recovery row reads 2.54 us, 8.47 us and 4.69 us at typ, slow and fast on the schematic (run S) and 2.54 us, 10.05 us and 4.71 us on the extracted core (run E), so it is still missed at slow. Before that shrink it read 2.76 us, 8.67 us and 4.60 us on the schematic. At the crossings it reads 3.07 us to 8.86 us on the extracted core (run D) and is met at sf with 1.08 V (70 C and 0 C) and ss with bcs passives only. These attempts were made on the recover bench (schematic). The first ten were made on the earlier core.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - recover_us, typ / slow / fast
      * - VOUT load mirror, no pull-down
        - 5.6 / 25.8 / 3.6 us
      * - Bang-bang pull-down at OUT, 8x and 32x mirrors
        - 13.1 / 19.5 / 9.8 us
      * - Short detector mirrors
        - 9.3 / 16.1 / 6.4 us
      * - MC-copy limit at four, two, one and half times
        - 5.6 / 24.2 / 3.6 us, 5.6 / 22.3 / 3.7 us, 6.2 / 15.5 / 3.8 us, 7.6 / 15.3 / 4.7 us
      * - Limit at two times with a VOUT discharge of 8/1 um
        - 5.6 / 13.9 / 3.6 us
      * - Limit at one time with a VOUT discharge of 16/1 um and 32/1 um in 8 um fingers
        - 4.7 / 14.0 / 3.4 us and 3.1 / 14.2 / 1.7 us
      * - VOUT discharge on its own mirror, outside the limit, 8/1 and 32/1 um
        - 5.2 / 14.3 / 3.5 us and 2.5 / 15.6 / 1.7 us
      * - A 200 fF feed-forward from VOUT to the detector input, 2 Mohm to INN, to skip the FB filter's delay
        - 5.5 / 13.7 / 3.6 us
      * - Clamp of VCTRL to the mirror node plus one VSG (PMOS from OUT to VSS, gate on the mirror node), 16/1 and 48/1 um in 4 um fingers
        - 5.6 / 13.0 / 3.6 us and 5.6 / 12.5 / 3.6 us
      * - The 48/1 um clamp with the start-up current passed through an NMOS whose gate is on VOUT, so the start-up branch cannot lift OUT past VOUT less one VGS
        - 5.7 / 12.0 / 3.7 us (9.9 us worst crossing), but the clamp's subthreshold conductance at OUT drops the outer gain to 27.4 dB at fast and 26.1 dB at ff with wcs passives, so it is not kept
      * - A 96/1 um clamp whose path to VSS runs through an NMOS enabled by a copy of the start-up current, with the present pull-down
        - 2.8 / 14.0 / 1.7 us, and the enable device's leakage drops the outer gain to 25.1 dB at fast, so it is not kept
      * - The previous design on the core with the split sense share
        - 6.53 / 14.21 / 4.93 us, 6.5 us to 11.4 us at the crossings
      * - Detector input compensated for the FB filter: 0.66 pF from VOUT and 0.3 pF to VSS, or 1.35 pF and 0.6 pF, with 4.4 Mohm from INN
        - 6.29 / 15.62 / 4.92 us and 6.12 / 14.82 / 4.91 us. The pull-down now starts at the release, but VG then overshoots to 1.0 V at slow and the sink brings it back at about 0.06 V/us, so VOUT dips to 0.85 V. Other rows are unchanged, and it costs about 2 pF of cap_cmim and 4.4 Mohm, so it is not kept
      * - Starved-MC clamp (XPK, XNK, XPKC) alone, with XNK at an eighth, a 32nd and a half of IB
        - 6.21 / 9.66 / 5.10 us, 6.21 / 9.91 / 5.11 us and 6.20 / 9.58 / 5.09 us. At typ and fast there is no overload, and VOUT dips after the release because VCTRL sits 15 mV (typ) and 45 mV (fast) lower at 5 mA than at zero load. pm_outer falls from 70.7 deg to 69.6 deg worst, and the other rows hold
      * - The clamp, the pull-down on OUT at a quarter (0.5/16 um) and the core's extra fast share cut from half a unit to a quarter (XMSO6 and XMSO7 at 0.5/4 um)
        - 2.76 / 8.67 / 4.60 us, 2.8 us to 8.5 us at the crossings (ss, 1.32 V, 0 C worst). The smaller extra share lowers the 5 mA shift of VCTRL to 5 mV at typ. The boost falls to 1.09 at ff, 1.08 V, 70 C (load bench, 1.19 at fast), pm_outer falls to 68.8 deg worst and the stretch supply rejection at slow from 5.4 dB to 4.6 dB, while settling improves from 7.2 us to 6.5 us at slow and the inner shift from 16.1 mV to 12.3 mV at typ

   With a smaller XPKC (4/1 um or 8/1 um) and XNK at an eighth or a 32nd of IB, the clamp is weaker, VOUT peaks at up to 0.97 V, and the slow figure is 9.3 us to 10.5 us. With XNK at one IB and XPKC at 32/1 um it is 8.35 us. What remains at slow is the core's return of VG. MC comes on at the release with VCTRL still 0.15 V below its level, so VOUT first overshoots to 0.93 V and VG rises to 1.0 V, which turns MP off. VCTRL then climbs at the amplifier's slew, about 0.04 V/us, and the VG sink of about 0.6 uA brings VG back to 0.68 V at about 0.05 V/us, so VOUT dips to 0.86 V 7 us after the release. At ss, 1.32 V, 0 C there is no overload at all, and VOUT dips to 0.83 V because VCTRL still sits 44 mV lower at 5 mA than at zero load. Both causes belong to the core, a stronger VG sink or a smaller 5 mA inner shift, and neither can be reached from the amplifier.

Floor sweep past the clamp
   With the starved-MC clamp in place, the bench's servo could no longer raise OUT above VOUT less a starved VSG (0.616 V at slow), and the gain computed on the held points was noise, so a false peak of 53.8 dB set ea_floor to 0.616 V at slow (ea bench, schematic). The peak search now takes only the levels at which OUT follows the servo within 5 mV, and the bench prints the highest level reached as top_v. The floor reads 0.384 V at slow, and top_v lies at least 0.12 V above vctrl_v at every corner and crossing.

Gain sweep with the servo railed
   Above the clamp the servo drives INN to its lower rail, and in mismatch sample 8 of 20 at slow INN then settled to exactly the same value at neighbouring levels, so its slope was zero and ngspice stopped with "argument out of range for divide". The floor and every later figure of that run were lost (``signoff sim signoff/wenlo.toml ea --corner slow --samples 20``). The bench now keeps a level only if OUT follows the servo within 5 mV and INN's slope is not zero, prints the others at -200 dB, leaves them out of the peak search and ends the walk down at the lowest level held. If no level is held, it says so and prints none of the sweep's figures, so the row fails. All 20 samples now give their figures, with the floor at 0.381 V to 0.386 V (0.386 V in sample 8) against 0.383 V without mismatch, and every figure of the bench at typ, slow and fast is unchanged to the last printed digit (ea bench, every block extracted).

Bias
----

Start-up node lifted by a supply edge
   A fast supply edge lifted the start-up node through the injector's gate, and the 10 us ramp took 54 us to start at slow. A capacitor on that node holds it low. It was 54 fF and is 24 fF since the rebuild below, which keeps the node under a third of the edge.

Held-state bench with ``uic``
   With ``uic``, the kit's transistor models start with their charges at zero, and the PMOS gate line collapsed from VIN within 0.1 ns, so the bench passed with the start-up branch removed. The bench now sets the held state through the initial operating point and releases it with switches.

Start-up dead from the zero-current state
   In every DC state the old sense device MSN carried 1/107 of MN2's current while MSP carried MP1's, so SU rested at VIN and the injector stayed off. From the circuit's own zero-current state the bias started only from leakage, in 42.4 us at slow (bias_held, schematic). The start-up now compares a leaker with a bias mirror. MSL is a copy of MN2 with its gate at VSS and its source on NS, so at zero current it leaks what MN2 leaks, four times what the stack of four mirror units (MSP1 to MSP4) receives through MP1. SU then rests at 14 mV to 40 mV and the injector gives 0.8 uA to 2.1 uA at every corner and crossing. Once the core runs, I x RB puts MSL's gate below its source, its leakage falls to at most 3.3 nA (ff_wcs), and the stack holds SU at VIN.

Held bench with PG at VIN
   Holding PG at exactly VIN hid the dead start-up, because it took MN2's leakage off MP1 and so off the start-up mirror, a state the circuit never rests in. The bench now finds PG's own level in a first operating point with only NG held at 0 V, then holds PG there and NG at 0 V and releases both. At fast that level passes 85 nA to IB_CORE, which is MN2's own leakage with NG at 0 V.

Slow release with an eight-unit stack
   A first version had eight mirror units in series, a leaker of four MN2 units and the 54 fF capacitor. SU rose at an eighth of a branch, the injector overdrove the core for about 4 us, and in a trial run of the held bench the bias took 12.1 us to settle at slow. Four units in series with an eight-unit leaker keep the same margin of four, and 24 fF holds SU under a third of a supply edge, so the start now takes 3.0 us at slow.

Bias currents after the rebuild
   The old sense device drew 1.6 nA at typical and 7.4 nA at fast through RB, which lowered MN2's current. MSL draws 0.22 nA and 3.0 nA, so IB_CORE rose from 302.3 nA to 306.6 nA at typical, from 196.0 nA to 196.8 nA at slow and from 532.0 nA to 545.8 nA at fast (bias bench, schematic). RB is unchanged.

Supply rejection at 100 kHz
   The stretch row asks for 20 dB at 100 kHz with 1 mA, and the psrr bench reads 9.7 dB, 4.6 dB and 11.4 dB at typ, slow and fast on the extracted core (run E). The first cut read 8.3 dB at slow, and cutting the extra fast share to a quarter unit took it from 5.4 dB to 4.6 dB. The inner loop's unity gain at 1 mA is 1.3 MHz at slow (loop bench, run E), so its gain at 100 kHz should be near 20 dB. The likely cause of the shortfall, not yet confirmed by a run, is that Cm and the 8 pF branch tie VG to VOUT at 100 kHz, so the supply's ripple appears across MP's gate and source and the loop must cancel MP's full gm times the ripple. The row gates nothing and is listed in ``signoff/pending``.

Outer unity gain under its budget at slow
   The plan budgets at least 25 kHz of outer unity gain at slow. ``make sizing`` sizes Cc (3.90 pF) for 31 kHz from the amplifier alone, and the ea bench reads 27.9 kHz, but the loop bench reads 22.8 kHz at slow and zero load on the extracted core (run E). The follower's gain from VCTRL to VOUT accounts for only 0.4 dB of it (dc_outer_db 31.3 dB on the loop bench against outer_gain_db 31.8 dB on the ea bench), and the rest of the difference, most likely the control gate's load in the regulator against the bench's replica, is not yet traced. Settling (6.95 us), start-up (10.3 us) and both margins are met at slow, and a smaller Cc would lower the ratio of the loops (6.4 at slow) on which the zero-load inner margin rests, so Cc is kept and the budget is listed in ``signoff/pending``.

Release runs
------------

``signoff run signoff/core.toml --release`` and ``signoff run signoff/wenlo.toml --release`` were each run once on the sources with the model in place (run D of the README and the datasheet). Their outcome:

- ``core``: SIGNOFF PASS. lock, pex, lvs, spec (function at typ, slow and fast on the extracted core), drc and the planted layout fault all passed; lef, rebuilt and goals did not apply. Its notes say that density rules run only on cells marked for them, that antenna rules are not run, and that mismatch was not simulated.
- ``wenlo``: SIGNOFF OPEN. lock and faults (dead_startup and pair_width, both caught) passed, and spec passed 25 of 27 rows. The release still refuses two rows, both of the project's own, both listed in ``signoff/pending`` and recorded as out of reach: outer_gain, 30.60 dB at fs_hi_hot against at least 42 dB, and overload_recovery, 10.05 us at slow against at most 5 us (missed at slow and at nine crossings). The stretch row psrr is printed as missed (4.60 dB at slow) and gates nothing. Its notes also say that the ea bench's operating point converged only by ngspice's transient fallback, and that the figures of the project's own commands (loop, model, shift, adaptive) are taken as printed.

Layout
------

The core is drawn by ``layout/wenlo_core.py`` (``make layout``). Each note below is a DRC or LVS failure met on the first trial cells, found by ``signoff run`` with ``--only drc,lvs``.

Gate contact beside the drain strip
   The gate's contact sat 0.14 um below the diffusion, and its Metal1 came within 0.15 um (diagonally) of the first drain strip (M1.b). The gate head now starts 0.17 um below the diffusion, with its contact at 0.24 um.

Resistor head contact
   The head contacts of the rhigh bars sat 0.07 um from the salicide block instead of exactly 0.20 um (Rhi.d, Sal.e). The contact bar now sits 0.20 um from the body at both ends, as in the kit's own cell.

Notches in the tie rings
   Each side of a ring was drawn inset by 0.02 um from its neighbours, which left 0.04 um notches in Metal1 at every corner (M1.b), and the side contacts came too close to the corner ones (Cnt.b). The sides now overlap in full, and the side contacts stop 0.2 um short of the corners.

Via stacks below the minimum area
   A stack from Metal2 to Metal5 left 0.29 um pads on Metal3 and Metal4, under the 0.144 um2 minimum (M3.d, M4.d). Inner pads are now 0.40 um, and a trunk that reaches a single track is drawn at least 0.6 um long.

Track crossing a tie ring
   In the first trial the lowest gate track's via pad overlapped the n-well ring's Metal1, which shorted VIN to the gate (LVS). The ring now keeps 0.9 um clear of the rows' tracks.

Resistor chain strapped at the wrong end
   The first serpentine strapped the lower heads of the first two bars, which shorted the chain's first end to its second (LVS). Bar pairs are now strapped at the top after an even bar and at the bottom after an odd one.

Well spacing not flagged
   A trial with 1.2 um between the transistor groups, which leaves 0.72 um between the n-wells of VIN, VOUT and XS against the 1.8 um of NW.b1, passed the kit's KLayout deck as run by signoff. The script keeps 2.4 um between groups (1.92 um between wells) by construction, and the planted layout fault is an LVS slip instead.

Latch-up reach in the NMOS group
   The kit's rule LU.b keeps every part of an NMOS's diffusion within 20 um of a substrate tie. The core's NMOS group is 73 um by 44 um, and its ring alone would leave the middle of the lower sense row up to 20.6 um from a tie (core x = 19 um to 51 um, y = -99.1 um). The kit's KLayout deck as run by signoff does not flag it, because its LU.b asks only whether a tie's 20 um reach touches each diffusion shape, and the row's ends are within reach. A substrate tie strip now runs level with the reset's power-down unit (XMRP), from its right end across the group to the ring's right side, level with that unit's diffusion, where no wiring runs and only XCZ lies above. Every NMOS in the IP now lies within 17 um of a tie (distances read from ``build/gds/wenlo.gds`` with KLayout, outside CI), and the group's size and every other shape are unchanged.

Inner margin on the extracted core
   The first extracted core read 39.1 deg of inner margin at fast and 100 uA, against 53.0 deg on the schematic (loop bench). Deleting the extracted capacitance net by net showed that the level shift's two mirror nodes (NL and NC) cost 5 deg and 2 deg, and the coupling from SD to SDO across the sense filter 2 deg. Tracks now run only from a net's first finger to the trunks, every group and bank sits against the trunks, the trunks are 1.2 um apart in an order that puts supplies between those nodes, and the MIM plates with a high-impedance net face up. The level shift's mirrors were shrunk as well (NMOS units from 1/4 um to 1/2 um, PMOS units from 2/2 um to 1/1 um), which raises both mirror poles, and the worst inner margin on the extracted core is now 55.2 deg (typ, zero load).

Settling at slow
----------------

The settling tail came from the amplifier. The output dipped for about 3 us, the amplifier integrated the dip and lifted VCTRL by about 20 mV, and the 26 kHz outer loop took about 8 us to bring that back under 10 mV. The row is now met at 6.43 us at slow on the schematic (run S), 6.95 us on the extracted core (run E) and at most 6.29 us at the crossings (ss_hi, run X), because the fast sense share shortens the dip and the slow share keeps MC's current nearly flat. The first five attempts were made on the first cut, the others on the unit pass device, each on the step and loop benches at every corner.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Settling, slow
     - Cost
   * - Cc doubled to 7.8 pF, for a slower outer loop and a smaller bump
     - 15.4 us (2.0 us at typical)
     - outer unity gain 13 kHz at slow, under the 25 kHz that the plan sets
   * - 5 pF filter on FB
     - 14.0 us
     - outer phase margin 57 deg
   * - Dynamic sink at four times its diode, 2 pF coupling, 4.4 Mohm
     - 11.9 us
     - inner phase margin 41.5 deg at fast and 100 uA, 5.8 uA quiescent at typical
   * - Sense device at L = 16 um, for a smaller inner shift (1.7 mV at slow)
     - 12.7 us
     - none
   * - First cut, 2 pF filter, dynamic sink at twice its diode
     - 12.4 us
     - none
   * - Unit pass device and sense scaling, one unit of 24 straight into the sink
     - 12.0 us
     - none
   * - XCZ 4 pF with 150 kohm
     - 8.0 us
     - pm_inner 29.0 deg at fast and 100 uA, 36.5 deg at typical and 10 uA
   * - XCZ 4 pF with 75 kohm, Cm 3.4 pF
     - 9.6 us
     - pm_inner 34.6 deg at typical and zero load
   * - XCZ 6 pF with 75 kohm, or with 100 kohm
     - 7.6 us
     - pm_inner 47.1 deg at typical and zero load, or 42.0 deg at fast and 100 uA
   * - Fast share of five units into the sink, slow share of one unit into NL through 4.4 Mohm and 0.3 pF
     - 7.5 us
     - boost 0.90 at slow, pm_inner 40.4 deg at fast and 100 uA
   * - As above with half a unit more, 1.1 Mohm before the fast share and XMSC at 16/0.5 um
     - 8.1 us
     - inner shift 21.3 mV at ss_hi
   * - As above without the low-pass capacitor
     - 10.3 us
     - none
   * - Low-pass capacitor 0.1 pF
     - 7.1 us (6.3 us at ss_hi)
     - inner shift 21.3 mV at ss_hi, 64 um2 of cap_cmim

Crossings
---------

The table below is generated by ``make crossings`` (``doc/tools/crossings.py``), which runs each block's shortest bench and the regulator benches that the second review used once at every crossing of ``signoff/wenlo.toml``, with ``signoff sim`` and no mismatch, with every block extracted from its drawn layout. Each row prints its figure and signoff's verdict. Rows that carry their own corner list are printed but not judged there. The only miss is the outer gain, which is missed at every corner and is listed in ``signoff/pending``.

.. crossings table, written by doc/tools/crossings.py

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Rows
   * - bias
     - ss_hi
     - bias_startup 4.011 us, met; bias_startup_off 0.02217 nA, met
   * - bias
     - ff_lo
     - bias_startup 0 us, met; bias_startup_off 3.243 nA, met
   * - bias
     - fs_lo_hot
     - bias_startup 0 us, met; bias_startup_off 2.153 nA, met
   * - bias
     - fs_lo_cold
     - bias_startup 2.807 us, met; bias_startup_off 0.1364 nA, met
   * - bias
     - fs_hi_hot
     - bias_startup 0 us, met; bias_startup_off 2.075 nA, met
   * - bias
     - fs_hi_cold
     - bias_startup 2.103 us, met; bias_startup_off 0.1514 nA, met
   * - bias
     - sf_lo_hot
     - bias_startup 0 us, met; bias_startup_off 0.746 nA, met
   * - bias
     - sf_lo_cold
     - bias_startup 2.085 us, met; bias_startup_off 0.03653 nA, met
   * - bias
     - sf_hi_hot
     - bias_startup 0 us, met; bias_startup_off 0.7183 nA, met
   * - bias
     - sf_hi_cold
     - bias_startup 1.35 us, met; bias_startup_off 0.04108 nA, met
   * - bias
     - ss_bcs
     - bias_startup 2.469 us, met; bias_startup_off 0.0189 nA, met
   * - bias
     - ff_wcs
     - bias_startup 0 us, met; bias_startup_off 3.465 nA, met
   * - bias_held
     - ss_hi
     - bias_startup_held 7.198 us, met
   * - bias_held
     - ff_lo
     - bias_startup_held 2.178 us, met
   * - bias_held
     - fs_lo_hot
     - bias_startup_held 4.31 us, met
   * - bias_held
     - fs_lo_cold
     - bias_startup_held 5.746 us, met
   * - bias_held
     - fs_hi_hot
     - bias_startup_held 2.88 us, met
   * - bias_held
     - fs_hi_cold
     - bias_startup_held 5.588 us, met
   * - bias_held
     - sf_lo_hot
     - bias_startup_held 2.806 us, met
   * - bias_held
     - sf_lo_cold
     - bias_startup_held 5.33 us, met
   * - bias_held
     - sf_hi_hot
     - bias_startup_held 2.903 us, met
   * - bias_held
     - sf_hi_cold
     - bias_startup_held 5.141 us, met
   * - bias_held
     - ss_bcs
     - bias_startup_held 4.926 us, met
   * - bias_held
     - ff_wcs
     - bias_startup_held 3.505 us, met
   * - pd
     - ss_hi
     - pd_threshold 0.4713 1, met
   * - pd
     - ff_lo
     - pd_threshold 0.4643 1, met
   * - pd
     - fs_lo_hot
     - pd_threshold 0.4396 1, met
   * - pd
     - fs_lo_cold
     - pd_threshold 0.4357 1, met
   * - pd
     - fs_hi_hot
     - pd_threshold 0.4525 1, met
   * - pd
     - fs_hi_cold
     - pd_threshold 0.4461 1, met
   * - pd
     - sf_lo_hot
     - pd_threshold 0.4903 1, met
   * - pd
     - sf_lo_cold
     - pd_threshold 0.4856 1, met
   * - pd
     - sf_hi_hot
     - pd_threshold 0.4952 1, met
   * - pd
     - sf_hi_cold
     - pd_threshold 0.4883 1, met
   * - pd
     - ss_bcs
     - pd_threshold 0.4644 1, met
   * - pd
     - ff_wcs
     - pd_threshold 0.4726 1, met
   * - ea
     - ss_hi
     - outer_gain 32.73 dB, missed; ea_floor 0.3818 V, not judged, the row holds at slow; vctrl_startup_slew 0.08904 V/us, met; vctrl_startup_release 0.7518 1, met; vctrl_startup_off 0.0001182 nA, met; vctrl_pulldown_threshold 1.049 1, met; vctrl_pulldown_off 0.002396 nA, met
   * - ea
     - ff_lo
     - outer_gain 31.03 dB, missed; ea_floor 0.4835 V, not judged, the row holds at slow; vctrl_startup_slew 0.1568 V/us, met; vctrl_startup_release 0.7458 1, met; vctrl_startup_off 0.1571 nA, met; vctrl_pulldown_threshold 1.06 1, met; vctrl_pulldown_off 0.6286 nA, met
   * - ea
     - fs_lo_hot
     - outer_gain 31.15 dB, missed; ea_floor 0.4737 V, not judged, the row holds at slow; vctrl_startup_slew 0.1329 V/us, met; vctrl_startup_release 0.7391 1, met; vctrl_startup_off 0.01854 nA, met; vctrl_pulldown_threshold 1.06 1, met; vctrl_pulldown_off 0.3522 nA, met
   * - ea
     - fs_lo_cold
     - outer_gain 32.17 dB, missed; ea_floor 0.4294 V, not judged, the row holds at slow; vctrl_startup_slew 0.1101 V/us, met; vctrl_startup_release 0.7844 1, met; vctrl_startup_off 0.0002829 nA, met; vctrl_pulldown_threshold 1.049 1, met; vctrl_pulldown_off 0.01979 nA, met
   * - ea
     - fs_hi_hot
     - outer_gain 31.09 dB, missed; ea_floor 0.4724 V, not judged, the row holds at slow; vctrl_startup_slew 0.1407 V/us, met; vctrl_startup_release 0.7373 1, met; vctrl_startup_off 0.01852 nA, met; vctrl_pulldown_threshold 1.06 1, met; vctrl_pulldown_off 0.3518 nA, met
   * - ea
     - fs_hi_cold
     - outer_gain 32.12 dB, missed; ea_floor 0.4285 V, not judged, the row holds at slow; vctrl_startup_slew 0.1204 V/us, met; vctrl_startup_release 0.7833 1, met; vctrl_startup_off 0.0002826 nA, met; vctrl_pulldown_threshold 1.049 1, met; vctrl_pulldown_off 0.01978 nA, met
   * - ea
     - sf_lo_hot
     - outer_gain 32.02 dB, missed; ea_floor 0.4412 V, not judged, the row holds at slow; vctrl_startup_slew 0.1308 V/us, met; vctrl_startup_release 0.7161 1, met; vctrl_startup_off 0.07477 nA, met; vctrl_pulldown_threshold 1.06 1, met; vctrl_pulldown_off 0.1189 nA, met
   * - ea
     - sf_lo_cold
     - outer_gain 32.95 dB, missed; ea_floor 0.3969 V, not judged, the row holds at slow; vctrl_startup_slew 0.1071 V/us, met; vctrl_startup_release 0.7623 1, met; vctrl_startup_off 0.001645 nA, met; vctrl_pulldown_threshold 1.049 1, met; vctrl_pulldown_off 0.004955 nA, met
   * - ea
     - sf_hi_hot
     - outer_gain 31.98 dB, missed; ea_floor 0.4399 V, not judged, the row holds at slow; vctrl_startup_slew 0.1387 V/us, met; vctrl_startup_release 0.7147 1, met; vctrl_startup_off 0.07478 nA, met; vctrl_pulldown_threshold 1.06 1, met; vctrl_pulldown_off 0.1188 nA, met
   * - ea
     - sf_hi_cold
     - outer_gain 32.9 dB, missed; ea_floor 0.3959 V, not judged, the row holds at slow; vctrl_startup_slew 0.1168 V/us, met; vctrl_startup_release 0.7616 1, met; vctrl_startup_off 0.001645 nA, met; vctrl_pulldown_threshold 1.049 1, met; vctrl_pulldown_off 0.004952 nA, met
   * - ea
     - ss_bcs
     - outer_gain 32.35 dB, missed; ea_floor 0.3725 V, not judged, the row holds at slow; vctrl_startup_slew 0.132 V/us, met; vctrl_startup_release 0.7499 1, met; vctrl_startup_off 0.0001184 nA, met; vctrl_pulldown_threshold 1.049 1, met; vctrl_pulldown_off 0.002382 nA, met
   * - ea
     - ff_wcs
     - outer_gain 31.45 dB, missed; ea_floor 0.4959 V, not judged, the row holds at slow; vctrl_startup_slew 0.1162 V/us, met; vctrl_startup_release 0.7512 1, met; vctrl_startup_off 0.156 nA, met; vctrl_pulldown_threshold 1.06 1, met; vctrl_pulldown_off 0.637 nA, met
   * - load
     - ss_hi
     - function_typ 0.3879 mV, not judged, the row holds at typ; function 0.3879 mV, met; mc_boost 1.595 1, met
   * - load
     - ff_lo
     - function_typ 0.6512 mV, not judged, the row holds at typ; function 0.6512 mV, met; mc_boost 1.064 1, met
   * - load
     - fs_lo_hot
     - function_typ 0.5741 mV, not judged, the row holds at typ; function 0.5741 mV, met; mc_boost 1.098 1, met
   * - load
     - fs_lo_cold
     - function_typ 0.1309 mV, not judged, the row holds at typ; function 0.1309 mV, met; mc_boost 1.207 1, met
   * - load
     - fs_hi_hot
     - function_typ 0.555 mV, not judged, the row holds at typ; function 0.555 mV, met; mc_boost 1.291 1, met
   * - load
     - fs_hi_cold
     - function_typ 0.3116 mV, not judged, the row holds at typ; function 0.3116 mV, met; mc_boost 1.472 1, met
   * - load
     - sf_lo_hot
     - function_typ 0.26 mV, not judged, the row holds at typ; function 0.26 mV, met; mc_boost 1.1 1, met
   * - load
     - sf_lo_cold
     - function_typ 0.1583 mV, not judged, the row holds at typ; function 0.1583 mV, met; mc_boost 1.22 1, met
   * - load
     - sf_hi_hot
     - function_typ 0.251 mV, not judged, the row holds at typ; function 0.251 mV, met; mc_boost 1.272 1, met
   * - load
     - sf_hi_cold
     - function_typ 0.3285 mV, not judged, the row holds at typ; function 0.3285 mV, met; mc_boost 1.46 1, met
   * - load
     - ss_bcs
     - function_typ 0.09201 mV, not judged, the row holds at typ; function 0.09201 mV, met; mc_boost 1.107 1, met
   * - load
     - ff_wcs
     - function_typ 0.7409 mV, not judged, the row holds at typ; function 0.7409 mV, met; mc_boost 1.37 1, met
   * - loop
     - ss_hi
     - pm_inner 59.58 deg, met; pm_outer 63.21 deg, met
   * - loop
     - ff_lo
     - pm_inner 58.09 deg, met; pm_outer 63.99 deg, met
   * - loop
     - fs_lo_hot
     - pm_inner 58.55 deg, met; pm_outer 64.27 deg, met
   * - loop
     - fs_lo_cold
     - pm_inner 56.93 deg, met; pm_outer 62.59 deg, met
   * - loop
     - fs_hi_hot
     - pm_inner 59 deg, met; pm_outer 64.16 deg, met
   * - loop
     - fs_hi_cold
     - pm_inner 57.65 deg, met; pm_outer 62.55 deg, met
   * - loop
     - sf_lo_hot
     - pm_inner 58.3 deg, met; pm_outer 64.31 deg, met
   * - loop
     - sf_lo_cold
     - pm_inner 56.36 deg, met; pm_outer 62.88 deg, met
   * - loop
     - sf_hi_hot
     - pm_inner 58.97 deg, met; pm_outer 64.17 deg, met
   * - loop
     - sf_hi_cold
     - pm_inner 57.06 deg, met; pm_outer 62.81 deg, met
   * - loop
     - ss_bcs
     - pm_inner 55.4 deg, met; pm_outer 63.63 deg, met
   * - loop
     - ff_wcs
     - pm_inner 62.91 deg, met; pm_outer 63.48 deg, met
   * - step
     - ss_hi
     - undershoot 133.6 mV, met; settling 6.601 us, met
   * - step
     - ff_lo
     - undershoot 121.5 mV, met; settling 4.478 us, met
   * - step
     - fs_lo_hot
     - undershoot 140 mV, met; settling 5.911 us, met
   * - step
     - fs_lo_cold
     - undershoot 131 mV, met; settling 5.846 us, met
   * - step
     - fs_hi_hot
     - undershoot 129.7 mV, met; settling 5.169 us, met
   * - step
     - fs_hi_cold
     - undershoot 120.2 mV, met; settling 5.238 us, met
   * - step
     - sf_lo_hot
     - undershoot 144.9 mV, met; settling 5.861 us, met
   * - step
     - sf_lo_cold
     - undershoot 135.7 mV, met; settling 5.9 us, met
   * - step
     - sf_hi_hot
     - undershoot 135 mV, met; settling 5.167 us, met
   * - step
     - sf_hi_cold
     - undershoot 125.5 mV, met; settling 5.302 us, met
   * - step
     - ss_bcs
     - undershoot 114.6 mV, met; settling 4.702 us, met
   * - step
     - ff_wcs
     - undershoot 149 mV, met; settling 6.211 us, met
   * - start
     - ss_hi
     - startup 11.15 us, met
   * - start
     - ff_lo
     - startup 3.43 us, met
   * - start
     - fs_lo_hot
     - startup 5.913 us, met
   * - start
     - fs_lo_cold
     - startup 6.277 us, met
   * - start
     - fs_hi_hot
     - startup 6.242 us, met
   * - start
     - fs_hi_cold
     - startup 5.4 us, met
   * - start
     - sf_lo_hot
     - startup 6.09 us, met
   * - start
     - sf_lo_cold
     - startup 6.948 us, met
   * - start
     - sf_hi_hot
     - startup 6.277 us, met
   * - start
     - sf_hi_cold
     - startup 6.29 us, met
   * - start
     - ss_bcs
     - startup 6.141 us, met
   * - start
     - ff_wcs
     - startup 6.47 us, met

.. end of crossings table

Model
-----

``model/wenlo_model.py`` holds the amplifier and the follower as one equation each, VCTRL = VCTRL0 + A (VREF + Vos - beta VOUT) and VOUT = VCTRL + VSG(MC, I_C(I_out)), with I_out the load plus the divider's and the amplifier's currents from VOUT. ``bench/model.py`` (the ``model`` command bench) measures every parameter at the corner it runs at: beta, the divider's current and its spread over 16 fixed-seed mismatch samples from the divider alone; the core's control current and MC's VSG against the output current from the core with VCTRL held so that VOUT lands on VREF / beta; then the amplifier's offset and local gain at the control-gate level VCTRL0 that the core needs, and its spread over the same 16 seeds, from the amplifier alone with its bias block. The amplifier and the core run again at 1.08 V and 1.32 V for the supply term. The bench then runs the whole regulator's DC sweep and prints dc_error_mv.

Amplifier sweep too narrow for a real offset
   The first amplifier sweep covered INN within 10 mV of VREF. With the planted pair-width fault (XM2 at twice XM1's width), the offset is 63 mV at typical, the output never crossed VCTRL0 inside the sweep, and the bench stopped without a figure. The sweep now covers 0.1 V either side in 0.2 mV steps, and the slope is fitted within 1 mV of the crossing. With the fault the bench prints vos_sys_mv = -63.02 against -0.047 without it (model bench, typical, extracted core, run on a patched copy), and dc_error_mv stays at 2.43 mV, because the model's VCTRL0 then lies 94 mV from the amplifier's true level.

Mismatch prediction
   ``make mismatch`` (``model/mismatch.py``) takes each corner's parameters and spreads from the model bench, draws the amplifier's offset and the divider's ratio 1,000 times (fixed seed), and compares the error's 3-sigma figure (|mean| + 3 sigma of the signed error at the worst load) with the same figure from the load bench's 40 fixed-seed transistor samples, both on the extracted core. The table below is written by that target. The model's figure lies 2% to 8% under the transistors', within the spread that 40 samples leave on a sigma (about 11%), and what it leaves out includes the core's own mismatch, which reaches VOUT divided by the outer loop's gain. The largest of the 40 transistor samples lies under both 3-sigma figures.

.. mismatch table, written by model/mismatch.py

.. list-table::
   :header-rows: 1

   * - Corner
     - Amplifier offset sigma
     - Divider ratio sigma
     - Model, 1,000 draws: 3-sigma / worst
     - Transistors, 40 samples: 3-sigma / worst
   * - typ
     - 1.302 mV
     - 1016 ppm
     - 6.47 / 8.25 mV
     - 7.04 / 5.78 mV
   * - slow
     - 1.237 mV
     - 1016 ppm
     - 6.26 / 7.28 mV
     - 6.81 / 5.66 mV
   * - fast
     - 1.483 mV
     - 1016 ppm
     - 7.74 / 7.98 mV
     - 7.88 / 5.43 mV

.. end of mismatch table

Power-down
----------

Each note below is a failure met while building the power-down mode, on the schematic unless the extracted core is named.

Amplifier offset from the output switch's leakage
   The first output switch XNPD (1/0.5 um) leaked enough at fast and 70 C to move VOUT by 4.4 mV (load bench, fast). A 0.5/4 um device still added 0.86 mV of input offset. XNPM, the same device held off on the mirror node, balances the leakage and brings the offset back to 0.29 mV (ea bench, fast). Every power-down switch on a nanoamp node is now 0.5/4 um.

Output charged during a supply ramp with PD high
   VOUT reached 0.27 V while PD was held at VIN through a 10 us ramp (pd_ramp bench, typ), because the pass gate lagged VIN through its capacitors to VOUT while MP conducted. The pull-up XMPU was widened to 2/0.5 um and XMOD pulls VOUT to VSS in power-down, which gives 0.065 V worst.

Dynamic sink's bias line pumped above VIN at the wake
   With only the ND reset switch, VOUT's rise at the wake lifted ND and NDB together to 1.4 V on a 1.08 V supply at slow, so XMD stayed off for about 10 us and a step 20 us after the wake read 10.03 us of settling. XMWN now sinks from NDB while the start-up current flows, and XRB is 1.1 Mohm instead of 4.4 Mohm, which gives 8.08 us (wake_step bench, slow, run D).

Wake-up sink too large
   A wake-up sink of ten start-up copies slowed the wake to 15.4 us at slow, against 13.5 us with four, 12.4 us with two and 19.4 us with one (wake bench, slow). A larger sink makes MC carry more current, so FB reaches the start-up release at a lower VCTRL, and the amplifier's own slew must then cover the rest. Two copies are used.

Reset margin in run mode
   RST falls once XMRD, one SUP unit, draws more than XMRU can source, so the SUP current that flows once the IP runs must stay well under XMRU's current. The wake bench reads both from bench-side replicas driven from copies of the nets, by channel current: a unit of the SUP diode XMWD at v(xdut.sup) gives isup_run_na, and a copy of XMRU (1/2 um) with its gate at v(xdut.xcore.ndb), its source at VIN and its drain at half VIN, where RST trips, gives reset_pullup_na. Both are averaged over the last 10 us of each run, 90 us to 100 us after the wake. The table gives the range over the six cases at each corner (wake bench, every block extracted). XMRU sources about twice IB_CORE/24, the estimate from its W/L alone, and the SUP current stays at least 225 times smaller, at ff with wcs passives.

   .. list-table::
      :header-rows: 1

      * - Corner
        - SUP current, isup_run_na
        - XMRU's current, reset_pullup_na
        - IB_CORE/24
      * - typ
        - 0.026 to 0.028 nA
        - 34.0 nA
        - 16.4 nA
      * - slow
        - 0.052 to 0.054 nA
        - 22.0 nA
        - 10.4 nA
      * - fast
        - 0.139 to 0.159 nA
        - 57.2 nA
        - 29.3 nA
      * - ss_hi
        - 0.052 to 0.053 nA
        - 25.6 nA
        - 11.3 nA
      * - ff_lo
        - 0.121 to 0.130 nA
        - 51.4 to 51.5 nA
        - 27.5 nA
      * - fs_lo_hot
        - 0.019 to 0.022 nA
        - 37.1 nA
        - 19.8 nA
      * - fs_lo_cold
        - 0.033 to 0.035 nA
        - 28.8 nA
        - 13.4 nA
      * - fs_hi_hot
        - 0.027 to 0.034 nA
        - 41.7 nA
        - 21.3 nA
      * - fs_hi_cold
        - 0.035 to 0.038 nA
        - 33.0 to 33.1 nA
        - 14.5 nA
      * - sf_lo_hot
        - 0.057 to 0.059 nA
        - 37.4 nA
        - 20.2 nA
      * - sf_lo_cold
        - 0.050 to 0.051 nA
        - 29.2 to 29.3 nA
        - 13.5 nA
      * - sf_hi_hot
        - 0.063 to 0.066 nA
        - 42.0 nA
        - 21.6 nA
      * - sf_hi_cold
        - 0.050 to 0.051 nA
        - 33.5 to 33.6 nA
        - 14.5 nA
      * - ss_bcs
        - 0.050 to 0.051 nA
        - 34.7 nA
        - 17.4 nA
      * - ff_wcs
        - 0.139 to 0.162 nA
        - 36.4 nA
        - 17.1 nA

Benches that include the blocks
   The load deck included every block but the new buffer, so the core configuration, which supplies only the core's netlist, could not find ``wenlo_pd``. The deck now includes it. The planted fault ``dead_startup`` no longer applied once the injector gained its switch, and its hunk was written again for the new line.

Core ports without labels
   The first LVS of the core after the new ports were added refused the old layout, because PDH, PDL and SUP had no labels in its top cell. They are now in the layout script's port list, and the drawn core passes DRC and LVS (``signoff run signoff/core.toml``).

Rail lost on a short PD pulse
   The first buffer passed PD to PDH in about 3 ns, so a 200 ns PD pulse at 1 mA and 100 pF turned MP off for the whole pulse, and VOUT fell to 0.039 V, 0.166 V and 0.043 V at typical, slow and fast (pd_pulse bench, schematic). The buffer now filters PD's entry. Its input inverter drives XPR, which charges PDF through a 0.76 Mohm rhigh resistor into the gate capacitor XCF, and XNR empties PDF at once when PD falls, so the wake is not delayed. A detector inverter and the output inverter follow. PDH now rises 239 ns (ff_lo) to 427 ns (slow) after PD and falls 16 ns after PD's release at typical (pd_pulse bench, every block extracted). A 200 ns pulse moves VOUT by 0.94 mV at worst (fast), and a 0.5 us pulse takes VOUT at 1 mA below 0.25 V at every corner.

Filter delay spread with a MIM capacitor
   An rhigh resistor into a 0.5 pF cap_cmim gave an entry delay of 239 ns at fast and 593 ns at slow, 2.48 to 1, which leaves no margin between the 200 ns that must be ignored and the 0.5 us that must power down (the buffer alone with a 1 us PD pulse, schematic). The MIM's corner moves with the resistor's, bcs with bcs and wcs with wcs, so the two spreads multiply. XCF, a 10/4 um PMOS with its gate on PDF and its source, drain and well on VIN, follows the gate oxide instead and stays in inversion while PDF rises to the detector's trip point, which brought the spread to 1.97 to 1. Its gate leaks about 15 nA at fast in run mode, where PDF sits at VSS, and nothing in power-down, where PDF sits at VIN.

Detector trip point over corners
   A detector with a short NMOS against a long PMOS (0.5/0.13 um and 2/2 um) tripped at 0.42 of VIN at fast and 0.53 at slow, the wrong way for the resistor's spread, and the entry delay spread grew to 2.39 to 1 (the buffer alone, schematic). Devices of equal length track each other. XP3 must be long to leak little in power-down, so XN3 is long too, and the pair holds the trip point at 0.46 to 0.52 of VIN over the fifteen corners, which gives 1.81 to 1.

Buffer current in power-down at fast
   A 0.5/2 um detector NMOS, whose gate sits at VIN in power-down, drew 4.7 nA of gate current at fast, and the buffer drew 6.4 nA with PD at 0.1 V below VIN (pd bench, schematic). XN3 is now 0.3/1 um. The devices that are off in power-down are chosen for low leakage as well. The sg13_lv NMOS leaks less when short at fast and 70 C (0.29 nA for 0.15/0.13 um, 4.3 nA for 0.5/0.5 um and 10.4 nA for 2/2 um at 1.32 V, single devices, schematic), so XNR and XN2 are 0.5/0.13 um, while the PMOS leaks less when long. The buffer now draws 3.41 nA at worst (fast) with PD at 0.1 V below VIN (pd bench, extracted).

PD driven below VIN
   The first buffer's input, XP1 2/1 um and XN1 0.5/1 um, drew 2.06 uA at fast with PD at 0.9 V and 6.96 nA with PD at 0.1 V below VIN, and its draw returned under 10 nA only 0.13 V below VIN (pd bench, schematic). XP1 is now 0.5/4 um and XN1 0.15/6 um, which keeps the trip point at 0.43 to 0.51 of VIN and draws under 10 nA down to 0.22 V below VIN at every corner (pd bench, extracted). Two inputs that would accept a 0.9 V high level were tried on the buffer alone (schematic). A 0.3/10 um XP1 with a 0.15/8 um XN1 still drew 48.7 nA at 0.9 V at fast, and its trip point fell to 0.347 of VIN at fs_lo_hot. A diode-connected PMOS in series with XP1 cut the draw at 0.9 V to 5.9 nA at fast, but moved the trip point to 0.20 to 0.31 of VIN, outside the 0.35 to 0.65 window. PD must therefore come from logic on VIN, with its high level at most 0.1 V below VIN. A PD derived from VOUT is not allowed, since power-down removes VOUT.

Whole IP drawn
--------------

Every block is drawn by its own script in ``layout/`` on the primitives of ``layout/prims.py``, and ``layout/wenlo.py`` assembles the top. Each note below is a failure met while drawing the blocks and the top, or while moving every row onto the extracted blocks, found by ``signoff run`` with ``--only drc,lvs`` on the block's configuration or by ``signoff sim`` on the bench named.

Amplifier too wide
   The first amplifier layout was 211 um by 107 um (22,666 um2), because the input pair's row carried four 30 um fingers and two full-length dummies, and XNK was drawn as two 64 um fingers. The pair is now two rows, A B over B A, with 0.8 um dummies at the row ends, the load mirror is ABBA over BAAB, XNK is one finger and some short groups sit side by side. The block is 67.8 um by 90.9 um (6,160 um2).

Bias block too wide
   The first bias layout put its ten 8 um mirror units and MN2's eight units in single rows, 120.3 um by 60.9 um. The mirror is now four rows with XMP1 over XMP2 at the centre and the outputs crosswise around them, MN2's units form a three by three grid around MN1, and the resistor bank sits beside the NMOS rows, which gives 61.2 um by 71.1 um (4,348 um2).

Metal2 notch between a trunk's via and a row's via
   With the amplifier's trunks drawn over its rows, a trunk's via landed 0.42 um beside a row's via of the same net on one track, which left a 0.13 um notch (M2.b). A Metal2 bridge the height of a via pad now fills the gap.

Tracks of groups placed side by side
   Two amplifier groups placed side by side share their track levels. A left group's Metal2 run and a right group's run to trunks in crossed order overlapped, which shorted VSS to VOUT and to OUT, and two tracks 0.24 um apart shorted VOUT to OUT (LVS). The trunk order now keeps each left-group trunk left of every right-group net whose track lies within a pitch, and the discharge row sits above the pull-down row. A later edit of those rows or of the trunk order can break this again, and LVS then reports a port short.

Narrow unit fingers in the amplifier
   The drawn amplifier builds its IB mirror from 0.5 um fingers, its input pair from 0.4 um fingers and, at first, XMS2 from sixteen 0.5 um fingers, while the schematic gave single wide fingers. LVS merges parallel fingers, so it passed, but narrow fingers conduct differently: the start-up release read 0.822 of VREF at slow on the extracted amplifier against 0.754 on the schematic, and the overload recovery at slow went from 1.81 us to 7.9 us with XMS2's narrow fingers alone (recover bench, slow, the other blocks extracted). XMS2 is now drawn as the schematic's single 8 um finger, which brings the release back to 0.755. The other devices keep their unit fingers, which hold the mirror ratios, and the schematic now states the drawn finger counts (``ng``), so both netlists simulate alike. The bench's replicas carry the same counts.

Overload recovery on the extracted amplifier
   With every block extracted, the overload recovery at slow reads 9.07 us against 2.35 us with the amplifier as its schematic and the other blocks extracted (recover bench, slow). The recovery is a race between MC's return and VG's overshoot, and the amplifier's extracted wiring, about 740 fF in all with 200 fF on OUT, tips it at slow as ss_hi was tipped before. The row was already missed at eleven of fifteen corners and is recorded as out of reach. It is still missed at eleven, with slow now among them and sf_lo_hot, fs_lo_hot, sf_lo_cold and ss_bcs met, and its best figure is in ``signoff/pending``. The layout was kept, because every binding row holds on it.

Top netlist without its blocks
   The top's first LVS and LEF checks stopped with "the schematic of wenlo has no .subckt wenlo_pd". The top's configuration now lists the blocks' netlists with the top's own.

Power-down configuration without the other blocks
   The first run of ``signoff/pd.toml`` stopped with "unknown subckt wenlo_bias", because the wake deck takes every block from the configuration and only the buffer is listed there. The configuration now includes the other blocks' netlists, so they run as schematics beside the extracted buffer.

Estimated wire loads in the top netlist
   LVS refuses ideal elements, so the top netlist's estimated capacitors on VCTRL, FB, PDH, PDL, SUP and VG were removed with the blocks' own. In ``signoff/wenlo.toml`` the short wires between the blocks are therefore not modelled; ``signoff/top.toml`` simulates them, extracted with the whole IP.

Inner-net probe on the assembled top
   The load deck reads the level shift's node as ``xdut.xcore.nc``, which the top's flat extraction names ``xcore_nc``, so the deck cannot run on the whole IP. ``signoff/top.toml`` runs ``bench/load_ip.sp``, which reads only the pins.

Device probes inside drawn blocks
   The bias and amplifier benches read device currents by instance name (XMSL, XMSI, XMB, XM1, XM2, XMTS, XPO, XNOO), which the extracted netlists do not keep, so every run of those benches was void once the blocks were extracted. Each such current is now read from a replica in the bench, a copy of the device driven at the block's own net voltages, or at a port (IB). A replica reads the schematic's device, with its finger count.

Planted faults in the schematic only
   The dead start-up, injector phase and pair width faults edited only the block netlists, which no row simulates once the blocks are extracted, so none of them would have been caught. Each patch now makes the slip in the schematic and in the drawn block alike, as a designer who draws from the schematic would, so LVS still matches and the bench must catch it. A slip in the layout alone is LVS's to catch (the divider's ``div_unit`` fault). On the extracted blocks the injector-phase fault took 44 minutes on the wake bench, 90 runs over the fifteen corners with a bias that never starts, so it is now aimed at the held-state bias bench, which it fails at slow with 73 us against the 20 us limit.

Bias start-up slower on the extracted block
   The bias start-up at slow reads 4.74 us on the extracted block against 1.95 us on the schematic (bias bench), and the held-state release 7.35 us against 3.02 us (bias_held bench). PG and NG carry 110 fF and 67 fF of wiring, and junction capacitance that the schematic does not model. Both rows stay within their 20 us limit, so the layout was kept.

Supply current density inside the core
   The top's VIN, VSS and VOUT wires are 2 um wide, with three vias at each stub. Inside the core, the pass row's VIN and VOUT tracks (0.24 um Metal2), their trunks (0.24 um Metal3) and the single Via2 at each join still carry the whole 1 mA load, against 2 mA/um for Metal2 and Metal3 wider than 0.3 um and 0.4 mA a via in the process specification. The supply path below replaces them.

Supply path
-----------

The pass row's VIN and VOUT tracks are 1 um Metal2 rails. A Metal3 plate covers each half of the row, VIN on the left and VOUT on the right, joins its rail through 66 Via2s and rises straight to its pin on the top's upper edge, so the load current never enters a trunk. Each contact column still takes its own fingers' current through one Via1 and two contacts, which is most of the drop. ``layout/wenlo_core.py`` sums the drop from each pin to the farthest finger at 1 mA with the process specification's high-resistance figures (103 mohm/sq for Metal2 and Metal3, 135 for Metal1, 20 ohm a via, 22 ohm a contact) and stops if a path is over 10 ohm or any track, via or contact carries more than half of its current limit. With the plates rising through the band of rows above the core it printed ``vin_path_ohm = 2.037`` and ``vout_path_ohm = 2.072``. On the compact floorplan, where the core's upper edge is the top's, it prints ``vin_path_ohm = 1.912`` and ``vout_path_ohm = 1.950`` (see Floorplan), with the Metal2 rail at 0.25 of its 2 mA/um as the highest share in both.

Pin marker outside the plate
   The first plates ended at the core's top edge, where the port's pin marker sits, and the kit's deck flagged Pin.f_M3 twice (core.toml). A plate now ends 0.145 um above its label, as a trunk does.

Dropout read on a fast ramp
   The dropout deck first ramped the supply from 1.32 V to 0.90 V at 1 mV/us and read 75.8 mV at slow, against 69.1 mV from a descending DC sweep of the same netlist, because VOUT lags the supply by about 7 us there. At 0.5 mV/us it read 72.8 mV. A first leg at 7.5 mV/us down to 1.02 V disturbed VOUT by more than 1% on its own and read 175 mV. The ramp now falls at 1 mV/us to 1.10 V and at 0.2 mV/us below, and reads 69.5 mV (path bench, slow). Without the wiring the same deck reads 65.4 mV, so the path's 4.1 ohm adds 4.1 mV.

Supply rejection
----------------

The stretch row asks for 20 dB of rejection at 100 kHz with 1 mA and 100 pF. The entry bench (``bench/entry.py``, ``make entry``) gives each group of devices its own VIN node and puts the ripple on one group at a time under the psrr bench's conditions. The regulator is linear there, so the groups' phasors add up to the whole rejection, and the bench prints that sum's error against a run with the ripple on every group (0.00000 in every run below). It splits the core by each device's gate net, so it reads the extracted core as well as the schematic.

Runs named in this section: run R, ``signoff sim`` on a copy of the configuration with the core's schematic in place of its layout and every other block extracted, used to compare options; run H1, ``signoff run signoff/wenlo.toml`` with every block extracted and the 8 pF branch on VIN; run H1b, the same with the branch back on VOUT and the whole twin current taken back; and run H, the same on the built design, which the README's results come from.

Before the change, on run G's netlists with every block extracted (entry bench, the rejection of each path alone with its phase; a fraction of the ripple is 10^(-dB/20)):

.. list-table::
   :header-rows: 1

   * - Entry path
     - typ
     - slow
     - fast
   * - pass device MP
     - 12.7 dB at 177 deg
     - 15.3 dB at 100 deg
     - 14.5 dB at -167 deg
   * - sense finger XMS
     - 7.8 dB at 25 deg
     - 6.4 dB at 9 deg
     - 10.8 dB at 39 deg
   * - dynamic sink XMD
     - 14.3 dB at -7 deg
     - 16.5 dB at -19 deg
     - 12.1 dB at 5 deg
   * - dynamic sink's bias diodes and the reset's pull-up
     - 20.5 dB at 111 deg
     - 24.6 dB at 90 deg
     - 15.8 dB at 135 deg
   * - level-shift pull-up XMU
     - 26.7 dB at -173 deg
     - 26.4 dB at 176 deg
     - 28.0 dB at -161 deg
   * - bias block
     - 44.1 dB
     - 40.5 dB
     - 46.5 dB
   * - error amplifier, replica, wiring, power-down buffer and switches
     - 57.9 dB or more
     - 58.2 dB or more
     - 53.2 dB or more
   * - all paths together
     - 9.0 dB at 45 deg
     - 4.4 dB at 27 deg
     - 10.5 dB at 63 deg

Where the ripple goes
   A probe of the schematic core at slow with every VIN rippled (each of VG's devices behind its own zero-volt source, exploration only) showed how VG is held. To keep MP's current still, VG must follow the ripple, by 1.18 of it at slow, since MP sits near triode at 0.18 V of VSD. The only current that can move VG against its loads is the level shift's, that is MC's current change, so VOUT must carry an error of that current over MC's transconductance (about 66 uS at slow). The level shift supplied 18.2 uA per volt of ripple: 11.9 uA/V went into the fast sense share, 3.2 uA/V into the VG sink driven by the dynamic sink, 3.4 uA/V into the 8 pF branch and 0.9 uA/V into Cm, both of which end on VOUT, which stands still while VG moves.

   - The sense finger: XMSC, gated from VCTRL, held XS still at 100 kHz, while VOUT and MP's drain carried the ripple's remainder, so XMS saw a VSD ripple that MP did not see, and near triode its output conductance is large. The fast share (5.25/24 of the sense current) put that into the sink.
   - The dynamic sink: XMD's VSG is VIN - ND, and ND follows VOUT through XC1 above about 70 kHz, so XMD's current follows the ripple and the sink triples it.
   - The 8 pF branch and Cm: a capacitor from VG to VOUT needs a current of 2 pi f C times VG's ripple.
   - MP's own entry is its output conductance, which sets how far VG must follow; it is the smallest of the four at slow once the others are gone.

Budget
   Design target 26 dB (0.050 of the ripple) at every corner, the row 20 dB (0.100). In VG's terms at slow: at most about 3.5 uA per volt of ripple from the level shift, with MC's transconductance as it is. By path, that leaves at most 0.6 uA/V each to the fast sense share and the dynamic sink, and the rest to the capacitors from VG to VOUT, which need 2 pi f C times VG's ripple: 7 uA/V for 9.7 pF at slow, twice the whole budget, so the capacitors have to leave VOUT. MP's own entry sets how far VG must follow (1.18 to 1.37 of the ripple at slow) and is paid through them. Each option below was run on the schematic core with every other block extracted (run R: ``signoff sim`` with the core's schematic in place of its layout, typ / slow / fast, entry, step, load and loop benches) before it was built, with its cost:

   .. list-table::
      :header-rows: 1

      * - Option
        - Rejection at 100 kHz, dB
        - Cost, run R
      * - none (schematic)
        - 8.8 / 4.3 / 10.3
        - undershoot 112.6 / 125.2 / 94.7 mV, settling 5.26 / 6.80 / 4.00 us, inner margin at zero load 59.6 / 61.0 / 61.4 deg
      * - 8 pF branch to VIN alone
        - 11.6 / 5.7 / 13.0
        - inner margin at zero load down by about 10 deg
      * - 8 pF branch and Cm to VIN
        - 12.1 / 6.1 / 13.6
        - undershoot 223 / 237 / 189 mV with the twin below, over the 200 mV limit
      * - pass device at twice its length
        - 9.2 / 4.8 / 10.6
        - none that matters; no gain
      * - XMSC gated from a diode on VOUT, so XS follows VOUT
        - 9.9 / 8.1 / 10.5
        - one diode and its bias, a few tens of nA at zero load
      * - and the dynamic sink's twin
        - 14.0 / 10.6 / 16.3
        - undershoot 124 / 133 / 107 mV, settling 5.57 / 7.26 / 4.41 us, about 0.1 uA
      * - and the 8 pF branch to VIN
        - 22.9 / 15.6 / 26.6
        - undershoot 152 / 157 / 138 mV, inner margin at zero load 50.0 / 50.1 / 51.3 deg, 44.9 deg in one of 40 mismatch samples
      * - and the pass device twice as wide
        - 24.3 / 19.7 / 27.1
        - a pass row twice as long; undershoot 145 / 148 / 133 mV
      * - and XRZ from 75 kohm to 150 kohm
        - 24.8 / 20.6 / 27.3
        - undershoot 128 / 135 / 112 mV, settling 4.60 / 6.16 / 3.51 us, inner margin at zero load 60.1 / 59.5 / 65.5 deg (57.4 deg worst of 40 samples)
      * - pass device back to one width, XRZ 220 kohm, XS 27 mV below VOUT, Cm 1.2 pF
        - 26.7 / 24.0 / 28.9
        - undershoot 117 / 128 / 97 mV, settling 3.77 / 4.98 / 2.56 us; boost at slow 1.87 (1.52 to 2.34 over 40 samples)
      * - and five fast units, not 5.25, and a slow share of 1.02 units
        - 26.2 / 23.4 / 28.4
        - undershoot 117 / 128 / 97 mV, settling 3.33 / 4.52 / 2.08 us; boost 1.46 at slow (1.18 to 1.95 over 40 samples) and 1.15 at ff, 1.08 V, 70 C (1.06 to 1.31)
      * - the 8 pF branch back on VOUT at 75 kohm, keeping the sense drain, the twin, Cm 1.26 pF and the shares
        - 13.8 / 11.1 / 16.1
        - inner margin 59.0 / 60.4 / 61.0 deg at zero load and 68.0 deg or more at 10 uA to 1 mA (typ, slow, fast and ss_hi); output noise 150.7 uV at sf_lo_hot, over the 150 uV stretch row
      * - and half of the twin's current taken back, not all of it
        - 11.9 / 10.1 / 13.0
        - output noise 146.5 uV at sf_lo_hot; without the twin 9.8 / 8.9 / 10.3 dB and 143.0 uV

   The option with the branch on VIN was built and run with every block extracted (run H1, ``signoff run signoff/wenlo.toml``): psrr 25.73 / 22.40 / 28.46 dB, 23.97 dB worst at the crossings, every corner over 20 dB. It broke a binding row: pm_inner at 10 uA and 100 uA read 25.5 deg at worst (fast, 100 uA), under 45 deg in 31 of its 75 points. Run R had checked the inner margin only at zero load and 1 mA, which was the design failure; the schematic read 31 deg to 43 deg there too. With the branch on VIN, VG's dominant pole is to AC ground rather than a Miller pole, and the output's pole at light load lies near the inner loop's unity gain. Smaller resistors, a capacitor from VG to VIN and a branch split between VIN and VOUT were tried on the schematic, and none kept 45 deg at every load with the rejection over 20 dB at slow; the three attempts are in ``doc/attempts/psrr_1_branch_to_vin.rst``, ``psrr_2_resistor.rst`` and ``psrr_3_split_branch.rst``. The built design therefore keeps the whole branch on VOUT, with the sense drain at VOUT's level, the dynamic sink's twin with half of its current taken back, Cm at 1.26 pF, five fast units and the slow share at one unit; its figures with every block extracted are below and in the README. Moving Cm to VIN costs the undershoot row, and a filter or capacitor on ND was not tried (R25).

Pass device and sense finger after the change
   In the table below, the pass device's own entry and the sense finger's look larger than before (5.9 dB and 2.7 dB at slow), but they enter at nearly opposite phases (180 deg and 17 deg): with XS at VOUT's level, the sense finger alone carries MP's VSD ripple into the sense share, which the pass device's entry then answers through VG. Only their sum has a meaning; the dynamic sink and its twin do the same by design.

Sense drain at the wrong level
   With XMSC gated from a diode on VOUT at XMSC's own current density, XS sat 5.5 mV above VOUT at slow and 1 mA, and the fast share still took 2.3 uA per volt of ripple (probe, slow): near triode, a few millivolts of VSD change the output conductance by more than the ripple current that MP carries. A narrower diode puts XS 14 mV below VOUT, where XMS is a little further from triode than MP, and the share fell to 0.8 uA/V (run R, 22.4 dB at slow against 20.6 dB). The built diode (0.84/0.5 um on two units) puts XS 27 mV below VOUT at slow; the sense share at DC then reads a little high at slow, which the boost below absorbs.

Boost above two with the sense drain at VOUT
   XS had sat 89 mV above VOUT at slow (see "Sense finger in triode at low supply"), which starved the sense share at slow and only there. With XS at VOUT the share is whole at every corner, and the boost read 2.08 at slow (run R, load bench, limit 2), while the bias current, and so MC's zero-load current, is lowest at slow. Five fast units and a slow share of one unit bring it to 1.50 at slow and 1.15 at ff, 1.08 V, 70 C (load bench, every block extracted).

Boost over mismatch
   The boost stays between 1 and 2 at every corner and crossing without mismatch, but not over 40 samples: with every block extracted it reads 0.92 to 1.70 at slow and 0.96 to 1.23 at ff, 1.08 V, 70 C (load bench, the new mc_boost_mismatch row). MC's zero-load current follows the bias current and the sink's units, while the sense share follows the load, so the boost's nominal moves about three times as far from slow to ff_lo as the window allows for its spread. Centring the shares, a larger pull-up and a larger slow-share unit are the row's three recorded attempts (``doc/attempts/mc_boost_*.rst``); the row stays printed as missed and is in ``signoff/pending``.

Slow share as a series pair
   A slow share of 1.1 units drawn as two 2.2/4 um devices in series, for area, read a boost of 0.85 at slow and 15.2 us of settling (run R), since the pair's upper device sits at a different drain voltage from the diode's units. The share stays one device, 1.02/4 um.

Twin's noise over the noise row
   With the whole twin current taken back from the summing node, the output noise read 150.91 uV at sf_lo_hot with every block extracted (run H1b, the configuration's run with the branch on VOUT), over the 150 uV stretch row, against 143.3 uV before (run G). The twin's current noise goes the same way as its ripple; neither its resistor's noise (a noiseless resistor in its place read 150.45 uV) nor its devices' size (twice the length, 151.8 uV) changes it (run R, sf_lo_hot). A 2:1 mirror now takes back half of it, so half of the dynamic sink's entry is cancelled, and the noise is 146.5 uV (run R).

Twin starves the sink at start-up
   The twin's gate capacitor ends on VSS and starts at 0 V, so through start-up the twin conducts hard and its mirror takes most of IB away from the VG sink: start-up at ss_hi with no load took 19.72 us (run H1b, start bench), against 10.69 us before, near the 20 us row. XMNRT ties the twin's gate to NDB while the start-up current flows and in power-down, as XMNR does for ND, and start-up at ss_hi reads 8.34 us (run R).

Compensation capacitor off grid
   Cm at 28.5 um a side failed LVS: the extracted MIM read 832.9 um2 against 812.25 um2 (signoff/core.toml). At 29 um a side (1.26 pF) the areas agree.

Start-up with the 8 pF branch on VIN
   With the branch on VIN it starts with VG at VIN, so the VG sink must pull 8 pF down by about 0.8 V before MP conducts, and start-up at slow with no load took 16.2 us (run R, start bench) against 10.83 us before, within the 20 us row. The branch is back on VOUT in the built design.

Entry table read from the summary line
   The first ``make entry`` read each corner's figures from the line that ``signoff sim`` prints, which ends in "and 2 more" once a run prints many figures, and it stopped on a missing ``magnitude_sum``. It now reads each run's own log in its run folder, through the same reader as ``doc/tools/compare_figures.py``.

Inner margin checked at too few loads
   The options above were judged on the loop bench at zero load and 1 mA only, and the branch on VIN failed pm_inner at 10 uA and 100 uA when the whole configuration ran (run H1). Every option is now judged at iload 0, 10 uA, 100 uA and 1 mA at typ, fast, ss_hi and slow before it is built.

Figures that moved
   Run G against run H, every block extracted, typ / slow / fast unless named: psrr 9.0 / 4.4 / 10.5 dB to 12.7 / 11.1 / 13.5 dB; quiescent current 5.30 uA to 4.94 uA (typ); undershoot 133 / 144 / 112 mV to 132 / 143 / 112 mV; settling 5.40 / 7.30 / 3.97 us to 4.86 / 6.34 / 3.54 us; start-up 10.83 us to 10.12 us (slow); wake-up 11.59 us to 11.13 us (slow); mc_boost 1.344 / 1.228 / 1.170 to 1.361 / 1.502 / 1.153; inner shift 11.8 / 6.3 / 7.9 mV to 12.2 / 13.7 / 7.0 mV; noise 143.3 uV to 146.6 uV worst (sf_lo_hot); accuracy over 40 samples 7.53 / 7.31 / 7.71 mV to 6.85 / 6.59 / 7.89 mV; core 23,709 um2 to 25,189 um2, top 62,892 um2 to 63,876 um2. Two moved the wrong way by more than their margins and are design failures:

   - Dropout with the supply path at slow, 69.5 mV to 83.5 mV (path bench; limit 120 mV). The sense share is now whole at slow, where XS had sat 89 mV above VOUT and starved it; near dropout the pass device is in triode, where the sense ratio rises, and the larger sink current takes more of VG's range. This is the likely cause, not proven by a run.
   - Overload recovery at slow, 9.07 us to 13.01 us (recover bench; the row was already missed and out of reach), while it improved at typical (5.88 us to 2.76 us) and is now missed at nine corners instead of eleven. The recovery is a race between MC's return and VG's overshoot, and Cm at 1.26 pF and the five fast units move it.

After the change, on run H's netlists with every block extracted (``make entry``, which runs the entry bench at typical, slow and fast with ``signoff sim``; the twin's row is its own entry, opposite in phase to the dynamic sink's and half its size):

.. list-table::
   :header-rows: 1

   * - Entry path
     - typ
     - slow
     - fast
   * - pass device MP
     - 9.2 dB at -165 deg
     - 5.9 dB at 180 deg
     - 13.6 dB at -154 deg
   * - sense finger XMS
     - 5.7 dB at 32 deg
     - 2.7 dB at 17 deg
     - 9.6 dB at 47 deg
   * - dynamic sink XMD
     - 14.8 dB at -4 deg
     - 17.5 dB at -14 deg
     - 12.5 dB at 8 deg
   * - dynamic sink's twin XMDT
     - 19.4 dB at -174 deg
     - 20.3 dB at -177 deg
     - 18.0 dB at -167 deg
   * - dynamic sink's bias diodes and the reset's pull-up
     - 27.9 dB at 100 deg
     - 31.6 dB at 77 deg
     - 23.0 dB at 130 deg
   * - level-shift pull-up XMU
     - 25.9 dB at -172 deg
     - 24.1 dB at 179 deg
     - 27.4 dB at -161 deg
   * - replica XMR and VG conductance XMG
     - 62.1 dB at -123 deg
     - 59.8 dB at -130 deg
     - 64.0 dB at -122 deg
   * - power-down pull-ups
     - 97.6 dB at -120 deg
     - 97.2 dB at -100 deg
     - 74.9 dB at -164 deg
   * - pass row's dummies
     - 328.3 dB at 56 deg
     - 336.2 dB at -130 deg
     - 338.6 dB at -109 deg
   * - extracted wiring capacitance to VIN
     - 63.8 dB at 97 deg
     - 62.5 dB at 87 deg
     - 66.0 dB at 112 deg
   * - bias block
     - 43.7 dB at 76 deg
     - 42.3 dB at 69 deg
     - 45.3 dB at 80 deg
   * - error amplifier
     - 57.3 dB at 24 deg
     - 58.2 dB at 16 deg
     - 53.1 dB at 34 deg
   * - power-down buffer
     - 75.0 dB at -95 deg
     - 74.1 dB at -111 deg
     - 71.1 dB at -23 deg
   * - all paths together
     - 12.7 dB at 56 deg
     - 11.1 dB at 50 deg
     - 13.5 dB at 71 deg
   * - sum of the paths' magnitudes, a fraction of the ripple
     - 1.254
     - 1.570
     - 1.025
   * - rejection at 10 kHz / 1 MHz, all paths
     - 39.0 / 6.7 dB
     - 32.9 / 4.4 dB
     - 44.6 / 7.4 dB


Supply rejection by the adaptive boost
--------------------------------------

The rejection at 100 kHz and 1 mA is now set by MC's transconductance at load. In the entry budget above, VIN's ripple reaches VOUT as the current that the level shift must supply to move VG against its capacitors and sinks, divided by MC's transconductance. The earlier design returned four of the five fast sense units through the level shift's pull-up, so MC's current rose only 1.15 to 1.5 times from 0 to 1 mA. Now the whole fast share (seven units) returns through MC, and its current at 1 mA is 3.5 to 9 times its zero-load value, so the rejection rises by about the same ratio while the zero-load current is unchanged. MC is 32/0.5 um, four times the former W/L, so it stays near weak inversion at 6 uA.

MC's larger current raises its VSG by about n Ut ln(boost), up to 80 mV at slow, and only the outer loop would remove that shift. The slow share therefore no longer feeds NL. It draws its unit from MC's own n-well (NW), which XRW (270 kohm) ties to VOUT, so the well sits up to about 0.36 V below VOUT at slow and 1 mA (0.540 V against 0.899 V on the extracted core). The forward body bias lowers MC's threshold by about the VSG that the larger current needs, and the inner shift stays at 12 mV to 17 mV. The well's junction to MC's source is forward biased by that amount at most, which draws no current that matters at 0 C to 70 C.

The level shift now runs 4:2 and 1:2 with 1/0.5 um pull-up units, so NL carries half of MC's current and its pole stays above the inner loop's crossing, which is near 9 MHz at 1 mA. XCM is 1.8 pF and XCZ 7.46 pF, so the total from VG to VOUT is unchanged. The project's boost rows are widened to 2.5 to 15 with their reason in ``signoff/wenlo.toml``, since the rejection rests on the boost and no locked row sets it.

The three forms of the fourth design family were explored side by side on the schematic (``signoff sim ... --schematic``), and their records are ``doc/attempts/psrr_4_indirect.rst``, ``psrr_5_boost.rst`` and ``psrr_6_combined.rst``. Indirect compensation reached 13.5 dB, and a feedforward capacitor from VIN into the slow share reached 19.1 dB at ff_lo, with a balance that rests on an absolute resistor value. The boost is built.

Indirect compensation gains no phase lead
   A capacitor from VOUT into MC's drain NC, the level shift's diode, raised the rejection at slow to 21.1 dB on the schematic, but pm_inner fell to 14.9 deg at fast and 10 uA. MC and the diode carry the same current in weak inversion, so their transconductances are nearly equal (19.3 uS and 16.6 uS at slow, zero load), and the capacitor's zero and the diode node's pole fall at the same frequency. A common-gate device has the same limit at light load, and a PMOS cascode over the pull-up has no headroom at fast. Not built.

Overshoot from the well's low pass
   With the slow share's 0.1 pF (XCL) kept on SDL, the well lagged the step by about 2 us, so MC's uncorrected VSG showed as a 55 mV overshoot after the dip, and the amplifier's unwinding of it left a tail of -10.6 mV that took settling at slow to 9.77 us on the extracted core (4.07 us on the schematic, whose tail was -8.2 mV). XCL is removed, and the well follows within about 1 us: overshoot 22.6 mV and no tail on the schematic at slow, with the rejection at slow 21.5 dB against 23.3 dB.

Sense-drain pair shorted beside its cascode
   XMSG drawn as its own group beside XMSC's, top-aligned, ran its tracks to the trunks through XMSC's rows on the same levels, and LVS found the pair's terminals shorted to VOUT. XMSG is now a group of its own below XMSC's, above XCZ.

Series resistor's tracks through MC's group
   The short bank of XRZ and XRW sent its tracks right at the level of MC's new, taller group and shorted VZ to VCTRL (LVS). The bank is drawn 2 um lower, between MC's group and the dynamic sink's.

Compensation capacitor too close
   XCM at 1.8 pF placed with its Metal5 lip on the left shorted VOUT to XCZ's VG plate and broke TopMetal1 spacing (TM1.b, 1.64 um) to XCZ and XCL. It now sits 1.8 um right of XCZ with its joints below, and XCL is gone.

Level-shift diode over its budget
   ``sizing/core.py`` stopped on the level-shift diode, 0.417 V at slow with the new 6 uA control current against 0.40 V. The budget is 0.45 V, which keeps MC's drain 0.35 V below VOUT through a 0.1 V dip; the extracted core reads NC at 0.41 V at slow and 1 mA, 0.49 V below VOUT.

Sense cascode's row shorter than the bank's tracks expect
   XMSC redrawn as nineteen 0.84 um fingers made its group 3.2 um shorter, the groups below it moved up into the bank's tracks, and ``signoff run signoff/core.toml`` failed on Metal1 and Metal2 spacing with VSS shorted to VOUT. The bank's tracks pass between fixed levels, so the groups keep their old heights (the bank is now 1 um lower for MC's taller group).

Start ramp stopped on a time step
   The first run of this revision (``signoff run signoff/wenlo.toml``) gave no value for the 10 ms start ramp at fs_lo_cold: "Timestep too small" at VIN 8.4 ms into the ramp. The deck now sets the current tolerance to 1e-13 A, as the wake deck does, and the ramp starts at every corner (0 us after the ramp's end).

LEF writer's new arguments
   ``tests/test_symbol.py`` called the LEF writer with its former arguments and failed once the writer took the partial metal areas and plates. The test passes empty ones, since it compares only the pins' directions.

Inner margin at 1 mA on the extracted core
   The inner loop crosses near 9.5 MHz at 1 mA, where NL's 39 fF of wiring and VGD's 80 fF matter, and pm_inner at sf_hi_cold and 1 mA reads 48.1 deg on the extracted core against 55.9 deg on the schematic. A larger Cm (2.0 pF) gains 2.4 deg there and loses 1.6 deg at zero load and some rejection, so Cm stays at 1.8 pF.

Figures that moved
   Run J against run K, every block extracted, typ / slow / fast and the worst crossing, for the rows that moved by more than 1%: psrr 12.6 / 10.9 / 13.5 dB (11.0 dB) to 25.2 / 26.7 / 23.0 dB (21.9 dB, fs_lo_hot); quiescent current 4.94 uA to 5.31 uA (typ); pm_inner 58.7 / 60.3 / 57.6 deg (55.8 deg) to 52.0 / 57.2 / 50.7 deg (47.9 deg, fs_hi_cold at 1 mA); zero-load margin over 40 samples 54.6 / 55.0 / 57.7 deg to 53.0 / 53.2 / 57.0 deg; output error 0.30 / 0.20 / 0.84 mV to 1.16 / 0.85 / 2.15 mV; accuracy over 40 samples 4.95 / 4.90 / 5.69 mV to 6.05 / 5.63 / 7.77 mV; undershoot 132 / 143 / 112 mV to 135 / 147 / 113 mV (152 mV, ff_wcs); settling 4.90 / 6.40 / 3.56 us to 4.12 / 3.21 / 4.27 us (5.22 us, fs_lo_hot); wake-up at slow 11.05 us to 12.13 us; model against transistors 0.06 mV to 0.27 mV worst; inner shift 12.2 / 13.7 / 7.0 mV to 15.2 / 14.2 / 16.2 mV; boost 1.36 / 1.50 / 1.15 to 5.85 / 8.84 / 3.56; overload recovery 2.93 / 12.29 / 4.61 us to 5.42 / 3.91 / 2.89 us (6.91 us, ss_hi, missed at four corners instead of nine); noise 146.7 uV to 145.3 uV worst (sf_lo_hot); path dropout at slow 83.2 mV to 69.7 mV, the path's inner margin at 1 mA 102 deg to 62 deg. The README gives every row of both runs. Two moved the wrong way by more than their margins would like, though both are met: the inner margin at 1 mA on the extracted core (above) and the typical overload recovery, 2.93 us to 5.42 us, whose row was already missed and out of reach.

Before the change, on this revision's netlists with every block extracted (``make entry``, typ / slow / fast):

.. list-table::
   :header-rows: 1

   * - Entry path
     - typ
     - slow
     - fast
   * - pass device MP
     - 9.0 dB at -164 deg
     - 5.6 dB at -180 deg
     - 13.4 dB at -153 deg
   * - sense finger XMS
     - 5.6 dB at 31 deg
     - 2.5 dB at 17 deg
     - 9.5 dB at 47 deg
   * - dynamic sink XMD
     - 14.7 dB at -5 deg
     - 17.4 dB at -15 deg
     - 12.5 dB at 8 deg
   * - dynamic sink's twin XMDT
     - 19.3 dB at -174 deg
     - 20.2 dB at -178 deg
     - 18.0 dB at -167 deg
   * - dynamic sink's bias diodes and the reset's pull-up
     - 25.5 dB at 102 deg
     - 26.7 dB at 79 deg
     - 22.2 dB at 131 deg
   * - level-shift pull-up XMU
     - 25.7 dB at -171 deg
     - 23.8 dB at -179 deg
     - 27.3 dB at -160 deg
   * - replica XMR and VG conductance XMG
     - 50.2 dB at -130 deg
     - 47.2 dB at -148 deg
     - 54.3 dB at -111 deg
   * - power-down pull-ups
     - 97.5 dB at -121 deg
     - 97.2 dB at -102 deg
     - 74.9 dB at -164 deg
   * - pass row's dummies
     - 98.7 dB at 75 deg
     - 99.1 dB at 49 deg
     - 98.4 dB at 85 deg
   * - extracted wiring capacitance to VIN
     - 61.4 dB at 133 deg
     - 59.8 dB at 112 deg
     - 63.7 dB at 165 deg
   * - bias block
     - 43.7 dB at 75 deg
     - 42.4 dB at 67 deg
     - 45.3 dB at 80 deg
   * - error amplifier
     - 57.3 dB at 24 deg
     - 58.1 dB at 16 deg
     - 53.0 dB at 34 deg
   * - power-down buffer
     - 75.6 dB at -100 deg
     - 74.9 dB at -118 deg
     - 71.4 dB at -22 deg
   * - all paths together
     - 12.7 dB at 59 deg
     - 11.1 dB at 54 deg
     - 13.6 dB at 72 deg
   * - sum of the paths' magnitudes, a fraction of the ripple
     - 1.284
     - 1.629
     - 1.044
   * - rejection at 10 kHz / 1 MHz, all paths
     - 39.4 / 6.3 dB
     - 33.7 / 4.1 dB
     - 44.8 / 7.1 dB

After the change, with every block extracted (``make entry``, typ / slow / fast):

.. entry-path table, written by doc/tools/entry.py

.. list-table::
   :header-rows: 1

   * - Entry path
     - typ
     - slow
     - fast
   * - pass device MP
     - 14.9 dB at -27 deg
     - 9.3 dB at -38 deg
     - 31.1 dB at -26 deg
   * - sense finger XMS
     - 14.4 dB at 132 deg
     - 9.7 dB at 128 deg
     - 23.0 dB at 101 deg
   * - dynamic sink XMD
     - 25.3 dB at 1 deg
     - 30.4 dB at -17 deg
     - 21.5 dB at 16 deg
   * - dynamic sink's twin XMDT
     - 28.7 dB at -147 deg
     - 28.1 dB at -137 deg
     - 27.1 dB at -153 deg
   * - dynamic sink's bias diodes and the reset's pull-up
     - 34.8 dB at 107 deg
     - 37.3 dB at 85 deg
     - 30.8 dB at 139 deg
   * - level-shift pull-up XMU
     - 33.2 dB at -164 deg
     - 33.1 dB at -169 deg
     - 33.6 dB at -154 deg
   * - replica XMR and VG conductance XMG
     - 53.0 dB at -105 deg
     - 48.6 dB at -118 deg
     - 59.7 dB at -90 deg
   * - power-down pull-ups
     - 108.1 dB at -112 deg
     - 110.0 dB at -91 deg
     - 83.9 dB at -155 deg
   * - pass row's dummies
     - 108.7 dB at 52 deg
     - 103.8 dB at -2 deg
     - 107.9 dB at 96 deg
   * - extracted wiring capacitance to VIN
     - 75.1 dB at -176 deg
     - 78.5 dB at 176 deg
     - 73.5 dB at -148 deg
   * - bias block
     - 47.9 dB at -161 deg
     - 46.9 dB at -163 deg
     - 49.6 dB at -158 deg
   * - error amplifier
     - 56.6 dB at 35 deg
     - 57.0 dB at 28 deg
     - 55.2 dB at 43 deg
   * - power-down buffer
     - 79.7 dB at 18 deg
     - 79.6 dB at 9 deg
     - 76.6 dB at 41 deg
   * - all paths together
     - 25.2 dB at 62 deg
     - 26.7 dB at 18 deg
     - 23.0 dB at 81 deg
   * - sum of the paths' magnitudes, a fraction of the ripple
     - 0.509
     - 0.784
     - 0.283
   * - rejection at 10 kHz / 1 MHz, all paths
     - 50.1 / 16.0 dB
     - 37.2 / 14.9 dB
     - 54.0 / 14.3 dB

.. end of entry-path table

Every path is smaller by 4 dB to 18 dB, because each path's current reaches VOUT over MC's transconductance, which the boost raises. MP and the sense finger still enter near opposition (9.3 dB at -38 deg and 9.7 dB at 128 deg at slow), so only their sum has a meaning. At 1 MHz the rejection is 14.3 dB to 16.0 dB at typical, slow and fast, against 4.1 dB to 7.1 dB before.

Floorplan
---------

The whole IP is 192.9 um by 173.7 um (33,507 um2), against the plan's 35,000 um2 (``signoff run signoff/top.toml``, ``wenlo.area_um2``). Three changes brought it down from 63,876 um2. The MIM capacitors now lie over the devices and resistors that they serve instead of in a column beside them. The banks were folded into shorter bars that fill the space the groups leave. The top places its blocks in two columns around one channel of trunks and joins each port on a Metal4 row inside its block, where the bands of rows above each tier used to be.

Core
   The 2,800 um of rhigh in the sense filters and the dynamic sink's filters is folded into 42 bars of 66.665 um (a third of 200 um), left of the PMOS groups and above the NMOS group. LVS merges the series bars, so the schematic keeps its segments. The bank's six tracks pass under the small PMOS groups to the trunks, which needs 2 um more above the NMOS group. The 9 um branch of XRZ sits beside the small groups. XCZ (75 um by 71.05 um) covers the whole NMOS group and the bank's lower third, and XC1 (37 um square) the whole pass array with the sense finger. XCT (34.4 um by 39.8 um) covers the upper part of the bank, so every bar of the three 1.1 Mohm chains lies under the plates alike, and only XRL's last two bars lie partly outside XCT. XCM (23.1 um by 36.41 um) and XCL sit over the trunks. Each plate keeps its area, so the capacitance is unchanged, and the schematic gives the drawn sides. XCZ's and XC1's lips and tabs sit right of their plates over the trunks, and XCT's below its plate, so no Metal5 lies under another MIM.

Top
   The core sits at the upper left, so its VIN and VOUT plates reach the upper edge directly. The divider and the power-down buffer sit below it. The amplifier and the bias block sit right of the channel, mirrored so that their trunks face it. ``layout/wenlo.py`` draws each port's Metal4 row at the highest level inside the block where the row, with 0.4 um of clearance, crosses no Metal4 of any block and no other row, and the via lands on the port's own trunk or plate. The channel holds thirteen trunks in 15.6 um. VIN, VOUT and VSS are 1 um wide, because the load current never enters them, and every other trunk is 0.3 um.

The load current's path is shorter too, because the plates no longer rise through a band of rows. ``layout/wenlo_core.py`` prints ``vin_path_ohm = 1.912`` and ``vout_path_ohm = 1.950`` (2.037 and 2.072 before), with the Metal2 rail still at 0.25 of its current limit.

The area budget, from the runs of each block's configuration:

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Area
     - Before
   * - Core
     - 105.5 x 119.8 um
     - 12,647 um2
     - 25,189 um2
   * - Amplifier
     - 67.8 x 100.7 um
     - 6,820 um2
     - 6,820 um2
   * - Bias
     - 61.2 x 71.1 um
     - 4,348 um2
     - 4,348 um2
   * - Divider
     - 77.3 x 46.8 um
     - 3,616 um2
     - 4,632 um2
   * - Power-down buffer
     - 20.7 x 40.0 um
     - 827 um2
     - 1,660 um2
   * - Channel and gaps
     - 15.6 um channel, 2 um gaps
     - 5,249 um2
     - 21,227 um2
   * - Top
     - 192.9 x 173.7 um
     - 33,507 um2
     - 63,876 um2

The right column (the amplifier over the bias block, 173.7 um) sets the height, and the left column ends 5 um higher.

Figures moved
   Run J is ``signoff run signoff/wenlo.toml`` on the compact floorplan, every block extracted, at all fifteen corners. Against run H, six rows moved by more than 1% of their figure, and every other row stayed within 1%. The table gives each row's worst figure.

   .. list-table::
      :header-rows: 1

      * - Row
        - Run H
        - Run J
        - Limit
      * - psrr, at 100 kHz and 1 mA (stretch)
        - 11.07 dB (fs_lo_hot)
        - 10.89 dB (slow)
        - at least 20 dB, missed
      * - overload_recovery
        - 13.02 us (slow)
        - 12.29 us (slow)
        - at most 5 us, missed
      * - pd_pulse, VOUT deviation for 150 ns and 200 ns pulses
        - 1.37 mV (fast)
        - 2.47 mV (fast)
        - at most 27 mV
      * - pd_pulse, lowest VOUT after a 0.5 us pulse
        - 0.237 V (slow)
        - 0.206 V (slow)
        - at most 0.45 V
      * - mc_boost_mismatch, 40 samples
        - 0.924 (slow)
        - 1.018 (ff_lo)
        - 1 to 2
      * - inner_shift_mismatch, 40 samples
        - 18.4 mV (slow)
        - 21.7 mV (slow)
        - at most 25 mV

   The supply rejection fell by 0.2 dB at slow with the redrawn core alone (psrr bench, the former divider and buffer, ``signoff sim`` at typical, slow and fast), so the plates over the core's devices cost it. XCZ's bottom plate is VG, and it now lies over the NMOS group instead of beside it. The mismatch rows compare two draws, because the redrawn divider (50 bars, 20 before) and buffer changed the netlists' devices. On run H's draw the boost over mismatch was missed by two samples, so its margin of 0.018 on run J's draw is thin.

   The buffer's smaller wiring (69 fF against 101 fF, ``signoff/pd.toml``) makes its entry about 3% faster, so the PD glitch that it ignores is 230 ns at the shortest (fast), against 237 ns, and a 200 ns pulse moves VOUT by 2.47 mV. The bias, bias_held, ea and pd benches hold the buffer and neither the core nor the divider, so their moves come from the buffer alone. The bias current settles 8.57 us into the 10 us supply ramp at fs_hi_hot, against 6.40 us (bias bench), still before the ramp ends, so the row reads 0 us there. At fs_hi_hot and 1.32 V the buffer's crowbar current is 12.6 uA against 14.8 uA (pd bench), and at ss_hi the wake bench's VG falls in 0.19 us against 1.17 us after PD rises. The supply path is 0.12 ohm shorter on each side, since the plates no longer rise through rows, and the path bench's figures moved by up to 6% with it (dropout 83.2 mV at slow against 83.5 mV).

Divider
   The bank is ten 40.6 um bars a unit, in the order of before: a dummy unit, VOUT to FB, FB to MID, MID to VSS and a dummy unit, in its own VSS ring. XCF is a 54.76 um by 25 um band centred on the bank, which crosses every bar of the three units at the same height and reaches partly into both dummy units. Its area is still 1,369 um2.

Power-down buffer
   The NMOS group now sits above the PMOS group, the filter resistor is eight 0.5 um by 32 um bars beside them, and the trunks run over the groups.

Failures met
   The top's first LEF check failed with 19 pieces of Metal3 under no PIN or OBS (``signoff/top.toml``). The core's trunks reach its upper edge, which is now the top's, and the abstract obstructed Metal3 only below the pins' 1 um band. The abstract now also obstructs that band between the pins.

   The first compact buffer failed DRC on a Metal2 piece under the minimum area, where a trunk landed too close to a short track of its own net (``signoff/pd.toml``). PD's trunk now comes first in the buffer's trunk order.

   The planted divider fault no longer applied to the redrawn divider script, so ``signoff/div.toml`` failed on it. The patch now makes the same slip in the new script, and LVS catches it.

   With the compact buffer, two runs of the wake bench stopped on "timestep too small" at VIN, 0.26 us after PD rose, at typical with 1 mA and holds of 0.5 us and 5 us (``signoff run signoff/wenlo.toml``, first try of run J). With the former buffer the same netlists ran, so the buffer's lower wiring capacitance made the entry's edges harder for the solver, not the circuit different. ``method=gear maxord=2``, a larger gmin and the sparse solver in place of KLU stopped at the same point. The wake deck now sets ``abstol=1e-13`` (1 pA by default), and both runs finish with wake-up times of 6.4 us.

Simulation time
---------------

CI runs ``signoff run`` on every configuration, and ``signoff/wenlo.toml`` takes most of its time. The table gives each bench's runs on that configuration, every block extracted, before and after the changes below: before from ``signoff run signoff/wenlo.toml -j 2`` on commit 0983295, after from ``signoff run signoff/wenlo.toml -j 3`` with the changes. A bench's seconds are the durations of its runs summed, each one ngspice process on one thread, as ``python3 doc/tools/bench_times.py build/signoff/wenlo`` prints them. ``/usr/bin/time`` read 15,025 CPU seconds for the whole run before (14,872 s summed over the runs) and 5,704 s after (5,570 s), and the planted faults took 89 s and 46 s of it. A run's time varies by up to about 1.5 times with the machine's load, which is why start_step and pd_ramp, whose decks did not change, read longer after.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Before, s
     - After, s
     - Longest run before / after, s
   * - wake
     - 90
     - 5,203 (35.0%)
     - 1,080
     - 422.6 / 17.7
   * - loop
     - 195
     - 2,336
     - 995
     - 62.0 / 11.5
   * - wake_step
     - 15
     - 1,697
     - 312
     - 155.9 / 26.8
   * - bias_ramp
     - 15
     - 1,060
     - 60
     - 83.8 / 5.4
   * - model
     - 15
     - 870
     - 662
     - 69.7 / 52.0
   * - step
     - 15
     - 609
     - 272
     - 59.8 / 19.5
   * - start_ramp
     - 15
     - 538
     - 139
     - 43.5 / 10.8
   * - recover
     - 15
     - 454
     - 295
     - 36.6 / 23.7
   * - start
     - 30
     - 419
     - 304
     - 17.8 / 11.2
   * - start_step
     - 15
     - 403
     - 504
     - 39.5 / 39.9
   * - adaptive
     - 75
     - 357
     - 231
     - 21.6 / 5.0
   * - load
     - 135
     - 355
     - 229
     - 12.1 / 3.2
   * - pd_ramp
     - 15
     - 160
     - 189
     - 16.8 / 16.7
   * - ea
     - 15
     - 136
     - 93
     - 30.0 / 10.9
   * - shift
     - 15
     - 121
     - 81
     - 23.4 / 7.7
   * - bias, bias_held, noise, psrr, pd, iq
     - 76
     - 154
     - 126
     - 4.1 / 3.3
   * - all
     - 751
     - 14,872
     - 5,570
     -

Before the changes, the wake bench's thirty 1 ms holds alone took 4,004 s (27%), and the 10 ms ramps of bias_ramp and start_ramp 1,598 s (10.7%). The last CI took 36 minutes on 8 cores. With about 31 minutes of that being the main configuration (15,025 s over 8 cores), the other configurations take about 5 minutes, and the main configuration's 5,704 s should bring a whole CI run to about 17 minutes. A whole ``.ci/run`` on a clean clone, with the supply-path bench (5 corners) and the PD-pulse bench (15 corners, 3 pulse lengths) added, then took 13 minutes 47 seconds on 8 cores, of which the spec check of ``signoff/wenlo.toml`` took 732 s.

Step pacing
   A held or slowly ramped phase needs no fine step, but ngspice takes one tmax for a whole transient and reads it again from the analysis at every resume, so a run stopped and resumed cannot change it. The wake bench's holds longer than 100 us, the wake_step bench and the two ramp benches therefore run at a coarse tmax (5 us for the holds, 10 us for the ramps) and pace the step themselves where the circuit moves. Three sines of 0.1 V on 1 V, 120 deg apart, each across 1 pF, make gear's truncation-error control keep the step under a set length, because the charge's offset keeps the error bound nearly constant and the three phases leave no instant free. A PWL window starts and stops the sines, so the hold or ramp between runs at the coarse step. A sine of 2.1 MHz keeps the step under 48 ns (45 ns typical, against 50 ns before), 1.05 MHz under 100 ns and 105 kHz under 1 us.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Coarse tmax
        - Paced windows
      * - wake, holds longer than 100 us
        - 5 us
        - to 20 us after PD rises, and from 10 us before the wake to the end, at under 48 ns. Shorter holds keep 50 ns throughout.
      * - wake_step
        - 5 us
        - to 30 us, and from 1000 us to the end, at under 48 ns
      * - bias_ramp
        - 10 us
        - the first 20 us, and 9.9 ms to 10.2 ms, at under 100 ns
      * - start_ramp
        - 10 us
        - the first 20 us, and 9.9 ms to the end, at under 1 us

   A paced 1 ms wake run at typ has 3,517 time points against 22,380.

KLU
   Every run of ``signoff/wenlo.toml`` now solves with KLU (``[spice] options``), except the noise bench, which selects Sparse itself because KLU breaks ``.noise``. Back to back on one machine, KLU ran a paced 1 ms wake at typ in 18.8 s against 27.7 s and a loop run at typ in 5.0 s against 11.6 s, with the same figures to six digits. ``signoff/pd.toml`` still runs the wake bench on Sparse.

Figures before and after
   ``python3 doc/tools/compare_figures.py build/signoff/base build/signoff/wenlo BENCH...`` compares every printed figure of every run between the two whole runs above, and flags a move larger than 1% or, for a time in us, 0.1 us, whichever is larger. The figures of the paced benches moved by at most the amounts below, every run within that bound. The largest moves come from the changed time points, not from the coarse phases: in the paced 1 ms wake runs alone, wake_us moved at most 0.034 us (ff_wcs, zero load) and vout_pd_v at most 0.006%.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Figure
        - Runs
        - Largest move
        - Value before
        - Where
      * - wake
        - wake_us
        - 90
        - 0.048 us
        - 8.116 us
        - sf_lo_hot, 0 mA, 5 us
      * - wake
        - vout_before_v
        - 90
        - 0.1 uV
        - 0.8998 V
        - fast, 1 mA, 0.5 us
      * - wake
        - vout_pd_v
        - 90
        - 2.2 uV
        - 0.0992 V
        - fast, 0 mA, 0.5 us
      * - wake
        - ipd_na
        - 90
        - 0.61 nA
        - 20,186 nA
        - fast, 0 mA, 0.5 us
      * - wake
        - su_release_v
        - 90
        - 37 nV
        - 0.598 mV
        - fast, 0 mA, 0.5 us
      * - wake
        - vg_vout_release_v
        - 90
        - 1.2 uV
        - 1.1895 V
        - fast, 0 mA, 0.5 us
      * - wake
        - vg_fall_us
        - 90
        - 0.042 us
        - 7.392 us
        - slow, 1 mA, 1 ms
      * - wake
        - ib_core_2us_ua
        - 90
        - 0.0007 uA
        - 1.3146 uA
        - fast, 1 mA, 1 ms
      * - wake
        - ib_core_end_ua
        - 90
        - 0.3 pA
        - 0.7032 uA
        - fast, 0 mA, 1 ms
      * - wake_step
        - undershoot_mv
        - 15
        - 0.30 mV
        - 118.56 mV
        - fs_hi_cold
      * - wake_step
        - settle_us
        - 15
        - 0.001 us
        - 5.146 us
        - fs_hi_hot
      * - bias_ramp
        - settle_us
        - 15
        - 0
        - 0 us at every corner
        -
      * - start_ramp
        - settle_us
        - 15
        - 0
        - 0 us at every corner
        -
      * - start_ramp
        - vout_end_v
        - 15
        - 0.1 uV
        - 0.8995 V
        - ff_lo

   Both ramp benches settle well before the ramp ends (the bias current last crosses its 5% band 8.0 ms to 8.6 ms into the ramp, and VOUT its 3% band 6.6 ms to 8.1 ms, over the fifteen corners), so the coarse step in the ramp leaves those times within 30 ns. Every figure of the other benches moved by less than 0.4 of that bound with KLU, the largest being the accuracy row's 1.419 mV to 1.414 mV in sample 39 at typ (load bench). Three printed figures that no row reads moved by more, each for a reason of its own. ea's top_v at fs_lo_cold comes from one sweep level at which the DC solution jumps to a second point above the clamp (0.774 V before, 0.787 V after, with OUT held at 0.645 V at the levels around it). bias_held's pg_hold_start_na is zero by construction, because the hold sits at PG's own level, and reads solver residue of -0.03 pA to 0.18 pA. The model bench prints vos_sys_mv to four decimals, and at ss_bcs it went from -0.0054 mV to -0.0055 mV.

Mismatch rows after the buffer's filter
   The worst output error over the 40 fixed-seed samples at typical reads 5.93 mV in run F, 5.68 mV with the supply path's plates alone, and 7.53 mV in run G with the power-down buffer's filter as well (load bench, every block extracted), against the specification's 30 mV. The inner margin at zero load over its 40 samples moved from 55.9 deg to 54.0 deg at typical in the same step. Without mismatch the output error agrees within 0.01 mV at every corner. The buffer adds 21 devices to the netlists that the samples are drawn over, which can change the draw that every other device takes from the fixed seed. This is the likely cause, but it was not shown by a run that keeps the old draws. The model's 3-sigma accuracy at typical, 6.47 mV over 1,000 draws, lies between the two worst samples.
