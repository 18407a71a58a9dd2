Wenlo datasheet
===============

Wenlo is a capacitor-less low-dropout regulator, a hard IP block on IHP SG13G2 built from sg13_lv devices and the kit's resistors and MIM capacitors. It holds a 0.90 V always-on retention rail for a wake-up domain from a 1.08 V to 1.32 V supply, from 0 to 1 mA into up to 100 pF, with no capacitor outside the block, and draws about 5 uA at zero load.

It is a flipped-voltage-follower regulator with a single control transistor. The control transistor's current reaches the pass gate through a current-mirror level shift, so the pass gate can swing up to the supply, and an adaptive mirror senses the pass current and adds it to the pass gate's sink and to the control transistor's current, so the loop stays fast at load and small at zero load. A second share of the sensed current biases the control transistor's own well, which cancels the shift that its larger current would add to the output. A five-transistor error amplifier holds the output at the reference over the divider's 2/3.

How the figures were made
-------------------------

Every figure in the tables comes from one run of each configuration on this revision's circuits (run K; the CI's run repeats it): ``signoff run signoff/wenlo.toml --only spec`` with every block (``wenlo_pd``, ``wenlo_bias``, ``wenlo_ea``, ``wenlo_core`` and ``wenlo_div``) extracted from its drawn layout, one ``signoff run`` of each drawn block's configuration with that block extracted and the others as schematics, and ``signoff run signoff/top.toml`` with the whole IP extracted from its assembled layout, wires between the blocks included. The CI's ``signoff run`` repeats the same benches. The curves come from ``make plots`` (run L, ``signoff sim`` with no mismatch, every block extracted) on this revision. The characterisation off the specification's point comes from ``make curves`` (run C, ``signoff sim`` with no mismatch, every block extracted). The Source column says which netlists each figure comes from. A figure from the model says so.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Use
     - Position
   * - VIN
     - supply
     - 1.08 V to 1.32 V
     - supply of every block, and the pass device's source
     - x = 39.540 um to 55.510 um
   * - VOUT
     - output
     - 0.90 V, 0 to 1 mA, up to 100 pF
     - the regulated rail
     - x = 56.510 um to 72.480 um
   * - VREF
     - input
     - 0.60 V, through 10 kohm or less
     - reference, a MOS gate with 29.0 um2 of gate area, so it draws no DC current
     - x = 121.125 um to 121.425 um
   * - VSS
     - ground
     - 0 V
     - ground and substrate
     - x = 123.325 um to 124.325 um
   * - PD
     - input
     - 0 V (run), or VIN - 0.1 V to VIN (power-down), from VIN-domain logic
     - power-down, a MOS gate with 2.9 um2 of gate area and a switching point at 0.43 to 0.51 of VIN at every corner
     - x = 122.225 um to 122.525 um

Every pin is a Metal3 bar that ends on the cell's upper edge, so you reach every pin on Metal3 from above the cell. The LEF abstract (``build/lef/wenlo.lef``, written by ``make layout``) gives each pin 1 um deep, obstructs every other layer over the cell, and carries the gate area that VREF and PD reach (ANTENNAGATEAREA) for your router's antenna check. Positions are from the cell's lower-left corner, which is the GDS cell's origin. The cell is 194.075 um wide and 173.725 um high, so the pins lie at y = 172.725 um to 173.725 um. VSS also ties the substrate inside every block.

VIN and VOUT are 16 um wide because each is the top of a Metal3 plate that runs straight down to the pass device's rail. Connect them with wires that carry 1 mA within your own current-density rules and add no more drop than you can spare.

For xschem schematics, ``ip/wenlo.sym`` carries the five pins with the LEF's directions (VIN and VSS inout, VOUT out, VREF and PD in). An instance netlists as one line with its nets in the subcircuit's port order, VIN VOUT VREF VSS PD, and your deck includes ``ip/*.spice`` for the subcircuits. The README shows how to add the symbol to xschem's library path.

Integration
-----------

The load current runs from the VIN pin through its plate, 66 Via2s and a 1 um Metal2 rail to the pass fingers, and back out through the VOUT rail and plate. From each pin to the farthest pass finger the drawn path is 1.91 ohm (VIN) and 1.95 ohm (VOUT) with the process specification's high-resistance sheet, contact and via figures, printed by ``layout/wenlo_core.py``. No track, via or contact of the path carries more than 0.25 of its current limit at 1 mA. The path bench lumps these resistances between the pins and the IP. At slow and 1 mA the output at the VOUT pin then sits 2 mV below the regulated node, and the dropout is 69.7 mV, 50.6 mV to 64.6 mV at the 1.08 V fs and sf crossings (path bench, run K, every block extracted). The dropout is the supply less the output at the pins where the output has fallen 1% on a slow ramp down from 1.32 V at 1 mA.

PD must come from logic powered from VIN. Its high level must be VIN - 0.1 V or above, where the buffer draws at most 3.41 nA at any corner (pd bench, runs J and K). The buffer stays within 10 nA down to VIN - 0.22 V at fast, its worst corner. A PD held at 0.9 V makes the buffer draw up to 174 nA at fast, and a PD derived from VOUT is not allowed, because power-down pulls VOUT to VSS and would remove its own supply.

PD's entry is filtered, so a glitch on PD does not lose the retained rail. A PD pulse must last 230 ns to 412 ns, depending on the corner, before the block powers down (pd_pulse bench, run J, at half height through 1 kohm). Pulses of 150 ns and 200 ns move VOUT by at most 2.78 mV at 1 mA and 100 pF (run K), and a 0.5 us pulse powers the block down at every corner. The release is not filtered, and PD's falling edge reaches the blocks within 20 ns.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply VIN
     - 1.08 V to 1.32 V
   * - Temperature
     - 0 C to 70 C
   * - Load current
     - 0 to 1 mA
   * - Load capacitance
     - 0 to 100 pF (judged at 100 pF, the load step also characterised at 10 pF and 30 pF)
   * - Reference VREF
     - 0.60 V
   * - Supply ramp at start-up
     - 10 us to 10 ms (both characterised)

The corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, 0 C, resistors and capacitors wcs) and fast (ff, 1.32 V, 70 C, bcs), and twelve crossings of the same ranges: ss at 1.32 V and 0 C (ss_hi), ff at 1.08 V and 70 C (ff_lo), fs and sf at each supply end and each temperature end (fs_lo_hot to sf_hi_cold), ss with bcs passives (ss_bcs) and ff with wcs passives (ff_wcs). Mismatch rows take 40 fixed-seed samples at typical, slow and fast.

Using it
--------

- Drop the block next to its load. VOUT needs no capacitor of its own, and up to 100 pF of load capacitance is covered.
- Feed VREF from a 0.60 V reference. The block does not trim the reference; the untrimmed output error in the tables excludes the reference's own error.
- The output rises within 20 us after a supply ramp of 10 us, at 0 and 1 mA. It overshoots to at most 0.903 V during that start-up before it settles (run L, start bench, no load, slow).
- A load step from 0 to 1 mA in 1 us dips the output by at most 152 mV at any corner (run K, step bench, ff_wcs), and it recovers with an overshoot to at most 0.932 V (run L, step bench, ss_hi).
- After an overload of 5 mA, the output returns within 3% in 5.42 us at typical, 3.91 us at slow and 2.89 us at fast, and takes up to 6.91 us at the crossings (ss_hi) (recover bench, run K), which is beyond the project's 5 us row at four corners. Keep overloads out of the retention window.
- Supply rejection at 100 kHz with 1 mA is 21.9 dB to 30.8 dB at every corner and crossing (psrr bench, run K), which meets the specification's 20 dB stretch row. It is 37.2 dB to 54.0 dB at 10 kHz and 12.7 dB to 17.3 dB at 1 MHz (see Curves and the table below). Keep supply ripple near 1 MHz and above off VIN.
- Drive PD high from VIN-domain logic to power the block down (see Integration). The supply current then falls to 21.2 nA at typical (wake bench, run K), the pass gate is held at VIN and VOUT is pulled to VSS. After PD falls, VOUT is within 3% of 0.90 V in at most 7.30 us at typical, 12.13 us at slow and 5.20 us at fast, 10.26 us worst at the crossings, at 0 and 1 mA after pulses of 0.5 us, 5 us and 1 ms (wake bench, run K, every block extracted). A load step of 1 mA 20 us after the wake dips VOUT by at most 153.5 mV and settles within 5.31 us (wake_step bench, run K). Held high through a supply ramp, PD keeps VOUT under 0.063 V. The block has no logic.

Specification rows
------------------

One table holds every row of ``signoff/wenlo.toml``, the specification's and the project's own, and one table each holds the row of a drawn block's configuration and of ``signoff/top.toml``. Typical, slow and fast give the worst over the row's loads and samples at that corner; the crossing column gives the worst of the twelve crossings, with its name. The margin is the distance from the worst figure over every corner to the nearer bound, in the row's unit, negative where the row is missed. Figures are in the unit of the row's limit. The tables below the main ones give every crossing. They are generated by ``doc/tools/datasheet.py`` (``make datasheet``) from run K's ``values.csv``.

Whole regulator, ``signoff/wenlo.toml``
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. wenlo table, written by doc/tools/datasheet.py

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Slow
     - Fast
     - Worst crossing
     - Worst margin
     - Status
     - Source
   * - function_typ
     - at most 30 mV
     - 1.165
     - not judged
     - not judged
     - not judged
     - 28.84 mV
     - met
     - every block extracted
   * - function
     - at most 30 mV
     - 1.165
     - 0.8456
     - 2.151
     - 2.143 (ff_lo)
     - 27.85 mV
     - met
     - every block extracted
   * - accuracy
     - at most 30 mV
     - 6.05
     - 5.63
     - 7.767
     - not judged
     - 22.23 mV
     - met
     - every block extracted
   * - iq
     - at most 6 uA
     - 5.309
     - not judged
     - not judged
     - not judged
     - 0.6911 uA
     - met
     - every block extracted
   * - pm_inner
     - at least 45 deg
     - 52
     - 57.2
     - 50.66
     - 47.92 (fs_hi_cold)
     - 2.925 deg
     - met
     - every block extracted
   * - pm_outer
     - at least 45 deg
     - 63.73
     - 63.5
     - 65.04
     - 62.92 (fs_hi_cold)
     - 17.92 deg
     - met
     - every block extracted
   * - undershoot
     - at most 200 mV
     - 135.1
     - 146.8
     - 113.3
     - 151.8 (ff_wcs)
     - 48.16 mV
     - met
     - every block extracted
   * - settling
     - at most 10 us
     - 4.119
     - 3.212
     - 4.268
     - 5.221 (fs_lo_hot)
     - 4.779 us
     - met
     - every block extracted
   * - startup
     - at most 20 us
     - 5.315
     - 10.55
     - 0
     - 8.412 (ss_hi)
     - 9.446 us
     - met
     - every block extracted
   * - bias_startup
     - at most 20 us
     - 1.241
     - 4.589
     - 0
     - 3.919 (ss_hi)
     - 15.41 us
     - met
     - extracted bias block alone
   * - wakeup
     - at most 20 us
     - 7.302
     - 12.13
     - 5.2
     - 10.26 (ss_hi)
     - 7.871 us
     - met
     - every block extracted
   * - model_dc
     - at most 5 mV
     - 0.1696
     - 0.2658
     - 0.0855
     - 0.251 (ss_hi)
     - 4.734 mV
     - met
     - model against the extracted blocks
   * - psrr
     - at least 20 dB
     - 25.21
     - 26.66
     - 23
     - 21.86 (fs_lo_hot)
     - 1.861 dB
     - stretch, met
     - every block extracted
   * - noise (zero load)
     - at most 150 uV
     - 134.1
     - 129
     - 142.4
     - 145.3 (sf_lo_hot)
     - 4.668 uV
     - stretch, met at zero load, missed at 1 mA at slow, ss_hi and ff_wcs
     - every block extracted
   * - inner_shift
     - at most 25 mV
     - 15.19
     - 14.19
     - 16.16
     - 16.95 (ss_bcs)
     - 8.047 mV
     - met
     - every block extracted
   * - adaptive_loop
     - at most 0.5
     - 0.01212
     - 0.03369
     - 0.009984
     - 0.0466 (fs_lo_hot)
     - 0.4534
     - met
     - every block extracted
   * - mc_boost
     - 2.5 to 15
     - 5.848
     - 8.844
     - 3.556
     - 3.811 (ff_lo)
     - 1.056
     - met
     - every block extracted
   * - mc_boost_mismatch
     - 2.5 to 15
     - not judged
     - 10.67
     - not judged
     - 3.522 (ff_lo)
     - 1.022
     - met
     - every block extracted
   * - inner_shift_mismatch
     - at most 25 mV
     - not judged
     - 18.04
     - not judged
     - 20.05 (ff_lo)
     - 4.951 mV
     - met
     - every block extracted
   * - pm_inner_zero_load_mismatch
     - at least 45 deg
     - 52.99
     - 53.23
     - 56.98
     - not judged
     - 7.99 deg
     - met
     - every block extracted
   * - outer_gain
     - at least 42 dB
     - 32.26
     - 32.77
     - 30.98
     - 31.03 (ff_lo)
     - -11.02 dB
     - missed, out of reach
     - extracted amplifier block alone
   * - ea_floor
     - at most 0.4 V
     - not judged
     - 0.3831
     - not judged
     - not judged
     - 0.01695 V
     - met
     - extracted amplifier block alone
   * - vctrl_startup_slew
     - at least 0.04 V/us
     - 0.136
     - 0.08081
     - 0.1914
     - 0.0934 (ss_hi)
     - 0.04081 V/us
     - met
     - extracted amplifier block alone
   * - vctrl_startup_release
     - at most 0.95
     - 0.7553
     - 0.7524
     - 0.7438
     - 0.7844 (fs_lo_cold)
     - 0.1656
     - met
     - extracted amplifier block alone
   * - vctrl_startup_off
     - at most 20 nA
     - 0.003701
     - 0.0001181
     - 0.157
     - 0.1571 (ff_lo)
     - 19.84 nA
     - met
     - extracted amplifier block alone
   * - vctrl_pulldown_threshold
     - 1.02 to 1.08
     - 1.053
     - 1.05
     - 1.06
     - 1.06 (ff_lo)
     - 0.01962
     - met
     - extracted amplifier block alone
   * - vctrl_pulldown_off
     - at most 20 nA
     - 0.0365
     - 0.002397
     - 0.6275
     - 0.637 (ff_wcs)
     - 19.36 nA
     - met
     - extracted amplifier block alone
   * - overload_recovery
     - at most 5 us
     - 5.416
     - 3.913
     - 2.886
     - 6.914 (ss_hi)
     - -1.914 us
     - missed, out of reach
     - every block extracted
   * - bias_startup_held
     - at most 20 us
     - 4.859
     - 7.35
     - 2.289
     - 7.197 (ss_hi)
     - 12.65 us
     - met
     - extracted bias block alone
   * - bias_startup_off
     - at most 20 nA
     - 0.2411
     - 0.01989
     - 3.155
     - 3.465 (ff_wcs)
     - 16.54 nA
     - met
     - extracted bias block alone
   * - bias_startup_slow_ramp
     - at most 20 us
     - 0
     - 0
     - 0
     - 0 (ss_hi)
     - 20 us
     - met
     - extracted bias block alone
   * - startup_slow_ramp
     - at most 20 us
     - 0
     - 0
     - 0
     - 0 (ss_hi)
     - 20 us
     - met
     - every block extracted
   * - path_boost
     - 2.5 to 15
     - not judged
     - 8.851
     - not judged
     - 4.941 (sf_lo_hot)
     - 2.441
     - met
     - every block extracted
   * - path_pm_inner
     - at least 45 deg
     - not judged
     - 62.42
     - not judged
     - 59.7 (sf_lo_cold)
     - 14.7 deg
     - met
     - every block extracted
   * - path_pm_outer
     - at least 45 deg
     - not judged
     - 72.16
     - not judged
     - 70.99 (fs_lo_cold)
     - 25.99 deg
     - met
     - every block extracted
   * - path_undershoot
     - at most 200 mV
     - not judged
     - 147.2
     - not judged
     - 147.7 (sf_lo_hot)
     - 52.31 mV
     - met
     - every block extracted
   * - path_settling
     - at most 10 us
     - not judged
     - 3.218
     - not judged
     - 5.244 (fs_lo_hot)
     - 4.756 us
     - met
     - every block extracted
   * - path_dropout
     - at most 120 mV
     - not judged
     - 69.67
     - not judged
     - 64.65 (fs_lo_hot)
     - 50.33 mV
     - met
     - every block extracted
   * - pd_threshold
     - 0.35 to 0.65
     - 0.4671
     - 0.4616
     - 0.4852
     - 0.4264 (fs_lo_cold)
     - 0.07639
     - met
     - every block extracted
   * - pd_current
     - at most 100 nA
     - 21.19
     - not judged
     - not judged
     - not judged
     - 78.81 nA
     - met
     - every block extracted
   * - pd_ramp_vout
     - at most 0.1 V
     - 0.03105
     - 0.01402
     - 0.06238
     - 0.06227 (ff_lo)
     - 0.03762 V
     - met
     - every block extracted
   * - start_step_undershoot
     - at most 200 mV
     - 136.2
     - 155.6
     - 113.4
     - 154 (ff_wcs)
     - 44.42 mV
     - met
     - every block extracted
   * - start_step_settling
     - at most 10 us
     - 4.139
     - 3.69
     - 4.267
     - 5.244 (fs_lo_hot)
     - 4.756 us
     - met
     - every block extracted
   * - wake_step_undershoot
     - at most 200 mV
     - 136
     - 153.4
     - 113.1
     - 153.5 (ff_wcs)
     - 46.53 mV
     - met
     - every block extracted
   * - wake_step_settling
     - at most 10 us
     - 4.102
     - 3.749
     - 4.268
     - 5.314 (sf_lo_hot)
     - 4.686 us
     - met
     - every block extracted
   * - pd_high_current
     - at most 10 nA
     - 0.3109
     - 0.03876
     - 3.41
     - 3.406 (ff_wcs)
     - 6.59 nA
     - met
     - every block extracted
   * - pd_glitch_vout
     - at most 27 mV
     - 0.8883
     - 0.8399
     - 2.784
     - 2.177 (ff_lo)
     - 24.22 mV
     - met
     - every block extracted
   * - pd_pulse_entry
     - at most 0.45 V
     - 0.03942
     - 0.2157
     - 0.01673
     - 0.1549 (ss_hi)
     - 0.2343 V
     - met
     - every block extracted

.. list-table::
   :header-rows: 1

   * - Row
     - ss_hi
     - ff_lo
     - fs_lo_hot
     - fs_lo_cold
     - fs_hi_hot
     - fs_hi_cold
     - sf_lo_hot
     - sf_lo_cold
     - sf_hi_hot
     - sf_hi_cold
     - ss_bcs
     - ff_wcs
   * - function
     - 0.8559
     - 2.143
     - 1.915
     - 0.99
     - 1.924
     - 1.001
     - 1.522
     - 0.8774
     - 1.536
     - 0.8889
     - 0.9602
     - 2.101
   * - pm_inner
     - 49.99
     - 57.72
     - 57.38
     - 55.52
     - 51.9
     - 47.92
     - 57.45
     - 55.04
     - 52.01
     - 48.06
     - 54.34
     - 52.67
   * - pm_outer
     - 63.42
     - 65.26
     - 65.08
     - 62.99
     - 64.95
     - 62.92
     - 65.13
     - 63.28
     - 64.97
     - 63.19
     - 64.63
     - 63.94
   * - undershoot
     - 136.7
     - 121.9
     - 141.5
     - 133.3
     - 131.6
     - 123.1
     - 147.2
     - 138.4
     - 137.3
     - 128.6
     - 115.9
     - 151.8
   * - settling
     - 3.115
     - 4.619
     - 5.221
     - 3.556
     - 4.762
     - 3.278
     - 5.188
     - 3.63
     - 4.738
     - 3.345
     - 4.635
     - 3.204
   * - startup
     - 8.412
     - 2.679
     - 5.558
     - 5.805
     - 4.987
     - 4.458
     - 6.009
     - 6.567
     - 5.333
     - 5.243
     - 5.46
     - 5.502
   * - bias_startup
     - 3.919
     - 0
     - 0
     - 2.729
     - 0
     - 2.026
     - 0
     - 2.091
     - 0
     - 1.362
     - 2.162
     - 0
   * - wakeup
     - 10.26
     - 5.861
     - 8.445
     - 7.598
     - 7.821
     - 6.202
     - 9.07
     - 9.091
     - 8.134
     - 7.144
     - 7.211
     - 8.852
   * - model_dc
     - 0.251
     - 0.0983
     - 0.1718
     - 0.1937
     - 0.1538
     - 0.18
     - 0.1747
     - 0.1871
     - 0.1595
     - 0.1756
     - 0.1234
     - 0.2369
   * - psrr
     - 30.82
     - 22.16
     - 21.86
     - 25.02
     - 23.41
     - 27.2
     - 22.29
     - 25.45
     - 23.56
     - 27.27
     - 23.46
     - 25.13
   * - noise (zero load)
     - 126.8
     - 143
     - 144.7
     - 128.2
     - 143.6
     - 126.4
     - 145.3
     - 128.7
     - 144.3
     - 127
     - 127.5
     - 141.6
   * - inner_shift
     - 13.62
     - 16.86
     - 16.92
     - 14.19
     - 16.45
     - 13.68
     - 16.42
     - 14.41
     - 15.83
     - 13.84
     - 16.95
     - 12.84
   * - adaptive_loop
     - 0.009573
     - 0.04326
     - 0.0466
     - 0.03456
     - 0.009327
     - 0.009552
     - 0.04462
     - 0.03335
     - 0.01044
     - 0.01045
     - 0.03358
     - 0.009389
   * - mc_boost
     - 8.23
     - 3.811
     - 5.074
     - 7.101
     - 4.726
     - 6.627
     - 4.935
     - 6.965
     - 4.597
     - 6.502
     - 5.577
     - 5.428
   * - mc_boost_mismatch
     - -
     - 3.522
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
   * - inner_shift_mismatch
     - -
     - 20.05
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
   * - outer_gain
     - 32.73
     - 31.03
     - 31.15
     - 32.17
     - 31.09
     - 32.12
     - 32.02
     - 32.95
     - 31.98
     - 32.9
     - 32.35
     - 31.45
   * - vctrl_startup_slew
     - 0.0934
     - 0.1828
     - 0.1457
     - 0.1174
     - 0.1539
     - 0.1289
     - 0.147
     - 0.1165
     - 0.1548
     - 0.1281
     - 0.1486
     - 0.125
   * - vctrl_startup_release
     - 0.7518
     - 0.7458
     - 0.7391
     - 0.7844
     - 0.7373
     - 0.7833
     - 0.7161
     - 0.7623
     - 0.7147
     - 0.7616
     - 0.7499
     - 0.7512
   * - vctrl_startup_off
     - 0.0001182
     - 0.1571
     - 0.01854
     - 0.0002829
     - 0.01852
     - 0.0002826
     - 0.07477
     - 0.001645
     - 0.07478
     - 0.001645
     - 0.0001184
     - 0.156
   * - vctrl_pulldown_threshold
     - 1.049
     - 1.06
     - 1.06
     - 1.049
     - 1.06
     - 1.049
     - 1.06
     - 1.049
     - 1.06
     - 1.049
     - 1.049
     - 1.06
   * - vctrl_pulldown_off
     - 0.002396
     - 0.6286
     - 0.3522
     - 0.01979
     - 0.3518
     - 0.01978
     - 0.1189
     - 0.004955
     - 0.1188
     - 0.004952
     - 0.002382
     - 0.637
   * - overload_recovery
     - 6.914
     - 3.89
     - 1.406
     - 1.631
     - 3.45
     - 5.563
     - 3.572
     - 4.507
     - 3.773
     - 5.621
     - 1.53
     - 4.564
   * - bias_startup_held
     - 7.197
     - 2.178
     - 4.31
     - 5.746
     - 2.88
     - 5.588
     - 2.806
     - 5.33
     - 2.903
     - 5.141
     - 4.926
     - 3.505
   * - bias_startup_off
     - 0.02217
     - 3.243
     - 2.153
     - 0.1364
     - 2.075
     - 0.1514
     - 0.746
     - 0.03653
     - 0.7183
     - 0.04108
     - 0.0189
     - 3.465
   * - bias_startup_slow_ramp
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - startup_slow_ramp
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - path_boost
     - -
     - -
     - 5.08
     - 7.107
     - -
     - -
     - 4.941
     - 6.972
     - -
     - -
     - -
     - -
   * - path_pm_inner
     - -
     - -
     - 67.25
     - 60.55
     - -
     - -
     - 66.09
     - 59.7
     - -
     - -
     - -
     - -
   * - path_pm_outer
     - -
     - -
     - 72.07
     - 70.99
     - -
     - -
     - 72.26
     - 71.28
     - -
     - -
     - -
     - -
   * - path_undershoot
     - -
     - -
     - 141.9
     - 133.7
     - -
     - -
     - 147.7
     - 138.8
     - -
     - -
     - -
     - -
   * - path_settling
     - -
     - -
     - 5.244
     - 3.574
     - -
     - -
     - 5.211
     - 3.648
     - -
     - -
     - -
     - -
   * - path_dropout
     - -
     - -
     - 64.65
     - 62.05
     - -
     - -
     - 52.76
     - 50.61
     - -
     - -
     - -
     - -
   * - pd_threshold
     - 0.4777
     - 0.4625
     - 0.4319
     - 0.4264
     - 0.4557
     - 0.4473
     - 0.494
     - 0.4875
     - 0.5072
     - 0.4989
     - 0.4616
     - 0.4883
   * - pd_ramp_vout
     - 0.01452
     - 0.06227
     - 0.03125
     - 0.01568
     - 0.03215
     - 0.01626
     - 0.05706
     - 0.03609
     - 0.05708
     - 0.03626
     - 0.01488
     - 0.06053
   * - start_step_undershoot
     - 142.8
     - 121.9
     - 142.5
     - 134.6
     - 132.3
     - 123.9
     - 148.4
     - 140.2
     - 138.2
     - 129.8
     - 116.2
     - 154
   * - start_step_settling
     - 3.398
     - 4.618
     - 5.244
     - 3.585
     - 4.77
     - 3.283
     - 5.219
     - 3.707
     - 4.747
     - 3.376
     - 4.619
     - 3.347
   * - wake_step_undershoot
     - 142.4
     - 122.6
     - 142.8
     - 134.2
     - 132.2
     - 122.4
     - 149.1
     - 140.8
     - 138.5
     - 129.4
     - 116.2
     - 153.5
   * - wake_step_settling
     - 3.357
     - 4.618
     - 5.27
     - 3.487
     - 4.754
     - 3.113
     - 5.314
     - 3.768
     - 4.799
     - 3.32
     - 4.617
     - 3.214
   * - pd_high_current
     - 0.1094
     - 1.965
     - 0.7256
     - 0.2167
     - 1.417
     - 0.6089
     - 0.3939
     - 0.1299
     - 0.6975
     - 0.3217
     - 0.03876
     - 3.406
   * - pd_glitch_vout
     - 0.8286
     - 2.177
     - 1.516
     - 0.8185
     - 1.525
     - 0.8213
     - 1.132
     - 0.6998
     - 1.147
     - 0.7045
     - 0.5838
     - 1.915
   * - pd_pulse_entry
     - 0.1549
     - 0.02101
     - 0.03422
     - 0.07741
     - 0.02253
     - 0.02314
     - 0.06257
     - 0.09703
     - 0.04429
     - 0.06009
     - 0.1073
     - 0.08046

.. end of wenlo table

Drawn blocks and the assembled top
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each drawn block has a configuration of its own, which judges its DRC (the kit's KLayout deck), its LVS (netgen) and one row with that block extracted and the others as schematics. ``signoff/top.toml`` judges the assembled top's DRC, LVS and LEF abstract and the DC function with the whole IP extracted in one piece, the wires between the blocks included. The divider's and the core's configurations also plant a layout fault each, which LVS must catch.

Drawn core, ``signoff/core.toml``:

.. core table, written by doc/tools/datasheet.py

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Slow
     - Fast
     - Worst crossing
     - Worst margin
     - Status
     - Source
   * - function
     - at most 30 mV
     - 1.164
     - 0.8453
     - 2.149
     - no crossing in this configuration
     - 27.85 mV
     - met
     - wenlo_core extracted, other blocks schematic


.. end of core table

Drawn bias block, ``signoff/bias.toml``:

.. bias table, written by doc/tools/datasheet.py

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Slow
     - Fast
     - Worst crossing
     - Worst margin
     - Status
     - Source
   * - bias_startup
     - at most 20 us
     - 1.228
     - 4.581
     - 0
     - no crossing in this configuration
     - 15.42 us
     - met
     - wenlo_bias extracted, other blocks schematic


.. end of bias table

Drawn amplifier, ``signoff/ea.toml``:

.. ea table, written by doc/tools/datasheet.py

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Slow
     - Fast
     - Worst crossing
     - Worst margin
     - Status
     - Source
   * - function
     - at most 30 mV
     - 1.164
     - 0.8452
     - 2.153
     - no crossing in this configuration
     - 27.85 mV
     - met
     - wenlo_ea extracted, other blocks schematic


.. end of ea table

Drawn divider, ``signoff/div.toml``:

.. div table, written by doc/tools/datasheet.py

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Slow
     - Fast
     - Worst crossing
     - Worst margin
     - Status
     - Source
   * - function
     - at most 30 mV
     - 1.164
     - 0.8449
     - 2.151
     - no crossing in this configuration
     - 27.85 mV
     - met
     - wenlo_div extracted, other blocks schematic


.. end of div table

Drawn power-down buffer, ``signoff/pd.toml``:

.. pd table, written by doc/tools/datasheet.py

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Slow
     - Fast
     - Worst crossing
     - Worst margin
     - Status
     - Source
   * - wakeup
     - at most 20 us
     - 8.193
     - 12.3
     - 5.946
     - no crossing in this configuration
     - 7.703 us
     - met
     - wenlo_pd extracted, other blocks schematic


.. end of pd table

Whole IP assembled and extracted, ``signoff/top.toml``:

.. top table, written by doc/tools/datasheet.py

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Slow
     - Fast
     - Worst crossing
     - Worst margin
     - Status
     - Source
   * - function
     - at most 30 mV
     - 1.165
     - 0.8456
     - 2.151
     - no crossing in this configuration
     - 27.85 mV
     - met
     - whole IP extracted from the assembled top


.. end of top table

Model
~~~~~

The model row (model_dc) compares the Python error-budget model, whose parameters come from block benches at the same corner, with the transistors' DC output from 0 to 1 mA. The model splits the untrimmed error into four worst-case terms. At typical these read 6.30 mV of amplifier offset (systematic -0.05 mV and 1.42 mV sigma at the input), 3.86 mV of divider mismatch, 0.26 mV of load regulation and 0.005 mV of supply, 10.42 mV in all against the specification's 30 mV (model bench, typical, every block extracted, ``signoff sim`` on run F's sources). The model's 3-sigma accuracy over 1,000 draws is 6.47 mV at typical, 6.26 mV at slow and 7.74 mV at fast, against 7.04 mV, 6.81 mV and 7.88 mV from the 40 transistor samples (``make mismatch`` on the revision before the blocks were drawn, design notes). Run F's 40 samples with every block extracted give 5.93 mV, 5.58 mV and 6.49 mV.

Curves
------

Output against load at every corner (run L, load bench):

.. image:: plots/vout_load.png

Load step from 0 to 1 mA in 1 us at every corner (run L, step bench):

.. image:: plots/load_step.png

Inner and outer loop gains at zero load and at 1 mA, typical, slow and fast (run L, loop bench, Tian probes at the pass gate and the control gate):

.. image:: plots/loop_gain.png

Start-up after a 10 us supply ramp, every corner (run L, start bench):

.. image:: plots/startup.png

Supply rejection against frequency with 1 mA and 100 pF, typical, slow and fast (run L, psrr bench; the triangle marks the specification's 20 dB stretch row at 100 kHz, which is met):

.. image:: plots/psrr.png

The psrr bench prints the rejection at four frequencies. At 100 kHz and 1 MHz, with 1 mA and 100 pF, every corner reads (run K's netlists, ``signoff sim signoff/wenlo.toml psrr`` at every corner, every block extracted):

.. list-table::
   :header-rows: 1

   * - Corner
     - 100 kHz
     - 1 MHz
   * - typ
     - 25.2 dB
     - 16.0 dB
   * - slow
     - 26.7 dB
     - 14.9 dB
   * - fast
     - 23.0 dB
     - 14.3 dB
   * - ss_hi
     - 30.8 dB
     - 17.3 dB
   * - ff_lo
     - 22.2 dB
     - 12.7 dB
   * - fs_lo_hot
     - 21.9 dB
     - 13.0 dB
   * - fs_lo_cold
     - 25.0 dB
     - 15.2 dB
   * - fs_hi_hot
     - 23.4 dB
     - 15.1 dB
   * - fs_hi_cold
     - 27.2 dB
     - 17.3 dB
   * - sf_lo_hot
     - 22.3 dB
     - 13.3 dB
   * - sf_lo_cold
     - 25.4 dB
     - 15.4 dB
   * - sf_hi_hot
     - 23.6 dB
     - 15.2 dB
   * - sf_hi_cold
     - 27.3 dB
     - 17.3 dB
   * - ss_bcs
     - 23.5 dB
     - 13.8 dB
   * - ff_wcs
     - 25.1 dB
     - 16.0 dB

Layout of the assembled top (``make layout-png``). The core is at the upper left with the divider and the power-down buffer below it, the channel of trunks in the middle, and the amplifier over the bias block on the right, mirrored so that their trunks face the channel:

.. image:: layout.png

Layout of the drawn core:

.. image:: layout_core.png

Characterisation off the specification's point
-----------------------------------------------

The specification judges the load step at one point, 0 to 1 mA in 1 us into 100 pF. These figures show how the step response moves when your load is faster or lighter, and give the DC figures that a regulator's datasheet usually carries. Only the 1 us, 100 pF point is the specification's step row. Every other point is characterisation only and is judged by no row. Loads of 10 pF and 30 pF lie inside the operating range of 0 to 100 pF, while edges faster than 1 us lie outside what the specification covers.

The step bench (``bench/step.sp``) takes its edge and load capacitance from the parameters ``edge`` and ``cload``, which default to the specification's point, and the runs set them with ``--at``. Undershoot is measured from the level before the step, and the settling time runs from the start of the step until VOUT stays within 10 mV of its final value, so a 3 us edge adds its own length to it. The regulation bench (``bench/regulation.sp``) makes DC sweeps at the corner's process and temperature. The line regulation is the change in VOUT over the change in VIN from 1.08 V to 1.32 V, and the load regulation is the change in VOUT from 0 to 1 mA at the corner's supply, so a positive figure means that VOUT rises. The dropout uses the path bench's definition (see Integration), the supply less the output where the output has fallen 1% below its level at 1.32 V with 1 mA. Here it is read from a descending DC sweep at the IP's ports, without the supply path's resistance, which adds about 4 mV at the pins (design notes). Typical, slow and fast are the corners given under Operating conditions.

.. curves table, written by doc/tools/curves.py

These figures come from run C (``make curves``), ``signoff sim`` on ``signoff/wenlo.toml`` at typical, slow and fast with no mismatch, every block extracted.

.. list-table::
   :header-rows: 1

   * - Load edge
     - Load capacitance
     - Undershoot, typ / slow / fast
     - Settling, typ / slow / fast
     - Point
   * - 0.1 us
     - 100 pF
     - 281 / 284 / 265 mV
     - 3.32 / 2.74 / 3.60 us
     - characterisation only
   * - 0.3 us
     - 100 pF
     - 202 / 210 / 181 mV
     - 3.67 / 2.89 / 3.95 us
     - characterisation only
   * - 1 us
     - 100 pF
     - 135 / 147 / 113 mV
     - 4.12 / 3.21 / 4.27 us
     - the specification's step row
   * - 3 us
     - 100 pF
     - 90 / 103 / 71 mV
     - 4.77 / 4.12 / 4.87 us
     - characterisation only
   * - 1 us
     - 10 pF
     - 140 / 146 / 120 mV
     - 4.12 / 3.19 / 4.26 us
     - characterisation only
   * - 1 us
     - 30 pF
     - 141 / 149 / 119 mV
     - 4.12 / 3.20 / 4.26 us
     - characterisation only

.. list-table::
   :header-rows: 1

   * - Figure
     - Condition
     - Typical
     - Slow
     - Fast
   * - Dropout
     - 1 mA
     - 53.2 mV
     - 66.3 mV
     - 41.9 mV
   * - Line regulation
     - 1.08 V to 1.32 V, 1 mA
     - 0.001 mV/V
     - 0.061 mV/V
     - -0.065 mV/V
   * - Line regulation
     - 1.08 V to 1.32 V, no load
     - -0.048 mV/V
     - -0.031 mV/V
     - -0.004 mV/V
   * - Load regulation
     - 0 to 1 mA, the corner's supply
     - 0.252 mV/mA
     - -0.005 mV/mA
     - 0.472 mV/mA

.. end of curves table

Undershoot and settling against the load edge at 100 pF, typical, slow and fast (run C, step bench; the squares mark the specification's point and the dotted lines the rows' limits):

.. image:: plots/step_edge.png

Undershoot and settling against the load capacitance with a 1 us edge, typical, slow and fast (run C, step bench):

.. image:: plots/step_cap.png

Area
----

Reported only; no row bounds it. Each figure is the bounding box of a drawn cell as its configuration's last run reports it. The top is within the plan's 35,000 um2. It is 5,249 um2 larger than the sum of its blocks, which is the channel of trunks between the two columns and the 2 um gaps around the blocks. The MIM capacitors lie over the devices that they serve, so they add no area of their own.

.. area table, written by doc/tools/datasheet.py

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Source
   * - wenlo_core
     - 12,992 um2
     - drawn layout, bounding box, signoff/core.toml
   * - wenlo_bias
     - 4,348 um2
     - drawn layout, bounding box, signoff/bias.toml
   * - wenlo_ea
     - 6,820 um2
     - drawn layout, bounding box, signoff/ea.toml
   * - wenlo_div
     - 3,616 um2
     - drawn layout, bounding box, signoff/div.toml
   * - wenlo_pd
     - 827 um2
     - drawn layout, bounding box, signoff/pd.toml
   * - wenlo
     - 33,716 um2
     - assembled top, bounding box, signoff/top.toml

.. end of area table

Not met or not built
--------------------

These items stand in ``signoff/pending``, with their best figures (run K unless named):

- outer_gain, the project's outer DC loop gain row, at least 42 dB: 30.98 dB worst (fast), 32.26 dB typical. A five-transistor amplifier on sg13_lv stops near 35.9 dB. Three attempts are recorded.
- overload_recovery, the project's 5 us row: 5.42 us typical, 3.91 us slow and 2.89 us fast, 6.91 us worst (ss_hi), missed at four of the fifteen corners. Three of the twelve attempts are recorded as the row's records.
- The plan's outer unity-gain budget of 25 kHz at slow: 24.71 kHz (loop bench, slow, zero load, every block extracted).
- The plan's 10 us design target for the wake-up time: 12.13 us at slow (wake bench); the 20 us limit is met.
- The compensation change to the core (the whole fast share through MC, the slow share on MC's own well, the level shift at 4:2 and 1:2, XCM at 1.8 pF) has not had a review of its own.
- There is no output current limit yet, so a short on VOUT is not limited and takes the pass row's rails past the process's current density (design review, R32).
- The output noise stretch row is judged at zero load only, because the noise bench has no load on VOUT. At 1 mA it is missed at slow, ss_hi and ff_wcs, and no bench of the project's measures the noise at load.
- The antenna rules are not run by the sign-off's DRC. ``make antenna`` runs the kit's antenna deck on the whole IP in CI instead, and it reads no violation.
