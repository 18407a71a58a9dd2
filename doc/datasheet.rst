Wenlo datasheet
===============

Wenlo is a capacitor-less low-dropout regulator, a hard IP block on IHP SG13G2 built from sg13_lv devices and the kit's resistors and MIM capacitors. It holds a 0.90 V always-on retention rail for a wake-up domain from a 1.08 V to 1.32 V supply, from 0 to 1 mA into up to 100 pF, with no capacitor outside the block, and draws about 5 uA at zero load.

It is a flipped-voltage-follower regulator with a single control transistor. The control transistor's current reaches the pass gate through a current-mirror level shift, so the pass gate can swing up to the supply, and an adaptive mirror senses the pass current and adds it to the pass gate's sink, so the loop stays fast at load and small at zero load. A five-transistor error amplifier holds the output at the reference over the divider's 2/3.

How the figures were made
-------------------------

Every figure in the tables comes from one run of each configuration on this revision's sources (run F): ``signoff run signoff/wenlo.toml --only spec`` with every block (``wenlo_pd``, ``wenlo_bias``, ``wenlo_ea``, ``wenlo_core`` and ``wenlo_div``) extracted from its drawn layout, one ``signoff run`` of each drawn block's configuration with that block extracted and the others as schematics, and ``signoff run signoff/top.toml`` with the whole IP extracted from its assembled layout, wires between the blocks included. The CI's ``signoff run`` repeats the same benches. The curves come from ``make plots`` (run P, ``signoff sim`` with no mismatch, same netlists). The Source column says which netlists each figure comes from. A figure from the model says so.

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

Every pin is a Metal3 bar that ends on the cell's upper edge, 1 um deep in the LEF abstract (``build/lef/wenlo.lef``, written by ``make layout``). The position is the bar's centre from the cell's lower-left corner, which is the GDS cell's origin. The cell is 230.07 um wide and 273.36 um high, so the pins lie at y = 272.36 um to 273.36 um. VSS also ties the substrate inside every block.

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
- The output rises within 20 us after a supply ramp of 10 us, at 0 and 1 mA. At fast it overshoots to 0.929 V during that start-up before it settles (run P, start bench, no load).
- A load step from 0 to 1 mA in 1 us dips the output by at most 149 mV at any corner (run F, step bench, ff_wcs), and it recovers with an overshoot to at most 0.950 V (run P, step bench, ss_hi).
- After an overload of 5 mA, the output returns within 3% in 5.88 us at typical and takes up to 9.07 us at slow and 9.75 us at ss_hi (recover bench, run F), which is beyond the project's 5 us row. Keep overloads out of the retention window.
- Supply rejection at 100 kHz with 1 mA is 4.4 dB to 10.5 dB (psrr bench, run F), under the specification's 20 dB stretch row. Keep supply ripple near 100 kHz off VIN.
- Drive PD to VIN to power the block down. The supply current then falls to 20.6 nA at typical (wake bench, run F), the pass gate is held at VIN and VOUT is pulled to VSS. After PD falls, VOUT is within 3% of 0.90 V in at most 7.56 us at typical, 11.96 us at slow and 5.57 us at fast, 9.87 us worst at the crossings, at 0 and 1 mA after pulses of 0.5 us, 5 us and 1 ms (wake bench, run F, every block extracted). A load step of 1 mA 20 us after the wake dips VOUT by at most 152 mV and settles within 7.89 us (wake_step bench, run F). Held high through a supply ramp, PD keeps VOUT under 0.067 V. The block has no logic.

Specification rows
------------------

One table holds every row of ``signoff/wenlo.toml``, the specification's and the project's own, and one table each holds the row of a drawn block's configuration and of ``signoff/top.toml``. Typical, slow and fast give the worst over the row's loads and samples at that corner; the crossing column gives the worst of the twelve crossings, with its name. The margin is the distance from the worst figure over every corner to the nearer bound, in the row's unit, negative where the row is missed. Figures are in the unit of the row's limit. The tables below the main ones give every crossing. They are generated by ``doc/tools/datasheet.py`` (``make datasheet``) from run F's ``values.csv``.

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
     - 0.2217
     - not judged
     - not judged
     - not judged
     - 29.78 mV
     - met
     - every block extracted
   * - function
     - at most 30 mV
     - 0.2217
     - 0.1513
     - 0.6305
     - 0.7409 (ff_wcs)
     - 29.26 mV
     - met
     - every block extracted
   * - accuracy
     - at most 30 mV
     - 5.925
     - 5.577
     - 6.49
     - not judged
     - 23.51 mV
     - met
     - every block extracted
   * - iq
     - at most 6 uA
     - 5.302
     - not judged
     - not judged
     - not judged
     - 0.6982 uA
     - met
     - every block extracted
   * - pm_inner
     - at least 45 deg
     - 57.42
     - 58.92
     - 57
     - 55.4 (ss_bcs)
     - 10.4 deg
     - met
     - every block extracted
   * - pm_outer
     - at least 45 deg
     - 63.19
     - 63.27
     - 63.78
     - 62.55 (fs_hi_cold)
     - 17.55 deg
     - met
     - every block extracted
   * - undershoot
     - at most 200 mV
     - 132.5
     - 144.3
     - 112.3
     - 149 (ff_wcs)
     - 51 mV
     - met
     - every block extracted
   * - settling
     - at most 10 us
     - 5.404
     - 7.302
     - 3.973
     - 6.601 (ss_hi)
     - 2.698 us
     - met
     - every block extracted
   * - startup
     - at most 20 us
     - 5.769
     - 11.38
     - 6.671
     - 11.15 (ss_hi)
     - 8.618 us
     - met
     - every block extracted
   * - bias_startup
     - at most 20 us
     - 1.182
     - 4.743
     - 0
     - 4.011 (ss_hi)
     - 15.26 us
     - met
     - extracted bias block alone
   * - wakeup
     - at most 20 us
     - 7.563
     - 11.96
     - 5.565
     - 9.868 (ss_hi)
     - 8.042 us
     - met
     - every block extracted
   * - model_dc
     - at most 5 mV
     - 0.0383
     - 0.025
     - 0.0769
     - 0.081 (ff_wcs)
     - 4.919 mV
     - met
     - model against the extracted blocks
   * - psrr
     - at least 20 dB
     - 9.02
     - 4.411
     - 10.46
     - 5.371 (fs_lo_cold)
     - -15.59 dB
     - stretch, missed
     - every block extracted
   * - noise
     - at most 150 uV
     - 131.6
     - 125
     - 142.2
     - 143.3 (sf_lo_hot)
     - 6.678 uV
     - stretch, met
     - every block extracted
   * - inner_shift
     - at most 25 mV
     - 11.77
     - 6.348
     - 7.937
     - 16.43 (ss_hi)
     - 8.571 mV
     - met
     - every block extracted
   * - adaptive_loop
     - at most 0.5
     - 0.0683
     - 0.1145
     - 0.04455
     - 0.1038 (fs_lo_cold)
     - 0.3855
     - met
     - every block extracted
   * - mc_boost
     - 1 to 2
     - 1.344
     - 1.228
     - 1.17
     - 1.064 (ff_lo)
     - 0.06415
     - met
     - every block extracted
   * - pm_inner_zero_load_mismatch
     - at least 45 deg
     - 55.94
     - 56.95
     - 58.03
     - not judged
     - 10.94 deg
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
     - 0.01694 V
     - met
     - extracted amplifier block alone
   * - vctrl_startup_slew
     - at least 0.04 V/us
     - 0.125
     - 0.07733
     - 0.1655
     - 0.08904 (ss_hi)
     - 0.03733 V/us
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
     - 5.881
     - 9.072
     - 5.404
     - 9.75 (ss_hi)
     - -4.75 us
     - missed, out of reach
     - every block extracted
   * - bias_startup_held
     - at most 20 us
     - 4.859
     - 7.35
     - 2.289
     - 7.198 (ss_hi)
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
   * - pd_threshold
     - 0.35 to 0.65
     - 0.4652
     - 0.4644
     - 0.4726
     - 0.4357 (fs_lo_cold)
     - 0.08568
     - met
     - every block extracted
   * - pd_current
     - at most 100 nA
     - 20.55
     - not judged
     - not judged
     - not judged
     - 79.45 nA
     - met
     - every block extracted
   * - pd_ramp_vout
     - at most 0.1 V
     - 0.03483
     - 0.01572
     - 0.06632
     - 0.06622 (ff_wcs)
     - 0.03368 V
     - met
     - every block extracted
   * - start_step_undershoot
     - at most 200 mV
     - 134.4
     - 155.1
     - 112.6
     - 150.4 (ff_wcs)
     - 44.93 mV
     - met
     - every block extracted
   * - start_step_settling
     - at most 10 us
     - 5.451
     - 8.419
     - 3.989
     - 7.092 (ss_hi)
     - 1.581 us
     - met
     - every block extracted
   * - wake_step_undershoot
     - at most 200 mV
     - 133.2
     - 151.7
     - 112.5
     - 149.9 (ff_wcs)
     - 48.35 mV
     - met
     - every block extracted
   * - wake_step_settling
     - at most 10 us
     - 5.378
     - 7.893
     - 3.968
     - 6.724 (ss_hi)
     - 2.107 us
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
     - 0.3879
     - 0.6512
     - 0.5741
     - 0.1309
     - 0.555
     - 0.3116
     - 0.26
     - 0.1583
     - 0.251
     - 0.3285
     - 0.09201
     - 0.7409
   * - pm_inner
     - 56.26
     - 58.09
     - 58.55
     - 56.93
     - 59
     - 57.33
     - 58.3
     - 56.36
     - 58.97
     - 57.06
     - 55.4
     - 58.05
   * - pm_outer
     - 63.21
     - 63.99
     - 64.27
     - 62.59
     - 64.16
     - 62.55
     - 64.31
     - 62.88
     - 64.17
     - 62.81
     - 63.63
     - 63.48
   * - undershoot
     - 133.6
     - 121.5
     - 140
     - 131
     - 129.7
     - 120.2
     - 144.9
     - 135.7
     - 135
     - 125.5
     - 114.6
     - 149
   * - settling
     - 6.601
     - 4.478
     - 5.911
     - 5.846
     - 5.169
     - 5.238
     - 5.861
     - 5.9
     - 5.167
     - 5.302
     - 4.702
     - 6.211
   * - startup
     - 11.15
     - 3.43
     - 5.913
     - 6.277
     - 6.242
     - 5.4
     - 6.09
     - 6.948
     - 6.277
     - 6.29
     - 6.141
     - 6.47
   * - bias_startup
     - 4.011
     - 0
     - 0
     - 2.807
     - 0
     - 2.103
     - 0
     - 2.085
     - 0
     - 1.35
     - 2.469
     - 0
   * - wakeup
     - 9.868
     - 6.181
     - 8.676
     - 7.68
     - 7.739
     - 8.906
     - 8.888
     - 8.501
     - 8.24
     - 6.774
     - 7.411
     - 8.259
   * - model_dc
     - 0.0249
     - 0.0672
     - 0.0377
     - 0.0387
     - 0.0457
     - 0.0419
     - 0.0288
     - 0.0313
     - 0.0356
     - 0.0316
     - 0.0146
     - 0.081
   * - psrr
     - 10.28
     - 7.049
     - 5.396
     - 5.371
     - 9.803
     - 10.31
     - 5.716
     - 5.656
     - 10.01
     - 10.47
     - 5.947
     - 9.945
   * - noise
     - 122.8
     - 142.8
     - 142.7
     - 125.5
     - 141.6
     - 123.7
     - 143.3
     - 125.9
     - 142.3
     - 124.3
     - 126.9
     - 138.3
   * - inner_shift
     - 16.43
     - 5.241
     - 4.209
     - 6.176
     - 12.19
     - 14.14
     - 4.758
     - 6.559
     - 11.5
     - 13.88
     - 3.538
     - 14.44
   * - adaptive_loop
     - 0.06219
     - 0.09037
     - 0.1007
     - 0.1038
     - 0.05202
     - 0.05524
     - 0.09858
     - 0.1013
     - 0.05141
     - 0.05473
     - 0.09968
     - 0.05416
   * - mc_boost
     - 1.595
     - 1.064
     - 1.098
     - 1.207
     - 1.291
     - 1.472
     - 1.1
     - 1.22
     - 1.272
     - 1.46
     - 1.107
     - 1.37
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
     - 0.08904
     - 0.1568
     - 0.1329
     - 0.1101
     - 0.1407
     - 0.1204
     - 0.1308
     - 0.1071
     - 0.1387
     - 0.1168
     - 0.132
     - 0.1162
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
     - 9.75
     - 7.597
     - 4.64
     - 5.222
     - 7.211
     - 7.506
     - 4.37
     - 2.598
     - 7.282
     - 7.328
     - 4.5
     - 9.227
   * - bias_startup_held
     - 7.198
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
   * - pd_threshold
     - 0.4713
     - 0.4643
     - 0.4396
     - 0.4357
     - 0.4525
     - 0.4461
     - 0.4903
     - 0.4856
     - 0.4952
     - 0.4883
     - 0.4644
     - 0.4726
   * - pd_ramp_vout
     - 0.01683
     - 0.06546
     - 0.03558
     - 0.01842
     - 0.0375
     - 0.01977
     - 0.06028
     - 0.03626
     - 0.06091
     - 0.03665
     - 0.01519
     - 0.06622
   * - start_step_undershoot
     - 142.4
     - 121.7
     - 141.5
     - 133.2
     - 130.6
     - 122
     - 146.4
     - 138.3
     - 136
     - 127.9
     - 115.4
     - 150.4
   * - start_step_settling
     - 7.092
     - 4.484
     - 5.998
     - 5.943
     - 5.229
     - 5.274
     - 5.953
     - 6.058
     - 5.224
     - 5.373
     - 4.683
     - 6.362
   * - wake_step_undershoot
     - 138.6
     - 121.5
     - 140.2
     - 130.9
     - 129.9
     - 118.6
     - 146.7
     - 137.6
     - 135.8
     - 125.7
     - 114.1
     - 149.9
   * - wake_step_settling
     - 6.724
     - 4.469
     - 5.943
     - 5.674
     - 5.146
     - 5.092
     - 6.067
     - 6.028
     - 5.225
     - 5.281
     - 4.647
     - 6.195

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
     - 0.2234
     - 0.1519
     - 0.6254
     - no crossing in this configuration
     - 29.37 mV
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
     - 1.182
     - 4.744
     - 0
     - no crossing in this configuration
     - 15.26 us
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
     - 0.2231
     - 0.1519
     - 0.6323
     - no crossing in this configuration
     - 29.37 mV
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
     - 0.2249
     - 0.1524
     - 0.6271
     - no crossing in this configuration
     - 29.37 mV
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
     - 8.222
     - 12.21
     - 5.975
     - no crossing in this configuration
     - 7.792 us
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
     - 0.2216
     - 0.1513
     - 0.6306
     - no crossing in this configuration
     - 29.37 mV
     - met
     - whole IP extracted from the assembled top


.. end of top table

Model
~~~~~

The model row (model_dc) compares the Python error-budget model, whose parameters come from block benches at the same corner, with the transistors' DC output from 0 to 1 mA. The model splits the untrimmed error into four worst-case terms. At typical these read 6.30 mV of amplifier offset (systematic -0.05 mV and 1.42 mV sigma at the input), 3.86 mV of divider mismatch, 0.26 mV of load regulation and 0.005 mV of supply, 10.42 mV in all against the specification's 30 mV (model bench, typical, every block extracted, ``signoff sim`` on run F's sources). The model's 3-sigma accuracy over 1,000 draws is 6.47 mV at typical, 6.26 mV at slow and 7.74 mV at fast, against 7.04 mV, 6.81 mV and 7.88 mV from the 40 transistor samples (``make mismatch`` on the revision before the blocks were drawn, design notes). Run F's 40 samples with every block extracted give 5.93 mV, 5.58 mV and 6.49 mV.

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

   * - Cell
     - Area
     - Source
   * - wenlo_core
     - 23,555 um2
     - drawn layout, bounding box, signoff/core.toml
   * - wenlo_bias
     - 4,348 um2
     - drawn layout, bounding box, signoff/bias.toml
   * - wenlo_ea
     - 6,820 um2
     - drawn layout, bounding box, signoff/ea.toml
   * - wenlo_div
     - 4,632 um2
     - drawn layout, bounding box, signoff/div.toml
   * - wenlo_pd
     - 258 um2
     - drawn layout, bounding box, signoff/pd.toml
   * - wenlo
     - 62,892 um2
     - assembled top, bounding box, signoff/top.toml

.. end of area table

Not met or not built
--------------------

These items stand in ``signoff/pending``, with their best figures (run F unless named):

- outer_gain, the project's outer DC loop gain row, at least 42 dB: 30.98 dB worst (fast), 32.26 dB typical. A five-transistor amplifier on sg13_lv stops near 35.9 dB. Three attempts are recorded.
- overload_recovery, the project's 5 us row: 5.88 us typical, 9.07 us slow and 5.40 us fast, 9.75 us worst (ss_hi), missed at eleven of the fifteen corners. Three of the twelve attempts are recorded as the row's records.
- The specification's supply rejection stretch row, at least 20 dB: 4.41 dB worst (slow), 9.02 dB typical.
- The plan's outer unity-gain budget of 25 kHz at slow: 23.95 kHz (loop bench, slow, zero load, every block extracted).
- The plan's 10 us design target for the wake-up time: 11.96 us at slow (wake bench); the 20 us limit is met.
- The plan's area of under 35,000 um2: the top is 62,892 um2.
- The core's VIN and VOUT tracks inside the drawn core are narrower than the process's current density allows for 1 mA.
- The power-down build's departures from the reviewed plan (XMOD, XMWN with the shorter XRB, XNPM) have not had a review of their own.
