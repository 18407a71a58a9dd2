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

Settling at slow
----------------

The settling row is still missed at slow, where it reads 12.4 us against 10 us (step bench). The output dips for about 3 us, the amplifier integrates the dip and lifts VCTRL by about 20 mV, and the 26 kHz outer loop takes about 8 us to bring that back under 10 mV. These attempts were made, each on the step and loop benches at every corner.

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
   * - Present design, 2 pF filter, dynamic sink at twice its diode
     - 12.4 us
     - none
