Design review
=============

The plan was reviewed before design work by readers who worked concrete cases through it. Each finding below has the case that fails, its severity, the fix that the design carries and the run that covers it. The figures of R1 to R9 come from the schematic of the first cut in ``signoff run signoff/wenlo.toml``, unless another run is named, and are kept as the record of that run. The second review's table below names its own runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - R1
     - At slow, VCTRL starts at 0 V on Cc and climbs only at the amplifier's tail current over Cc, so the output misses 20 us after a 10 us ramp.
     - Serious
     - A start-up branch in the amplifier drives OUT while FB is below about 0.75 of VREF, at 40 mV/us or more at slow, and releases to under 20 nA.
     - ``start`` at every corner, 0 and 1 mA: 8.0 us worst (slow). ``ea``: 0.082 V/us at slow, release at 0.75 of VREF, 0.13 nA once released.
   * - R2
     - The inner loop shifts VOUT by 60 mV from 0 to 1 mA, and only the outer loop removes it, so the settling tail misses 10 us.
     - Serious
     - The VG conductance saturates near 0.1 uA, and the sense device sees the pass device's VSD, so the control current grows by at most 1.3x. The outer loop runs at 26 kHz or more.
     - ``shift``: 8.9 mV worst (slow). ``step``: settling 12.4 us at slow, still missed (see the design notes).
   * - R3
     - A VG conductance to VIN or VSS costs microamps, and one to VOUT cuts MC off at slow, since VG sits 0.2 V below VOUT there.
     - Serious
     - XMG runs from VG to VREP, a replica of MP's zero-load gate, so it carries almost no current at zero load at every corner.
     - ``loop`` at five loads and three corners: 49.2 deg worst. ``load``: MC current at zero load 0.97 uA (slow) and 2.76 uA (fast). ``iq``: 5.04 uA.
   * - R4
     - The VG slew rule left out Cm, so undershoot reaches about 200 mV at slow.
     - Serious
     - A dynamic sink couples VOUT through XC1 into XMD, which adds current to the VG sink while VOUT falls.
     - ``step`` at every corner: 135 mV worst (slow).
   * - R5
     - The amplifier's output balances near its mirror diode, 0.4 V above VCTRL, and that gap over 30 dB of loop gain is 10 mV to 16 mV at VOUT.
     - Serious
     - The load diode is placed at the control-gate level at every corner, so the systematic input offset is under 0.4 mV. The 42 dB gain itself is not reached.
     - ``ea``: outer gain 31.5 dB to 32.9 dB, missed and pending. ``load`` over 40 mismatch samples: 6.32 mV worst.
   * - R6
     - At slow and 1 mA, VCTRL fell below the amplifier's output floor.
     - Serious
     - MC is sized for a VSG within 0.45 V at 2.4 uA at slow, and the amplifier's pair runs in moderate inversion to lower its floor.
     - ``load``: VCTRL 0.489 V at slow and 1 mA. ``ea``: floor 0.389 V at slow.
   * - R7
     - A probe at VG reads the outer loop too, about 20 degrees below the inner loop alone.
     - Serious
     - The outer loop is kept at a fifth of the inner loop or less at zero load where possible, and a 2 pF filter on FB keeps the fast inner loop out of the amplifier.
     - ``loop``: inner and outer unity gain at zero load 123 and 26 kHz (slow), 200 and 31 kHz (typical), 328 and 40 kHz (fast), a ratio of 4.7 at slow.
   * - R8
     - A step run that ends 15 us after the step reads an early final value, and a 1 mA ideal sink drives VOUT below ground during start-up.
     - Serious
     - The step bench takes its final value from 95 us to 100 us after the step. The start bench loads VOUT with a resistor of 0.9 V over the load current.
     - ``step`` and ``start`` decks themselves. The Tian probe's own code has known-answer tests in ``tests/test_probe.py``.
   * - R9
     - Starting every node at 0 V with a rising supply starts a beta multiplier by itself, so a dead start-up branch passes. On a supply that rises in 10 ms, leakage holds the PMOS gate line at VIN and the bias stays off.
     - Serious
     - Two benches cover it. One releases the bias at full VIN from its zero-current state, and one ramps the supply over 10 ms, for the bias alone and for the whole regulator.
     - ``bias_held``: 3.76 us worst (slow), and the planted fault ``dead_startup`` (start-up injector removed) makes it fail. In a scratch run with the injector removed, the 10 us ramp bench still started at typical (2.1 us) and fast, so the case held. ``bias_ramp`` and ``start_ramp``: settled before the ramp ends at every corner.

Second review, the first cut as built
-------------------------------------

The landed first cut was reviewed once more, and each case below was run on its netlists at the locked corners and at crossings of the specification's ranges. The figures of the fix come from three runs on the present design:

- run S: ``signoff sim signoff/wenlo.toml BENCH --corner typ,slow,fast --samples 0 --schematic``, every block as a schematic;
- run E: ``signoff sim signoff/wenlo.toml BENCH --corner typ,slow,fast``, with ``wenlo_core`` extracted from ``build/gds/wenlo_core.gds`` and the other blocks as schematics, and 40 mismatch samples where a row sets them;
- run X: ``make crossings``, the same extracted netlist at the twelve crossing corners of ``signoff/wenlo.toml``, no mismatch, whose table is in the design notes.

The CI's ``signoff run`` judges every row of the same netlists at all fifteen corners.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - R10
     - The amplifier's load diode sat on VIN, so its level followed the supply while VCTRL followed VOUT. At fs, 1.08 V, 70 C, VOUT read 0.868 V (32.6 mV) and start-up never entered its band.
     - Serious
     - The load pair has its sources and wells on VOUT, and its diode runs at MC's current density, so the mirror node sits at VCTRL at every supply. The start-up branch still drives OUT from VIN.
     - Run X: function 0.60 mV and start-up 4.8 us at fs_lo_hot, function at most 0.80 mV (ff_wcs) at every crossing. Run E: function 0.25 / 0.17 / 0.67 mV at typ / slow / fast. The crossing is kept as the corner fs_lo_hot.
   * - R11
     - In any DC state the bias start-up's sense device carried at least the multiplier's own current, so its node rested at VIN and the injector could not fire from the zero-current state. At slow the bias never started from that state.
     - Serious
     - A leaker (a copy of MN2 with its gate at VSS) against a four-unit PMOS stack sets the start-up node by a current ratio that holds only at zero bias current. The held bench takes its starting state from an operating point with NG held, PG at the level its own leakage sets, and every other node free.
     - Run E: bias_startup_held 2.27 / 3.02 / 1.56 us, bias_startup_off 0.22 / 0.018 / 2.98 nA. Run X: 1.42 us to 3.03 us. The planted fault ``dead_startup`` makes bias_startup_held fail in CI.
   * - R12
     - Settling at slow was the amplifier unwinding the area of the dip: 12.4 us at slow, 11.5 us at sf, 1.08 V, 0 C and 10.8 us at ss, 1.32 V, 0 C.
     - Serious
     - The sensed current is split. A fast share goes to the VG sink during the dip, and a low-passed share goes into the level shift's pull-up, so MC's current stays nearly flat with load and the dip is shorter.
     - Run S: settling 4.91 / 6.43 / 3.66 us. Run E: 5.10 / 6.95 / 3.70 us. Run X: at most 6.29 us (ss_hi). The crossings sf_lo_cold and ss_hi are kept as corners.
   * - R13
     - MS was one 0.15/8 um gate against fourteen 4/0.13 um fingers of MP, so their ratio followed the process, and the adaptive mirror did not boost at fast.
     - Serious
     - MP is 14 units of 4/0.13 um in four 1 um fingers, and MS is one finger of the same unit at the array's centre, drawn common-centroid. The sensed current is scaled down in long NMOS mirrors, and every ratioed pair shares a unit. The load bench prints the boost, and the adaptive bench the sense loop's gain over the follower's.
     - Run E: boost 1.345 / 1.228 / 1.175, adaptive_loop at most 0.114 (slow, 1 mA) against 0.5. Run X: boost 1.068 (ff_lo) to 1.596 (ss_hi).
   * - R14
     - The inner margin at zero load was 44.5 deg at ss, 1.08 V, 0 C with bcs passives, and 47.1 deg to 51.5 deg over 20 mismatch samples at typical.
     - Serious
     - The replica VREP is built from MP's own units, the 8 pF branch's resistor is 75 kohm, the sink has three summing units, and the level shift's mirrors were shrunk so that their poles rise on the extracted core. A project row, pm_inner_zero_load_mismatch, takes 40 samples at the three locked corners.
     - Run E: pm_inner 55.2 / 56.8 / 56.7 deg worst of five loads, pm_inner_zero_load_mismatch 51.97 deg worst of 120 samples (typ). Run S: pm_inner 57.1 deg worst. Run X: at least 52.8 deg (ss_bcs). The crossing is kept as the corner ss_bcs.
   * - R15
     - The loop bench split VG by moving device terminals, which an extracted, flattened netlist renames.
     - Serious once drawn
     - The core has two ports for VG, VGD (the level shift's output) and VG (the pass gate), and a third, SENSE, for the fast sense share. The top netlist joins them, so the probe sits at the top level on the schematic and on the extracted core alike.
     - Run E: the loop bench reads both margins on the extracted core at every corner (pm_outer 68.7 deg worst), and the adaptive bench reads its two currents at the same ports.
   * - R16
     - After a 5 mA overload at slow, VOUT stayed above 0.927 V for 21 us and peaked at 1.08 V.
     - Moderate
     - An overvoltage pull-down on the amplifier's output acts at INN/INP 1.05, with a VOUT discharge on the same line, and a clamp on a starved copy of MC keeps VCTRL one starved VSG below VOUT through the overload, so MC conducts at the release. The recover bench prints the time outside 3%.
     - Run S: recover 2.54 / 8.47 / 4.69 us, run E: 2.54 / 10.05 / 4.71 us, peak 0.93 V at slow. Missed at slow against the project's 5 us, with twelve attempts in the design notes, and listed in ``signoff/pending``.

Third review, the second build and the power-down plan
-------------------------------------------------------

The third review covered the changes made after the second review and the plan for the power-down mode and for supply rejection. It found no serious fault in the built changes. Its power-down cases were worked on the schematic with the switches emulated, before the mode was built. The figures of the fix come from run D, ``signoff run signoff/wenlo.toml`` on this revision, with ``wenlo_core`` extracted from its drawn layout and the buffer, bias, amplifier and divider as schematics, at all fifteen corners, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - R17
     - A 5 us power-down at slow with only the injector's path cut pumped the bias's start-up node SU to 1.39 V through the stack, and the bias reached 90% only 136 us after the release.
     - Serious
     - XMDS pulls SU to VSS and XMSW cuts the injector's source while PD is high, so the injector fires at every release. NG is pulled to VSS and PG to VIN.
     - Run D: wakeup at most 12.55 us (slow) over 0 and 1 mA and 0.5 us, 5 us and 1 ms pulses, 11.04 us worst at the crossings (ss_hi). The wake bench prints SU at the release (1.6 uV to 0.63 mV at typ, slow and fast) and the core's summing current 2 us after it (0.34 uA to 1.18 uA). The planted fault ``injector_phase`` (the cut switch on the wrong phase) makes wakeup fail.
   * - R18
     - After 1 ms of power-down, 1.1 V to 1.3 V stand across Cm and the 8 pF branch, and only the static VG sink moved that charge, so VOUT entered its band 26.9 us after the wake at slow.
     - Serious
     - The amplifier's start-up current, which flows only while FB is below about 0.75 of VREF, is copied twice into SUP, and eight units of its diode sink from the pass gate (XMWK). A larger copy was slower, because MC then releases the start-up branch at a lower VCTRL (1, 2, 4 and 10 copies gave 19.4, 12.4, 13.5 and 15.4 us at slow, schematic).
     - Run D: wakeup as above. Wake bench, zero load, 1 ms: VG within 50 mV of its level 2.52 us after the wake at slow and 1.49 us at typical (vg_fall_us), against the plan's 3 us. The recover bench was run again, since the sink shares the start-up branch: 1.76 / 5.03 / 5.20 us at slow / typ / fast, still missed and listed.
   * - R19
     - VOUT's rise at start-up lifted the dynamic sink's gate ND 129 mV above its bias line, which relaxed only over 9 us, so a step 20 us after a supply ramp read 191 mV and 9.55 us at slow.
     - Serious
     - ND is tied to its bias line by XMNR while the start-up current flows and in power-down, XMWN holds that line against XC1's current meanwhile, and XRB is shortened to 1.1 Mohm (2.2 us with XC1). Two benches step the load 20 us after a supply ramp and 20 us after a wake from 1 ms of power-down.
     - Run D: start_step 154.5 mV and 8.26 us at slow, wake_step 152.4 mV and 8.08 us at slow, at most 150.7 mV (ff_wcs) and 6.96 us (ss_hi) at the crossings.
   * - R20
     - With VCTRL pulled to VSS, MC discharged VOUT to 0.42 V within 5 us at slow, so a 5 us pulse never left the output charged.
     - Moderate
     - The wakeup row holds PD high for 0.5 us, 5 us and 1 ms. XMOD pulls VOUT to VSS in power-down as well, so even 0.5 us leaves VOUT at 0.10 V to 0.15 V at zero load, under the start-up branch's release point, and the short-pulse case with FB above it cannot arise.
     - Run D: wakeup at all three lengths, 0.5 us at most 12.55 us (slow, 1 mA).
   * - R21
     - Supply rejection: the entry paths partly cancel, and removing the sense finger's and the dynamic sink's entries alone leaves about 12.7 dB at typical.
     - Moderate (stretch row)
     - An entry-path bench (``bench/entry.py``, ``make entry``) splits VIN by device group and prints each path's rejection with its phase; the budget and each option's cost are in the design notes. Built: XMSC follows a diode on VOUT (XMSG), so the sense finger sees MP's VSD ripple; a twin of the dynamic sink whose filter ends on VSS, half of its current taken back from IB; Cm 1.26 pF; five fast sense units. The 8 pF branch on VIN reached the row but broke the inner margin at light load and is not built; three attempts are recorded (``doc/attempts/psrr_*.rst``).
     - Run H, psrr bench: 12.7 / 11.1 / 13.5 dB at typ / slow / fast, 11.1 dB worst at the crossings (fs_lo_hot), against 9.0 / 4.4 / 10.5 dB in run G. Run H1 (branch on VIN): 25.7 / 22.4 / 28.5 dB with pm_inner 25.5 deg at 100 uA. The stretch row stayed in ``signoff/pending`` until the compensation change: run K reads 25.2 / 26.7 / 23.0 dB, 21.9 dB worst (fs_lo_hot), and the row is met.
   * - R22
     - MC's boost from 0 to 1 mA fell to 0.92 at slow and 0.98 at ff, 1.08 V, 70 C over 40 mismatch samples.
     - Moderate
     - Project rows mc_boost_mismatch and inner_shift_mismatch over 40 samples at slow and ff_lo. The shares were centred for the sense drain at VOUT's level (five fast units, one slow unit); larger pull-up and slow-share units narrowed the spread by a fifth at most. The boost row is missed after three recorded attempts (``doc/attempts/mc_boost_*.rst``, its ``out_of_reach``).
     - Run H, load bench: mc_boost 1.361 / 1.502 / 1.153, 1.145 to 1.588 at the crossings; over 40 samples 0.924 to 1.701 at slow and 0.962 to 1.228 at ff_lo, two samples below 1. Shift bench: inner_shift_mismatch 18.4 mV worst (slow), limit 25 mV. Since the compensation change the boost rows are 2.5 to 15 (their reason is in ``signoff/wenlo.toml``), and run K reads 7.73 to 10.67 at slow and 3.52 to 4.29 at ff_lo over 40 samples, with the inner shift at 20.0 mV worst (ff_lo).

Two moderate cases of the same review are covered as well. On entering power-down the dynamic sink drives the VG sink while MC discharges VOUT, so the pass gate's pull-up XMPU is 2/0.5 um, many times the sink's peak. The power-down supply current is a project row at typical, and the wake bench prints it at every corner: 20.1 nA at typical (run D), and 378 nA at fast, where MN2's and MP's leakage with their gates off dominate (schematic).

Fourth review, power-down and the whole IP as built
----------------------------------------------------

The fourth review covered the power-down mode as built (the buffer, the switches in every block, the output discharge XMOD, the wake-up sink on SUP, the ND reset with XMWN and the shorter XRB, XNPM), the whole IP drawn with its LEF abstract, and the supply-rejection plan. R23 and R24 were confirmed by simulation with every block extracted, R28 by a run of a short PD pulse, and R25 to R27 are paper analysis. The figures of the fix come from run G, ``signoff run signoff/wenlo.toml`` on this revision with every block extracted, at all fifteen corners, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - R23
     - PD held at 0.9 V left the buffer's input PMOS with 0.42 V of VSG, and the buffer drew 2.06 uA at fast, a hundred times the power-down current.
     - Serious
     - PD must come from VIN-domain logic, high at VIN - 0.1 V or above, and a PD derived from VOUT is not allowed (datasheet). The input devices are long (XP1 0.5/4 um, XN1 0.15/6 um), so the buffer stays within 10 nA down to VIN - 0.22 V at every corner. An input that tolerates 0.9 V was tried and moved the switching point out of its window (design notes).
     - Run G, pd bench: pd_high_current 0.31 / 0.039 / 3.41 nA at typ / slow / fast, 3.41 nA worst (ff_wcs), limit 10 nA. At PD = 0.9 V the buffer draws 4.8 / 0.044 / 174 nA (printed). pd_threshold 0.426 to 0.507 of VIN.
   * - R24
     - The pass row's VIN and VOUT tracks were 0.24 um Metal2 with single Via2 joins, over the process's current density, with about 85 ohm in all at the high-resistance corner and no run that saw it.
     - Serious
     - 1 um Metal2 rails under two Metal3 plates, one over each half of the pass row, each joined through 66 Via2s and carried straight up to its pin. ``layout/wenlo_core.py`` prints the path's resistance from its drawn geometry and stops above 10 ohm or half of any current limit. The path bench lumps that resistance into VIN and VOUT.
     - ``vin_path_ohm`` 2.037 ohm, ``vout_path_ohm`` 2.072 ohm, highest current 0.25 of its limit. Run G, path bench at slow and the four 1.08 V fs and sf crossings: boost 1.092 to 1.219, undershoot 145.4 mV, settling 7.35 us, dropout 69.5 mV at slow (65.4 mV without the wiring), margins 96.5 deg and 64.1 deg at 1 mA.
   * - R25
     - A capacitor from ND to VIN that lifts the dynamic sink's entry path to 32 dB cuts the dip's coupling to a sixth, and the undershoot at slow would reach 186 mV to 245 mV.
     - Serious (plan)
     - The form is dropped. The dynamic sink's entry is cancelled in part by a twin (XMDT) on the same filter from NDB whose capacitor ends on VSS, so it carries the ripple and not the dip; half of its current is taken back at IB, because the whole current's noise took the output noise over 150 uV. XMNRT resets the twin's gate with ND's.
     - Run H: undershoot 132 / 143 / 112 mV (step), start_step 153 mV and wake_step 152 mV worst at slow, against 133 / 144 / 112 mV in run G; noise 146.6 uV worst (sf_lo_hot). Entry bench at slow on the same netlists (``make entry``): the dynamic sink 17.5 dB at -14 deg and its twin, at half its current, 20.3 dB at -177 deg (design notes).
   * - R26
     - The LEF carried no antenna data for PD and VREF, which reach only gates.
     - Minor
     - ``layout/wenlo.py`` traces each gate-only pin through the netlists and writes its ANTENNAGATEAREA into the LEF. The datasheet says that every pin is reached on Metal3 from the upper edge. The kit's antenna deck runs on the whole IP in CI (``make antenna``), since the sign-off's DRC leaves antennas out.
     - ``make layout``: VREF 29.0 um2, PD 2.9 um2. ``signoff run signoff/top.toml`` LEF check passed. ``make antenna``: no violation.
   * - R27
     - The ND reset trips once the SUP current exceeds XMRU's, so a start-up current left flowing in run mode could hold ND on its bias line.
     - Minor
     - The wake bench prints both currents in run mode, from bench-side replicas of XMWD and XMRU.
     - Run G, wake bench: isup_run_na at most 0.16 nA (ff_wcs), reset_pullup_na at least 22.0 nA (slow), a margin of 225 or more at every corner (design notes).
   * - R28
     - A 200 ns PD pulse at 1 mA and 100 pF emptied the rail to 0.03 V to 0.15 V, because power-down turns MP off at once.
     - Serious
     - PD's entry is filtered in ``wenlo_pd``: the input inverter charges a 0.55 pF gate capacitor through about 0.76 Mohm of rhigh and discharges it at once, so only a pulse that outlasts the delay powers down and the wake is delayed by 20 ns at most. The filter is drawn in the buffer's layout (signoff/pd.toml).
     - Run G, pd_pulse bench: 150 ns and 200 ns pulses move VOUT by 0.94 mV at most (fast), limit 27 mV. A 0.5 us pulse takes VOUT to 0.018 V to 0.249 V at every corner, limit 0.45 V. Entry delay 239 ns to 427 ns. wakeup 11.59 us worst (slow), its 0.5 us case entering power-down.

The same review found the kit's rhigh noise, the leakage of XMOD, XMRD, XMRP, XMWK, XNPD and XNPM in run mode, the SUP copy during a 200 mV dip, XMNR's polarity and well, PD asserted at 1 mA, PD pulses under 0.5 us and the top's 2 um supply wires sound. It did not review PD toggled during the supply ramp or the wake rows at the crossings. The wake rows run at every crossing in CI.

Fifth review, integration, supply rejection and floorplan as built
-------------------------------------------------------------------

The fifth review covered the fixes built after the fourth review (the pass row's plates, the power-down buffer's input and entry filter), the supply-rejection changes to the core (the sense drain on a diode at VOUT, the dynamic sink's twin, Cm at 1.26 pF, five fast units) and the compact floorplan. R29 was found in a mismatch run of the load bench, R30 and R31 on the drawn core, and R32 and R33 on the abstract and the rails. The runs are named in each row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - R29
     - In sample 26 of the load bench at slow (schematic), gmin and source stepping failed, and ngspice's transient fallback returned VOUT 0.8347 V with FB still charging, which read as a DC point (accuracy 65.3 mV, boost 3.195).
     - Serious
     - The load bench starts its operating point from nodesets at the working levels (VOUT 0.9 V, FB 0.6 V), settles for 300 us at zero load from it, and sets the error to 1 V and the boost to 0 when the sweep's first point and the settled output differ by more than 1 mV, so such a sample fails its rows.
     - ``signoff sim signoff/wenlo.toml load --corner slow --schematic`` over 40 samples: without the nodesets, sample 26 reads 66.3 mV of disagreement and the accuracy row fails at 1000 mV; with them, every sample agrees within 0.006 mV and the accuracy reads 5.68 mV worst.
   * - R30
     - XCZ covered XMSG, the diode of the sense-drain pair, but not its partner XMSC, and the two devices shared no unit.
     - Moderate
     - XMSC is nineteen fingers of XMSG's 0.84/0.5 um unit, at the same ratio as before. XMSG has a group of its own just below XMSC's, since MC now has its own well, and XCZ's top edge is moved below it, so neither device lies under a plate.
     - ``make layout``, gate area under the plates read from ``build/gds/wenlo_core.gds`` with KLayout: XMSC 7.98 um2 and XMSG 0.42 um2 of gate, none under MIM or Metal5 (only XMSG's tie ring meets XCZ's Metal5 rim, 4.7 um2). ``signoff run signoff/core.toml``: DRC and LVS clean. The boost over 40 samples is in run K below.
   * - R31
     - The sense finger's drain XS was a diffusion end while MP's fingers sit inside continuous strips, and the twin XMDT was an isolated finger at its strip's end.
     - Moderate
     - The sense finger shares XS with an off dummy (gate at VIN), so it sits inside the pass row's strip. XMD and XMDT are mirrored about one VIN contact, each with an off dummy on its outer drain. The dummies are in the schematic, so LVS holds them.
     - ``signoff run signoff/core.toml``: DRC and LVS clean, and the planted ``sense_drain`` fault still fails LVS. The kit's models carry no stress terms, so no simulation sees the change.
   * - R32
     - With VOUT shorted at fast, the IP draws 13.7 mA, which takes the pass row's 1 um Metal2 rails to about 6.8 mA against 2 mA/um, and one contact column's Via1 to 0.48 mA against 0.4 mA.
     - Serious
     - Not built yet: a current limit from the sense path, with the supply path's figures printed at the limit's current. It is listed in ``signoff/pending``.
     - None yet.
   * - R33
     - The LEF left TopMetal2 open over the MIM plates, so a route there would couple into nodes such as XCL's (4.4 Mohm), and it gave the gate-only pins no partial metal areas.
     - Minor
     - ``layout/wenlo.py`` traces each gate-only pin's metal through every cut, poly included, with KLayout's netlist extraction on the written top, and writes ANTENNAPARTIALMETALAREA for each layer. It obstructs TopMetal2 over every MIM plate, widened by its 0.6 um Metal5 enclosure. ``tests/test_layout.py`` checks the trace against a drawn case by hand.
     - ``make layout``: VREF reaches 0.97 / 38.97 / 19.66 / 6.59 um2 of Metal1 to Metal4 and PD 0.37 / 3.01 / 42.67 / 7.73 um2, and the seven plates are obstructed on TopMetal2. ``signoff run signoff/top.toml``: the LEF check passed. ``tests/test_layout.py``: the traced areas match the hand figures.

Changes since the reviewed plan
-------------------------------

The second review covered the three changes that the first cut made to the plan: the saturating VG conductance to a replica node, the cascoded sense drain and the 2 pF filter on FB, which it found harmless to both margins. The third review covered the later ones: the split sense share, the amplifier's overvoltage pull-down and starved-MC clamp, the load mirror on VOUT and the leaker-and-stack bias start-up.

The plan's outer unity-gain budget of at least 25 kHz at slow is not met: the loop bench reads 24.43 kHz at slow and zero load with every block extracted (run H), with settling, start-up and both margins met there. It is listed in ``signoff/pending``.

The fixes of R23, R24, R26 and R28 (the pass row's plates, the power-down buffer's long input devices and its entry filter), the supply-rejection changes of the third build (the sense drain on a diode at VOUT, the dynamic sink's twin, Cm at 1.26 pF, five fast units) and the compact floorplan were covered by the fifth review, whose cases R29 to R33 are in the table above.

The compensation change built after the fifth review has had no review of its own: the whole fast share returned through MC, the slow share drawn from MC's own well through XRW, MC at 32/0.5 um, the 4:2 and 1:2 level shift, XCM at 1.8 pF and XCZ at 7.46 pF, and the core redrawn with XMSG in its own group. That review is listed in ``signoff/pending``. Run K is ``signoff run signoff/wenlo.toml`` on the revision with it, every block extracted, at all fifteen corners.
