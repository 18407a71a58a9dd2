Design notes
============

Each note below is a failure met while building the first cut, with its cause and fix. Figures come from the schematic, on the bench and corner named.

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
   The floor follows INP less the pair's threshold, which is low at ff and 70 C. Pair sizes from 2.5/8 um to 0.5/40 um all gave 0.48 V to 0.52 V at fast. The floor row is judged at slow, where VCTRL is lowest, and VCTRL sits 115 mV above the floor at fast.

Start-up leak when settled
   A plain 16:1 start-up pair left 1/17 of its tail flowing at INN = INP, 35 nA to 60 nA into OUT. A return current of twice the narrow side brought it to 0.13 nA at fast.

Amplifier bench, gate leakage and false points
   Holding INN through 1 Gohm dropped it by up to 60 mV at fast through gate leakage. A 1 Mohm hold, a tanh limit on the servo and a continuous DC sweep for the floor replaced it.

Outer gain
   A five-transistor amplifier's gain is bounded by the NMOS gm/gds, about 55 at L = 30 um and VDS 0.2 V, so the outer gain is 31.5 dB to 32.9 dB against the 42 dB row. A cascode would break the floor. The systematic error that the row guards is held instead by placing the load diode at the control-gate level, so the systematic input offset is at most 0.32 mV.

Bias
----

Start-up node lifted by a supply edge
   A fast supply edge lifted the start-up node through the injector's gate, and the 10 us ramp took 54 us to start at slow. A 54 fF capacitor on that node holds it low.

Held-state bench with ``uic``
   With ``uic``, the kit's transistor models start with their charges at zero, and the PMOS gate line collapsed from VIN within 0.1 ns, so the bench passed with the start-up branch removed. The bench now sets the held state with ``.ic`` through the initial operating point.

Settling at slow
----------------

The settling tail came from the amplifier. The output dipped for about 3 us, the amplifier integrated the dip and lifted VCTRL by about 20 mV, and the 26 kHz outer loop took about 8 us to bring that back under 10 mV. The row is now met at 7.1 us at slow and at most 6.3 us at the crossings (ss_hi), because the fast sense share shortens the dip and the slow share keeps MC's current nearly flat. The first five attempts were made on the first cut, the others on the unit pass device, each on the step and loop benches at every corner.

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
   * - Present design, low-pass capacitor 0.1 pF
     - 7.1 us (6.3 us at ss_hi)
     - inner shift 21.3 mV at ss_hi, 64 um2 of cap_cmim
