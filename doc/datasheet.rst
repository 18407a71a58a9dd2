Wenlo datasheet
===============

Wenlo is a capacitor-less low-dropout regulator, a hard IP block on IHP SG13G2 built from sg13_lv devices and the kit's resistors and MIM capacitors. It holds a 0.90 V always-on retention rail for a wake-up domain from a 1.08 V to 1.32 V supply, from 0 to 1 mA into up to 100 pF, with no capacitor outside the block, and draws about 5 uA at zero load.

It is a flipped-voltage-follower regulator with a single control transistor. The control transistor's current reaches the pass gate through a current-mirror level shift, so the pass gate can swing up to the supply, and an adaptive mirror senses the pass current and adds it to the pass gate's sink, so the loop stays fast at load and small at zero load. A five-transistor error amplifier holds the output at the reference over the divider's 2/3.

How the figures were made
-------------------------

Every figure in the tables comes from one run of each configuration on this revision's sources, ``signoff run signoff/wenlo.toml --release`` and ``signoff run signoff/core.toml --release`` (run D), with the core ``wenlo_core`` extracted from its drawn layout and the amplifier, bias and divider as schematics. The CI's ``signoff run`` repeats the same benches. The curves come from ``make plots`` (run P, ``signoff sim`` with no mismatch, same netlists). The Source column says which netlists each figure comes from. A figure from the model says so.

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
     - x = 104.26 um, 2.0 um wide
   * - VOUT
     - output
     - 0.90 V, 0 to 1 mA, up to 100 pF
     - the regulated rail
     - x = 107.06 um, 2.0 um wide
   * - VREF
     - input
     - 0.60 V, through 10 kohm or less
     - reference; a MOS gate, so it draws no DC current
     - x = 117.80 um, 0.3 um wide
   * - VSS
     - ground
     - 0 V
     - ground and substrate
     - x = 120.85 um, 2.0 um wide
   * - PD
     - input
     - 0 V (run) or VIN (power-down)
     - power-down; a MOS gate whose switching point lies at 0.44 to 0.50 of VIN at every corner
     - x = 118.90 um, 0.3 um wide

Every pin is a Metal3 bar that ends on the cell's upper edge, 1 um deep in the LEF abstract (``build/lef/wenlo.lef``, written by ``make layout``). The position is the bar's centre from the cell's lower-left corner, which is the GDS cell's origin. The cell is 230.07 um wide and 263.62 um high, so the pins lie at y = 262.62 um to 263.62 um. VSS also ties the substrate inside every block.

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
     - 0 to 100 pF (characterised at 100 pF)
   * - Reference VREF
     - 0.60 V
   * - Supply ramp at start-up
     - 10 us to 10 ms (both characterised)

The corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, 0 C, resistors and capacitors wcs) and fast (ff, 1.32 V, 70 C, bcs), and twelve crossings of the same ranges: ss at 1.32 V and 0 C (ss_hi), ff at 1.08 V and 70 C (ff_lo), fs and sf at each supply end and each temperature end (fs_lo_hot to sf_hi_cold), ss with bcs passives (ss_bcs) and ff with wcs passives (ff_wcs). Mismatch rows take 40 fixed-seed samples at typical, slow and fast.

Using it
--------

- Drop the block next to its load. VOUT needs no capacitor of its own, and up to 100 pF of load capacitance is covered.
- Feed VREF from a 0.60 V reference. The block does not trim the reference; the untrimmed output error in the tables excludes the reference's own error.
- The output rises within 20 us after a supply ramp of 10 us, at 0 and 1 mA. At fast it overshoots to 0.942 V during that start-up before it settles (run P, start bench, no load).
- A load step from 0 to 1 mA in 1 us dips the output by at most 146 mV at any corner (run D, step bench, ff_wcs), and it recovers with an overshoot to at most 0.950 V (run P, step bench, ss_hi).
- After an overload of 5 mA, the output returns within 3% in 2.5 us at typical but takes up to 10.05 us at slow (recover bench, run D), which is beyond the project's 5 us row. Keep overloads out of the retention window.
- Supply rejection at 100 kHz with 1 mA is 4.6 dB to 11.4 dB (psrr bench, run D), under the specification's 20 dB stretch row. Keep supply ripple near 100 kHz off VIN.
- Drive PD to VIN to power the block down. The supply current then falls to 20.1 nA at typical (378 nA at fast), the pass gate is held at VIN and VOUT is pulled to VSS. After PD falls, VOUT is within 3% of 0.90 V in at most 8.59 us at typical, 12.55 us at slow and 6.31 us at fast, 11.04 us worst at the crossings, at 0 and 1 mA after pulses of 0.5 us, 5 us and 1 ms (wake bench, run D, core extracted). A load step of 1 mA 20 us after the wake dips VOUT by at most 152 mV and settles within 8.08 us (wake_step bench, run D). Held high through a supply ramp, PD keeps VOUT under 0.065 V. The block has no logic.

Specification rows
------------------

One table holds every row of ``signoff/wenlo.toml``, the specification's and the project's own, and one the row of ``signoff/core.toml``. Typical, slow and fast give the worst over the row's loads and samples at that corner; the crossing column gives the worst of the twelve crossings, with its name. The margin is the distance from the worst figure over every corner to the nearer bound, in the row's unit, negative where the row is missed. Figures are in the unit of the row's limit. The tables below the main ones give every crossing. They are generated by ``doc/tools/datasheet.py`` (``make datasheet``) from run D's ``values.csv``.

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
     - 0.2462
     - not judged
     - not judged
     - not judged
     - 29.75 mV
     - met
     - extracted core, other blocks schematic
   * - function
     - at most 30 mV
     - 0.2462
     - 0.1696
     - 0.6724
     - 0.8012 (ff_wcs)
     - 29.2 mV
     - met
     - extracted core, other blocks schematic
   * - accuracy
     - at most 30 mV
     - 5.778
     - 5.656
     - 5.599
     - not judged
     - 24.22 mV
     - met
     - extracted core, other blocks schematic
   * - iq
     - at most 6 uA
     - 5.306
     - not judged
     - not judged
     - not judged
     - 0.6936 uA
     - met
     - extracted core, other blocks schematic
   * - pm_inner
     - at least 45 deg
     - 55.16
     - 56.75
     - 56.66
     - 52.79 (ss_bcs)
     - 7.786 deg
     - met
     - extracted core, other blocks schematic
   * - pm_outer
     - at least 45 deg
     - 69.82
     - 68.74
     - 70.2
     - 68.88 (fs_lo_cold)
     - 23.74 deg
     - met
     - extracted core, other blocks schematic
   * - undershoot
     - at most 200 mV
     - 129.5
     - 141.5
     - 109.6
     - 145.9 (ff_wcs)
     - 54.11 mV
     - met
     - extracted core, other blocks schematic
   * - settling
     - at most 10 us
     - 5.097
     - 6.948
     - 3.696
     - 6.285 (ss_hi)
     - 3.052 us
     - met
     - extracted core, other blocks schematic
   * - startup
     - at most 20 us
     - 6.549
     - 10.31
     - 1.21
     - 13.61 (ss_hi)
     - 6.387 us
     - met
     - extracted core, other blocks schematic
   * - bias_startup
     - at most 20 us
     - 0
     - 1.817
     - 0
     - 0.7542 (ss_hi)
     - 18.18 us
     - met
     - schematic, bias block alone
   * - model_dc
     - at most 5 mV
     - 0.0356
     - 0.0257
     - 0.0619
     - 0.0653 (ff_wcs)
     - 4.935 mV
     - met
     - model against the extracted core
   * - psrr
     - at least 20 dB
     - 9.667
     - 4.599
     - 11.36
     - 5.762 (fs_lo_cold)
     - -15.4 dB
     - stretch, missed
     - extracted core, other blocks schematic
   * - noise
     - at most 150 uV
     - 122.9
     - 118.1
     - 132.1
     - 134.3 (sf_lo_hot)
     - 15.73 uV
     - stretch, met
     - extracted core, other blocks schematic
   * - inner_shift
     - at most 25 mV
     - 11.79
     - 6.356
     - 8.167
     - 16.45 (ss_hi)
     - 8.553 mV
     - met
     - extracted core, other blocks schematic
   * - adaptive_loop
     - at most 0.5
     - 0.06815
     - 0.1144
     - 0.04463
     - 0.1037 (fs_lo_cold)
     - 0.3856
     - met
     - extracted core, other blocks schematic
   * - mc_boost
     - 1 to 2
     - 1.345
     - 1.228
     - 1.175
     - 1.068 (ff_lo)
     - 0.06842
     - met
     - extracted core, other blocks schematic
   * - pm_inner_zero_load_mismatch
     - at least 45 deg
     - 51.97
     - 52.9
     - 54.58
     - not judged
     - 6.974 deg
     - met
     - extracted core, other blocks schematic
   * - outer_gain
     - at least 42 dB
     - 31.47
     - 31.76
     - 30.62
     - 30.6 (fs_hi_hot)
     - -11.4 dB
     - missed, out of reach
     - schematic, amplifier block alone
   * - ea_floor
     - at most 0.4 V
     - not judged
     - 0.3839
     - not judged
     - not judged
     - 0.01613 V
     - met
     - schematic, amplifier block alone
   * - vctrl_startup_slew
     - at least 0.04 V/us
     - 0.1114
     - 0.07293
     - 0.1599
     - 0.07812 (ss_hi)
     - 0.03293 V/us
     - met
     - schematic, amplifier block alone
   * - vctrl_startup_release
     - at most 0.95
     - 0.7588
     - 0.7539
     - 0.7499
     - 0.787 (fs_lo_cold)
     - 0.163
     - met
     - schematic, amplifier block alone
   * - vctrl_startup_off
     - at most 20 nA
     - 0.003296
     - 0.0001119
     - 0.1296
     - 0.1298 (ff_lo)
     - 19.87 nA
     - met
     - schematic, amplifier block alone
   * - vctrl_pulldown_threshold
     - 1.02 to 1.08
     - 1.052
     - 1.05
     - 1.057
     - 1.06 (fs_lo_hot)
     - 0.02049
     - met
     - schematic, amplifier block alone
   * - vctrl_pulldown_off
     - at most 20 nA
     - 0.0365
     - 0.002397
     - 0.6265
     - 0.6357 (ff_wcs)
     - 19.36 nA
     - met
     - schematic, amplifier block alone
   * - overload_recovery
     - at most 5 us
     - 2.537
     - 10.05
     - 4.713
     - 8.861 (ss_hi)
     - -5.045 us
     - missed, out of reach
     - extracted core, other blocks schematic
   * - bias_startup_held
     - at most 20 us
     - 2.265
     - 3.018
     - 1.561
     - 3.034 (ss_hi)
     - 16.97 us
     - met
     - schematic, bias block alone
   * - bias_startup_off
     - at most 20 nA
     - 0.2234
     - 0.01764
     - 2.985
     - 3.281 (ff_wcs)
     - 16.72 nA
     - met
     - schematic, bias block alone
   * - bias_startup_slow_ramp
     - at most 20 us
     - 0
     - 0
     - 0
     - 0 (ss_hi)
     - 20 us
     - met
     - schematic, bias block alone
   * - startup_slow_ramp
     - at most 20 us
     - 0
     - 0
     - 0
     - 0 (ss_hi)
     - 20 us
     - met
     - extracted core, other blocks schematic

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
     - 0.4349
     - 0.6934
     - 0.6007
     - 0.1422
     - 0.5816
     - 0.3405
     - 0.2862
     - 0.1782
     - 0.2759
     - 0.3663
     - 0.09927
     - 0.8012
   * - pm_inner
     - 56.39
     - 55.55
     - 56.45
     - 54.65
     - 57.04
     - 55.58
     - 55.87
     - 53.95
     - 56.69
     - 54.88
     - 52.79
     - 59.32
   * - pm_outer
     - 69.91
     - 70.13
     - 70.24
     - 68.88
     - 70.66
     - 69.47
     - 70.48
     - 69.24
     - 70.62
     - 69.61
     - 69.58
     - 70.25
   * - undershoot
     - 130.7
     - 118.3
     - 136.6
     - 128
     - 126.6
     - 117.5
     - 141.5
     - 132.8
     - 131.9
     - 122.7
     - 111.4
     - 145.9
   * - settling
     - 6.285
     - 4.092
     - 5.489
     - 5.517
     - 4.863
     - 4.966
     - 5.42
     - 5.558
     - 4.848
     - 5.019
     - 4.35
     - 5.906
   * - startup
     - 13.61
     - 0
     - 4.816
     - 5.448
     - 2.92
     - 6.542
     - 5.703
     - 6.737
     - 4.948
     - 8.611
     - 4.801
     - 1.454
   * - bias_startup
     - 0.7542
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0.4987
     - 0
   * - model_dc
     - 0.0266
     - 0.052
     - 0.0287
     - 0.0347
     - 0.0371
     - 0.0381
     - 0.0246
     - 0.0305
     - 0.0322
     - 0.0312
     - 0.0141
     - 0.0653
   * - psrr
     - 10.76
     - 7.84
     - 5.913
     - 5.762
     - 10.62
     - 10.99
     - 6.234
     - 6.048
     - 10.79
     - 11.15
     - 6.611
     - 10.64
   * - noise
     - 115.5
     - 133
     - 133.4
     - 117.3
     - 132
     - 115.3
     - 134.3
     - 117.9
     - 133
     - 116
     - 118.2
     - 129.3
   * - inner_shift
     - 16.45
     - 5.137
     - 4.142
     - 6.186
     - 12.38
     - 14.16
     - 4.733
     - 6.56
     - 11.57
     - 13.88
     - 3.524
     - 14.95
   * - adaptive_loop
     - 0.06197
     - 0.09049
     - 0.1008
     - 0.1037
     - 0.05211
     - 0.05506
     - 0.09856
     - 0.1012
     - 0.05128
     - 0.05447
     - 0.09951
     - 0.05447
   * - mc_boost
     - 1.596
     - 1.068
     - 1.101
     - 1.208
     - 1.297
     - 1.473
     - 1.101
     - 1.22
     - 1.274
     - 1.46
     - 1.107
     - 1.387
   * - outer_gain
     - 31.73
     - 30.66
     - 30.65
     - 31.4
     - 30.6
     - 31.36
     - 31.29
     - 32.06
     - 31.26
     - 32.03
     - 31.45
     - 31.02
   * - vctrl_startup_slew
     - 0.07812
     - 0.1532
     - 0.126
     - 0.09909
     - 0.131
     - 0.1043
     - 0.1224
     - 0.09474
     - 0.1272
     - 0.09931
     - 0.1254
     - 0.1028
   * - vctrl_startup_release
     - 0.7534
     - 0.7524
     - 0.7422
     - 0.787
     - 0.7403
     - 0.786
     - 0.7215
     - 0.7665
     - 0.7202
     - 0.7659
     - 0.7522
     - 0.7573
   * - vctrl_startup_off
     - 0.0001119
     - 0.1298
     - 0.01713
     - 0.0002591
     - 0.0171
     - 0.0002588
     - 0.06434
     - 0.001377
     - 0.06435
     - 0.001378
     - 0.0001122
     - 0.1288
   * - vctrl_pulldown_threshold
     - 1.049
     - 1.058
     - 1.06
     - 1.049
     - 1.059
     - 1.049
     - 1.059
     - 1.048
     - 1.058
     - 1.048
     - 1.049
     - 1.058
   * - vctrl_pulldown_off
     - 0.002396
     - 0.6277
     - 0.3521
     - 0.01979
     - 0.3518
     - 0.01978
     - 0.1188
     - 0.004955
     - 0.1187
     - 0.004952
     - 0.002382
     - 0.6357
   * - overload_recovery
     - 8.861
     - 5.989
     - 6.805
     - 8.486
     - 6.425
     - 6.837
     - 4.458
     - 3.961
     - 6.416
     - 6.562
     - 3.066
     - 8.212
   * - bias_startup_held
     - 3.034
     - 1.415
     - 1.794
     - 2.405
     - 1.929
     - 2.474
     - 1.916
     - 2.507
     - 2.043
     - 2.589
     - 2.038
     - 2.422
   * - bias_startup_off
     - 0.01655
     - 3.148
     - 2.107
     - 0.1193
     - 1.99
     - 0.1125
     - 0.7357
     - 0.03204
     - 0.6963
     - 0.03029
     - 0.01664
     - 3.281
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
     - 0.2462
     - 0.1696
     - 0.6724
     - no crossing in this configuration
     - 29.33 mV
     - met
     - extracted core, other blocks schematic


.. end of core table

Drawn bias block, ``signoff/bias.toml``:

.. bias table, written by doc/tools/datasheet.py

.. end of bias table

Drawn amplifier, ``signoff/ea.toml``:

.. ea table, written by doc/tools/datasheet.py

.. end of ea table

Drawn divider, ``signoff/div.toml``:

.. div table, written by doc/tools/datasheet.py

.. end of div table

Drawn power-down buffer, ``signoff/pd.toml``:

.. pd table, written by doc/tools/datasheet.py

.. end of pd table

Whole IP assembled and extracted, ``signoff/top.toml``:

.. top table, written by doc/tools/datasheet.py

.. end of top table

Model
~~~~~

The model row (model_dc) compares the Python error-budget model, whose parameters come from block benches at the same corner, with the transistors' DC output from 0 to 1 mA. The model splits the untrimmed error into four worst-case terms. At typical these read 5.78 mV of amplifier offset (systematic -0.05 mV and 1.30 mV sigma at the input), 2.67 mV of divider mismatch, 0.29 mV of load regulation and 0.005 mV of supply, 8.74 mV in all against the specification's 30 mV (run D, model bench, typical). The model's 3-sigma accuracy over 1,000 draws is 6.47 mV at typical, 6.26 mV at slow and 7.74 mV at fast, against 7.04 mV, 6.81 mV and 7.88 mV from the 40 transistor samples (``make mismatch``, design notes).

Curves
------

Output against load at every corner (run P, load bench):

.. image:: plots/vout_load.png

Load step from 0 to 1 mA in 1 us at every corner (run P, step bench):

.. image:: plots/load_step.png

Inner and outer loop gains at zero load and at 1 mA, typical, slow and fast (run P, loop bench, Tian probes at the pass gate and the control gate):

.. image:: plots/loop_gain.png

Start-up after a 10 us supply ramp, every corner (run P, start bench):

.. image:: plots/startup.png

Layout of the assembled top (``make layout-png``). The core is on the left, the channel of trunks in the middle, and the amplifier with the power-down buffer and the bias block with the divider in two tiers on the right:

.. image:: layout.png

Layout of the drawn core:

.. image:: layout_core.png

Area
----

Reported only; no row bounds it. Each figure is the bounding box of a drawn cell as its configuration's last run reports it. The top is larger than the sum of its blocks, because the blocks sit in two tiers beside the core, with the channel of trunks between them and the rows that join their ports above each tier. It is over the plan's 35,000 um2, which is listed in ``signoff/pending``.

.. area table, written by doc/tools/datasheet.py

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Source
   * - wenlo_core
     - 19,347 um2
     - drawn layout, bounding box
   * - wenlo_ea
     - 5,077 um2
     - estimate: 4 x (619 um2 of gates + 0 um2 of rhigh) + 2,601 um2 of MIM
   * - wenlo_bias
     - 1,478 um2
     - estimate: 4 x (257 um2 of gates + 109 um2 of rhigh) + 16 um2 of MIM
   * - wenlo_div
     - 9,489 um2
     - estimate: 4 x (0 um2 of gates + 2,030 um2 of rhigh) + 1,369 um2 of MIM
   * - whole IP
     - 35,392 um2
     - the core's layout and the three estimates, before top-level wiring

.. end of area table

Not met or not built
--------------------

These items stand in ``signoff/pending``, with their best figures (run D unless named):

- outer_gain, the project's outer DC loop gain row, at least 42 dB: 30.6 dB worst (fast), 31.5 dB typical. A five-transistor amplifier on sg13_lv stops near 35.9 dB. Three attempts are recorded.
- overload_recovery, the project's 5 us row: 10.05 us at slow, 2.54 us typical, and missed at nine of the twelve crossings (8.86 us worst, ss_hi). Three of the twelve attempts are recorded as the row's records.
- The specification's supply rejection stretch row, at least 20 dB: 4.6 dB worst (slow), 9.7 dB typical.
- The plan's outer unity-gain budget of 25 kHz at slow: 22.8 kHz (loop bench, slow, zero load, extracted core).
- The plan's 10 us design target for the wake-up time at slow: 12.55 us (wake bench, run D); the 20 us limit is met.
- The whole IP is drawn only in its core; the buffer, bias, amplifier and divider and the assembled top are not drawn.
- The power-down build's departures from the reviewed plan (XMOD, XMWN with the shorter XRB, XNPM) have not had a review of their own.
