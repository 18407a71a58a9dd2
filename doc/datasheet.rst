Wenlo datasheet
===============

Wenlo is a capacitor-less low-dropout regulator, a hard IP block on IHP SG13G2 built from sg13_lv devices and the kit's resistors and MIM capacitors. It holds a 0.90 V always-on retention rail for a wake-up domain from a 1.08 V to 1.32 V supply, from 0 to 1 mA into up to 100 pF, with no capacitor outside the block, and draws about 5 uA at zero load.

It is a flipped-voltage-follower regulator with a single control transistor. The control transistor's current reaches the pass gate through a current-mirror level shift, so the pass gate can swing up to the supply, and an adaptive mirror senses the pass current and adds it to the pass gate's sink, so the loop stays fast at load and small at zero load. A five-transistor error amplifier holds the output at the reference over the divider's 2/3.

How the figures were made
-------------------------

Every figure in the tables comes from one run of each configuration on this revision's sources (run G, the CI's run): ``signoff run signoff/wenlo.toml --only spec`` with every block (``wenlo_pd``, ``wenlo_bias``, ``wenlo_ea``, ``wenlo_core`` and ``wenlo_div``) extracted from its drawn layout, one ``signoff run`` of each drawn block's configuration with that block extracted and the others as schematics, and ``signoff run signoff/top.toml`` with the whole IP extracted from its assembled layout, wires between the blocks included. The CI's ``signoff run`` repeats the same benches. The curves come from ``make plots`` (run P, ``signoff sim`` with no mismatch) on the revision before the supply path's plates and the power-down buffer's filter, and were not made again for this revision, so a curve can differ a little from the tables (the start-up at slow reads 11.38 us in run F and 10.83 us in run G). The Source column says which netlists each figure comes from. A figure from the model says so.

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
     - x = 38.83 um to 54.82 um
   * - VOUT
     - output
     - 0.90 V, 0 to 1 mA, up to 100 pF
     - the regulated rail
     - x = 55.82 um to 71.81 um
   * - VREF
     - input
     - 0.60 V, through 10 kohm or less
     - reference, a MOS gate with 29.0 um2 of gate area, so it draws no DC current
     - x = 117.655 um to 117.955 um
   * - VSS
     - ground
     - 0 V
     - ground and substrate
     - x = 119.855 um to 121.855 um
   * - PD
     - input
     - 0 V (run), or VIN - 0.1 V to VIN (power-down), from VIN-domain logic
     - power-down, a MOS gate with 2.9 um2 of gate area and a switching point at 0.43 to 0.51 of VIN at every corner
     - x = 118.755 um to 119.055 um

Every pin is a Metal3 bar that ends on the cell's upper edge, so you reach every pin on Metal3 from above the cell. The LEF abstract (``build/lef/wenlo.lef``, written by ``make layout``) gives each pin 1 um deep, obstructs every other layer over the cell, and carries the gate area that VREF and PD reach (ANTENNAGATEAREA) for your router's antenna check. Positions are from the cell's lower-left corner, which is the GDS cell's origin. The cell is 230.07 um wide and 273.36 um high, so the pins lie at y = 272.36 um to 273.36 um. VSS also ties the substrate inside every block.

VIN and VOUT are 16 um wide because each is the top of a Metal3 plate that runs straight down to the pass device's rail. Connect them with wires that carry 1 mA within your own current-density rules and add no more drop than you can spare.

Integration
-----------

The load current runs from the VIN pin through its plate, 66 Via2s and a 1 um Metal2 rail to the pass fingers, and back out through the VOUT rail and plate. From each pin to the farthest pass finger the drawn path is 2.04 ohm (VIN) and 2.07 ohm (VOUT) with the process specification's high-resistance sheet, contact and via figures, printed by ``layout/wenlo_core.py``. No track, via or contact of the path carries more than 0.25 of its current limit at 1 mA. The path bench lumps these resistances between the pins and the IP. At slow and 1 mA the output at the VOUT pin then sits 2 mV below the regulated node, and the dropout is 69.5 mV (65.4 mV without the wiring), 52 mV to 65 mV at the 1.08 V fs and sf crossings (path bench, run G, every block extracted). The dropout is the supply less the output at the pins where the output has fallen 1% on a slow ramp down from 1.32 V at 1 mA.

PD must come from logic powered from VIN. Its high level must be VIN - 0.1 V or above, where the buffer draws at most 3.41 nA at any corner (pd bench, run G). The buffer stays within 10 nA down to VIN - 0.22 V at fast, its worst corner. A PD held at 0.9 V makes the buffer draw up to 174 nA at fast, and a PD derived from VOUT is not allowed, because power-down pulls VOUT to VSS and would remove its own supply.

PD's entry is filtered, so a glitch on PD does not lose the retained rail. A PD pulse must last 239 ns to 427 ns, depending on the corner, before the block powers down (pd_pulse bench, run G, at half height through 1 kohm). Pulses of 150 ns and 200 ns move VOUT by at most 0.94 mV at 1 mA and 100 pF, and a 0.5 us pulse powers the block down at every corner. The release is not filtered, and PD's falling edge reaches the blocks within 20 ns.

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
- A load step from 0 to 1 mA in 1 us dips the output by at most 149 mV at any corner (run G, step bench, ff_wcs), and it recovers with an overshoot to at most 0.950 V (run P, step bench, ss_hi).
- After an overload of 5 mA, the output returns within 3% in 5.88 us at typical and takes up to 9.07 us at slow and 9.75 us at ss_hi (recover bench, run G), which is beyond the project's 5 us row. Keep overloads out of the retention window.
- Supply rejection at 100 kHz with 1 mA is 4.4 dB to 10.5 dB (psrr bench, run G), under the specification's 20 dB stretch row. Keep supply ripple near 100 kHz off VIN.
- Drive PD high from VIN-domain logic to power the block down (see Integration). The supply current then falls to 20.7 nA at typical (wake bench, run G), the pass gate is held at VIN and VOUT is pulled to VSS. After PD falls, VOUT is within 3% of 0.90 V in at most 7.58 us at typical, 11.59 us at slow and 5.76 us at fast, 10.76 us worst at the crossings, at 0 and 1 mA after pulses of 0.5 us, 5 us and 1 ms (wake bench, run G, every block extracted). A load step of 1 mA 20 us after the wake dips VOUT by at most 152 mV and settles within 7.89 us (wake_step bench, run G). Held high through a supply ramp, PD keeps VOUT under 0.067 V. The block has no logic.

Specification rows
------------------

One table holds every row of ``signoff/wenlo.toml``, the specification's and the project's own, and one table each holds the row of a drawn block's configuration and of ``signoff/top.toml``. Typical, slow and fast give the worst over the row's loads and samples at that corner; the crossing column gives the worst of the twelve crossings, with its name. The margin is the distance from the worst figure over every corner to the nearer bound, in the row's unit, negative where the row is missed. Figures are in the unit of the row's limit. The tables below the main ones give every crossing. They are generated by ``doc/tools/datasheet.py`` (``make datasheet``) from run G's ``values.csv``.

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
     - 0.2216
     - not judged
     - not judged
     - not judged
     - 29.78 mV
     - met
     - every block extracted
   * - function
     - at most 30 mV
     - 0.2216
     - 0.1513
     - 0.6304
     - 0.7408 (ff_wcs)
     - 29.26 mV
     - met
     - every block extracted
   * - accuracy
     - at most 30 mV
     - 7.53
     - 7.307
     - 7.706
     - not judged
     - 22.29 mV
     - met
     - every block extracted
   * - iq
     - at most 6 uA
     - 5.305
     - not judged
     - not judged
     - not judged
     - 0.6952 uA
     - met
     - every block extracted
   * - pm_inner
     - at least 45 deg
     - 57.41
     - 58.91
     - 56.96
     - 55.39 (ss_bcs)
     - 10.39 deg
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
     - 132.6
     - 144.3
     - 112.3
     - 149 (ff_wcs)
     - 50.98 mV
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
     - 5.746
     - 10.83
     - 6.267
     - 10.69 (ss_hi)
     - 9.175 us
     - met
     - every block extracted
   * - bias_startup
     - at most 20 us
     - 1.257
     - 4.586
     - 0
     - 3.915 (ss_hi)
     - 15.41 us
     - met
     - extracted bias block alone
   * - wakeup
     - at most 20 us
     - 7.577
     - 11.59
     - 5.761
     - 10.76 (ss_hi)
     - 8.413 us
     - met
     - every block extracted
   * - model_dc
     - at most 5 mV
     - 0.0382
     - 0.0249
     - 0.0775
     - 0.081 (ff_wcs)
     - 4.919 mV
     - met
     - model against the extracted blocks
   * - psrr
     - at least 20 dB
     - 9.018
     - 4.41
     - 10.45
     - 5.369 (fs_lo_cold)
     - -15.59 dB
     - stretch, missed
     - every block extracted
   * - noise
     - at most 150 uV
     - 131.6
     - 125
     - 142.2
     - 143.3 (sf_lo_hot)
     - 6.679 uV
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
     - 54
     - 54.52
     - 57.23
     - not judged
     - 9.003 deg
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
     - 0.1365
     - 0.0809
     - 0.1933
     - 0.0935 (ss_hi)
     - 0.0409 V/us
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
     - 5.885
     - 9.072
     - 5.405
     - 9.753 (ss_hi)
     - -4.753 us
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
     - 1 to 2
     - not judged
     - 1.219
     - not judged
     - 1.092 (fs_lo_hot)
     - 0.0924
     - met
     - every block extracted
   * - path_pm_inner
     - at least 45 deg
     - not judged
     - 103.6
     - not judged
     - 96.54 (sf_lo_cold)
     - 51.54 deg
     - met
     - every block extracted
   * - path_pm_outer
     - at least 45 deg
     - not judged
     - 64.22
     - not judged
     - 64.07 (fs_lo_cold)
     - 19.07 deg
     - met
     - every block extracted
   * - path_undershoot
     - at most 200 mV
     - not judged
     - 144.8
     - not judged
     - 145.4 (sf_lo_hot)
     - 54.62 mV
     - met
     - every block extracted
   * - path_settling
     - at most 10 us
     - not judged
     - 7.348
     - not judged
     - 5.972 (fs_lo_hot)
     - 2.652 us
     - met
     - every block extracted
   * - path_dropout
     - at most 120 mV
     - not judged
     - 69.53
     - not judged
     - 65 (fs_lo_hot)
     - 50.47 mV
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
     - 20.7
     - not judged
     - not judged
     - not judged
     - 79.3 nA
     - met
     - every block extracted
   * - pd_ramp_vout
     - at most 0.1 V
     - 0.03568
     - 0.01728
     - 0.06667
     - 0.06656 (ff_wcs)
     - 0.03333 V
     - met
     - every block extracted
   * - start_step_undershoot
     - at most 200 mV
     - 134.4
     - 154.6
     - 112.6
     - 150.9 (ff_wcs)
     - 45.45 mV
     - met
     - every block extracted
   * - start_step_settling
     - at most 10 us
     - 5.45
     - 8.32
     - 3.987
     - 7.043 (ss_hi)
     - 1.68 us
     - met
     - every block extracted
   * - wake_step_undershoot
     - at most 200 mV
     - 133.3
     - 151.9
     - 112
     - 149.7 (ff_wcs)
     - 48.11 mV
     - met
     - every block extracted
   * - wake_step_settling
     - at most 10 us
     - 5.378
     - 7.894
     - 3.968
     - 6.722 (ss_hi)
     - 2.106 us
     - met
     - every block extracted
   * - pd_high_current
     - at most 10 nA
     - 0.3109
     - 0.03877
     - 3.41
     - 3.406 (ff_wcs)
     - 6.59 nA
     - met
     - every block extracted
   * - pd_glitch_vout
     - at most 27 mV
     - 0.232
     - 0.1529
     - 0.9397
     - 0.6754 (ff_lo)
     - 26.06 mV
     - met
     - every block extracted
   * - pd_pulse_entry
     - at most 0.45 V
     - 0.04786
     - 0.2495
     - 0.01827
     - 0.1916 (ss_hi)
     - 0.2005 V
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
     - 0.2601
     - 0.1584
     - 0.251
     - 0.3285
     - 0.09204
     - 0.7408
   * - pm_inner
     - 56.22
     - 58.08
     - 58.55
     - 56.92
     - 58.99
     - 57.28
     - 58.29
     - 56.35
     - 58.95
     - 57.05
     - 55.39
     - 58.02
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
     - 62.8
     - 63.63
     - 63.48
   * - undershoot
     - 133.6
     - 121.5
     - 140.1
     - 131
     - 129.7
     - 120.2
     - 144.9
     - 135.7
     - 135
     - 125.5
     - 114.7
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
     - 10.69
     - 3.499
     - 5.945
     - 6.11
     - 6.121
     - 5.216
     - 6.23
     - 6.745
     - 6.131
     - 5.888
     - 5.73
     - 6.4
   * - bias_startup
     - 3.915
     - 0
     - 0
     - 2.74
     - 0
     - 2.037
     - 0
     - 2.088
     - 0
     - 1.354
     - 2.16
     - 0
   * - wakeup
     - 10.76
     - 6.112
     - 8.715
     - 7.89
     - 8.134
     - 8.929
     - 8.726
     - 8.505
     - 8.454
     - 7.032
     - 7.474
     - 9.475
   * - model_dc
     - 0.0249
     - 0.0671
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
     - 10.27
     - 7.048
     - 5.395
     - 5.369
     - 9.802
     - 10.3
     - 5.715
     - 5.654
     - 10
     - 10.47
     - 5.946
     - 9.942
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
     - 0.0935
     - 0.1846
     - 0.1473
     - 0.1182
     - 0.1557
     - 0.13
     - 0.1472
     - 0.1165
     - 0.1551
     - 0.128
     - 0.1483
     - 0.1258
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
     - 9.753
     - 7.598
     - 4.641
     - 5.222
     - 7.213
     - 7.508
     - 4.37
     - 2.598
     - 7.284
     - 7.331
     - 4.502
     - 9.23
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
     - 1.092
     - 1.2
     - -
     - -
     - 1.095
     - 1.213
     - -
     - -
     - -
     - -
   * - path_pm_inner
     - -
     - -
     - 103.6
     - 98.76
     - -
     - -
     - 100.6
     - 96.54
     - -
     - -
     - -
     - -
   * - path_pm_outer
     - -
     - -
     - 65.57
     - 64.07
     - -
     - -
     - 65.9
     - 64.59
     - -
     - -
     - -
     - -
   * - path_undershoot
     - -
     - -
     - 140.6
     - 131.5
     - -
     - -
     - 145.4
     - 136.1
     - -
     - -
     - -
     - -
   * - path_settling
     - -
     - -
     - 5.972
     - 5.888
     - -
     - -
     - 5.917
     - 5.942
     - -
     - -
     - -
     - -
   * - path_dropout
     - -
     - -
     - 65
     - 62.27
     - -
     - -
     - 52.57
     - 50.36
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
     - 0.01854
     - 0.06574
     - 0.03575
     - 0.01862
     - 0.03772
     - 0.01999
     - 0.06244
     - 0.04017
     - 0.06335
     - 0.04097
     - 0.01692
     - 0.06656
   * - start_step_undershoot
     - 141.5
     - 121.7
     - 141.6
     - 133.1
     - 130.7
     - 121.9
     - 146.6
     - 138.1
     - 136.2
     - 127.6
     - 115.3
     - 150.9
   * - start_step_settling
     - 7.043
     - 4.481
     - 5.999
     - 5.936
     - 5.224
     - 5.27
     - 5.959
     - 6.046
     - 5.218
     - 5.361
     - 4.679
     - 6.367
   * - wake_step_undershoot
     - 138.7
     - 121.9
     - 140.4
     - 131
     - 130
     - 118.8
     - 146.9
     - 137.6
     - 135.8
     - 125.8
     - 114.2
     - 149.7
   * - wake_step_settling
     - 6.722
     - 4.468
     - 5.943
     - 5.674
     - 5.145
     - 5.092
     - 6.067
     - 6.028
     - 5.225
     - 5.281
     - 4.647
     - 6.195
   * - pd_high_current
     - 0.1095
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
     - 0.39
     - 0.6754
     - 0.3548
     - 0.1155
     - 0.1256
     - 0.3251
     - 0.0312
     - 0.1601
     - 0.1914
     - 0.3341
     - 0.0845
     - 0.2138
   * - pd_pulse_entry
     - 0.1916
     - 0.02392
     - 0.0631
     - 0.1414
     - 0.02563
     - 0.02804
     - 0.07554
     - 0.1167
     - 0.05048
     - 0.0727
     - 0.1551
     - 0.09484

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
     - 0.1518
     - 0.6253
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
     - 0.2232
     - 0.1519
     - 0.6321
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
     - 0.627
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
     - 8.313
     - 12.35
     - 6.091
     - no crossing in this configuration
     - 7.649 us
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
     - 0.6304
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
     - 23,709 um2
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
     - 1,660 um2
     - drawn layout, bounding box, signoff/pd.toml
   * - wenlo
     - 62,892 um2
     - assembled top, bounding box, signoff/top.toml

.. end of area table

Not met or not built
--------------------

These items stand in ``signoff/pending``, with their best figures (run G unless named):

- outer_gain, the project's outer DC loop gain row, at least 42 dB: 30.98 dB worst (fast), 32.26 dB typical. A five-transistor amplifier on sg13_lv stops near 35.9 dB. Three attempts are recorded.
- overload_recovery, the project's 5 us row: 5.88 us typical, 9.07 us slow and 5.40 us fast, 9.75 us worst (ss_hi), missed at eleven of the fifteen corners. Three of the twelve attempts are recorded as the row's records.
- The specification's supply rejection stretch row, at least 20 dB: 4.41 dB worst (slow), 9.02 dB typical.
- The plan's outer unity-gain budget of 25 kHz at slow: 23.95 kHz (loop bench, slow, zero load, every block extracted).
- The plan's 10 us design target for the wake-up time: 11.59 us at slow (wake bench); the 20 us limit is met.
- The plan's area of under 35,000 um2: the top is 62,892 um2.
- The fixes built after the fourth review (the plates that carry the load current to the VIN and VOUT pins, and the power-down buffer's input and entry filter) have not had a review of their own.
- The antenna rules are not run by the sign-off's DRC. ``make antenna`` runs the kit's antenna deck on the whole IP in CI instead, and it reads no violation.
