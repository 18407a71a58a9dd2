Wenlo datasheet
===============

Wenlo is a capacitor-less low-dropout regulator, a hard IP block on IHP SG13G2 built from sg13_lv devices and the kit's resistors and MIM capacitors. It holds a 0.90 V always-on retention rail for a wake-up domain from a 1.08 V to 1.32 V supply, from 0 to 1 mA into up to 100 pF, with no capacitor outside the block, and draws about 5 uA at zero load.

It is a flipped-voltage-follower regulator with a single control transistor. The control transistor's current reaches the pass gate through a current-mirror level shift, so the pass gate can swing up to the supply, and an adaptive mirror senses the pass current and adds it to the pass gate's sink, so the loop stays fast at load and small at zero load. A five-transistor error amplifier holds the output at the reference over the divider's 2/3.

How the figures were made
-------------------------

Every figure in the tables comes from one run of each configuration on this revision's circuits (run H; the CI's run repeats it): ``signoff run signoff/wenlo.toml --only spec`` with every block (``wenlo_pd``, ``wenlo_bias``, ``wenlo_ea``, ``wenlo_core`` and ``wenlo_div``) extracted from its drawn layout, one ``signoff run`` of each drawn block's configuration with that block extracted and the others as schematics, and ``signoff run signoff/top.toml`` with the whole IP extracted from its assembled layout, wires between the blocks included. The CI's ``signoff run`` repeats the same benches. The curves come from ``make plots`` (run Q, ``signoff sim`` with no mismatch, every block extracted) on this revision. The characterisation off the specification's point comes from ``make curves`` (run C, ``signoff sim`` with no mismatch, every block extracted). The Source column says which netlists each figure comes from. A figure from the model says so.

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
     - x = 121.255 um to 121.555 um
   * - VSS
     - ground
     - 0 V
     - ground and substrate
     - x = 123.455 um to 125.455 um
   * - PD
     - input
     - 0 V (run), or VIN - 0.1 V to VIN (power-down), from VIN-domain logic
     - power-down, a MOS gate with 2.9 um2 of gate area and a switching point at 0.43 to 0.51 of VIN at every corner
     - x = 122.355 um to 122.655 um

Every pin is a Metal3 bar that ends on the cell's upper edge, so you reach every pin on Metal3 from above the cell. The LEF abstract (``build/lef/wenlo.lef``, written by ``make layout``) gives each pin 1 um deep, obstructs every other layer over the cell, and carries the gate area that VREF and PD reach (ANTENNAGATEAREA) for your router's antenna check. Positions are from the cell's lower-left corner, which is the GDS cell's origin. The cell is 233.67 um wide and 273.36 um high, so the pins lie at y = 272.36 um to 273.36 um. VSS also ties the substrate inside every block.

VIN and VOUT are 16 um wide because each is the top of a Metal3 plate that runs straight down to the pass device's rail. Connect them with wires that carry 1 mA within your own current-density rules and add no more drop than you can spare.

Integration
-----------

The load current runs from the VIN pin through its plate, 66 Via2s and a 1 um Metal2 rail to the pass fingers, and back out through the VOUT rail and plate. From each pin to the farthest pass finger the drawn path is 2.04 ohm (VIN) and 2.07 ohm (VOUT) with the process specification's high-resistance sheet, contact and via figures, printed by ``layout/wenlo_core.py``. No track, via or contact of the path carries more than 0.25 of its current limit at 1 mA. The path bench lumps these resistances between the pins and the IP. At slow and 1 mA the output at the VOUT pin then sits 2 mV below the regulated node, and the dropout is 83.5 mV, 58.7 mV to 75.5 mV at the 1.08 V fs and sf crossings (path bench, run H, every block extracted). The dropout is the supply less the output at the pins where the output has fallen 1% on a slow ramp down from 1.32 V at 1 mA.

PD must come from logic powered from VIN. Its high level must be VIN - 0.1 V or above, where the buffer draws at most 3.41 nA at any corner (pd bench, run H). The buffer stays within 10 nA down to VIN - 0.22 V at fast, its worst corner. A PD held at 0.9 V makes the buffer draw up to 174 nA at fast, and a PD derived from VOUT is not allowed, because power-down pulls VOUT to VSS and would remove its own supply.

PD's entry is filtered, so a glitch on PD does not lose the retained rail. A PD pulse must last 237 ns to 427 ns, depending on the corner, before the block powers down (pd_pulse bench, run H, at half height through 1 kohm). Pulses of 150 ns and 200 ns move VOUT by at most 1.37 mV at 1 mA and 100 pF, and a 0.5 us pulse powers the block down at every corner. The release is not filtered, and PD's falling edge reaches the blocks within 20 ns.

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
- The output rises within 20 us after a supply ramp of 10 us, at 0 and 1 mA. It overshoots to at most 0.905 V during that start-up before it settles (run Q, start bench, no load, slow).
- A load step from 0 to 1 mA in 1 us dips the output by at most 149 mV at any corner (run H, step bench, ff_wcs), and it recovers with an overshoot to at most 0.956 V (run Q, step bench, slow).
- After an overload of 5 mA, the output returns within 3% in 2.76 us at typical and takes up to 13.01 us at slow and 9.09 us at the crossings (fs_lo_cold) (recover bench, run H), which is beyond the project's 5 us row. Keep overloads out of the retention window.
- Supply rejection at 100 kHz with 1 mA is 11.1 dB to 13.5 dB at every corner and crossing (psrr bench, run H), under the specification's 20 dB stretch row; it is 32.9 dB to 44.6 dB at 10 kHz and 4.4 dB to 7.4 dB at 1 MHz (see Curves). Keep supply ripple near 100 kHz and above off VIN.
- Drive PD high from VIN-domain logic to power the block down (see Integration). The supply current then falls to 20.7 nA at typical (wake bench, run H), the pass gate is held at VIN and VOUT is pulled to VSS. After PD falls, VOUT is within 3% of 0.90 V in at most 7.52 us at typical, 11.13 us at slow and 5.54 us at fast, 10.72 us worst at the crossings, at 0 and 1 mA after pulses of 0.5 us, 5 us and 1 ms (wake bench, run H, every block extracted). A load step of 1 mA 20 us after the wake dips VOUT by at most 152 mV and settles within 6.58 us (wake_step bench, run H). Held high through a supply ramp, PD keeps VOUT under 0.059 V. The block has no logic.

Specification rows
------------------

One table holds every row of ``signoff/wenlo.toml``, the specification's and the project's own, and one table each holds the row of a drawn block's configuration and of ``signoff/top.toml``. Typical, slow and fast give the worst over the row's loads and samples at that corner; the crossing column gives the worst of the twelve crossings, with its name. The margin is the distance from the worst figure over every corner to the nearer bound, in the row's unit, negative where the row is missed. Figures are in the unit of the row's limit. The tables below the main ones give every crossing. They are generated by ``doc/tools/datasheet.py`` (``make datasheet``) from run H's ``values.csv``.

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
     - 0.3018
     - not judged
     - not judged
     - not judged
     - 29.7 mV
     - met
     - every block extracted
   * - function
     - at most 30 mV
     - 0.3018
     - 0.2038
     - 0.8367
     - 0.9254 (ff_wcs)
     - 29.07 mV
     - met
     - every block extracted
   * - accuracy
     - at most 30 mV
     - 6.854
     - 6.589
     - 7.891
     - not judged
     - 22.11 mV
     - met
     - every block extracted
   * - iq
     - at most 6 uA
     - 4.935
     - not judged
     - not judged
     - not judged
     - 1.065 uA
     - met
     - every block extracted
   * - pm_inner
     - at least 45 deg
     - 58.73
     - 60.26
     - 57.59
     - 55.85 (sf_hi_cold)
     - 10.85 deg
     - met
     - every block extracted
   * - pm_outer
     - at least 45 deg
     - 62.53
     - 62.56
     - 63.3
     - 61.78 (fs_hi_cold)
     - 16.78 deg
     - met
     - every block extracted
   * - undershoot
     - at most 200 mV
     - 132.1
     - 143.1
     - 112.5
     - 148.7 (ff_wcs)
     - 51.3 mV
     - met
     - every block extracted
   * - settling
     - at most 10 us
     - 4.858
     - 6.345
     - 3.54
     - 6.106 (ss_hi)
     - 3.655 us
     - met
     - every block extracted
   * - startup
     - at most 20 us
     - 5.424
     - 10.12
     - 0
     - 8.144 (ss_hi)
     - 9.883 us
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
     - 7.517
     - 11.13
     - 5.541
     - 10.72 (ss_hi)
     - 8.869 us
     - met
     - every block extracted
   * - model_dc
     - at most 5 mV
     - 0.0226
     - 0.0179
     - 0.0574
     - 0.0557 (ff_wcs)
     - 4.943 mV
     - met
     - model against the extracted blocks
   * - psrr
     - at least 20 dB
     - 12.7
     - 11.12
     - 13.47
     - 11.07 (fs_lo_hot)
     - -8.931 dB
     - stretch, missed
     - every block extracted
   * - noise
     - at most 150 uV
     - 134.9
     - 128.6
     - 144.5
     - 146.6 (sf_lo_hot)
     - 3.4 uV
     - stretch, met
     - every block extracted
   * - inner_shift
     - at most 25 mV
     - 12.17
     - 13.73
     - 6.988
     - 15.95 (ss_hi)
     - 9.046 mV
     - met
     - every block extracted
   * - adaptive_loop
     - at most 0.5
     - 0.02083
     - 0.0923
     - 0.0103
     - 0.09773 (fs_lo_hot)
     - 0.4023
     - met
     - every block extracted
   * - mc_boost
     - 1 to 2
     - 1.361
     - 1.502
     - 1.153
     - 1.145 (ff_lo)
     - 0.1451
     - met
     - every block extracted
   * - mc_boost_mismatch
     - 1 to 2
     - not judged
     - 0.9236
     - not judged
     - 0.9625 (ff_lo)
     - -0.07636
     - missed, out of reach
     - every block extracted
   * - inner_shift_mismatch
     - at most 25 mV
     - not judged
     - 18.42
     - not judged
     - 10.02 (ff_lo)
     - 6.583 mV
     - met
     - every block extracted
   * - pm_inner_zero_load_mismatch
     - at least 45 deg
     - 54.32
     - 54.63
     - 57.58
     - not judged
     - 9.321 deg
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
     - 2.756
     - 13.01
     - 4.685
     - 9.093 (fs_lo_cold)
     - -8.015 us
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
     - 1.499
     - not judged
     - 1.241 (fs_lo_hot)
     - 0.2413
     - met
     - every block extracted
   * - path_pm_inner
     - at least 45 deg
     - not judged
     - 102.8
     - not judged
     - 95.7 (sf_lo_cold)
     - 50.7 deg
     - met
     - every block extracted
   * - path_pm_outer
     - at least 45 deg
     - not judged
     - 66.7
     - not judged
     - 65.69 (fs_lo_cold)
     - 20.69 deg
     - met
     - every block extracted
   * - path_undershoot
     - at most 200 mV
     - not judged
     - 143.6
     - not judged
     - 144.4 (sf_lo_hot)
     - 55.59 mV
     - met
     - every block extracted
   * - path_settling
     - at most 10 us
     - not judged
     - 6.356
     - not judged
     - 5.134 (sf_lo_cold)
     - 3.644 us
     - met
     - every block extracted
   * - path_dropout
     - at most 120 mV
     - not judged
     - 83.47
     - not judged
     - 75.5 (fs_lo_hot)
     - 36.53 mV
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
     - 20.68
     - not judged
     - not judged
     - not judged
     - 79.32 nA
     - met
     - every block extracted
   * - pd_ramp_vout
     - at most 0.1 V
     - 0.0295
     - 0.0136
     - 0.05851
     - 0.05857 (ff_lo)
     - 0.04143 V
     - met
     - every block extracted
   * - start_step_undershoot
     - at most 200 mV
     - 133.1
     - 152.8
     - 112.6
     - 150.9 (ff_wcs)
     - 47.23 mV
     - met
     - every block extracted
   * - start_step_settling
     - at most 10 us
     - 4.865
     - 6.603
     - 3.54
     - 6.287 (ss_hi)
     - 3.397 us
     - met
     - every block extracted
   * - wake_step_undershoot
     - at most 200 mV
     - 132.7
     - 152.1
     - 112.6
     - 149.5 (ff_wcs)
     - 47.89 mV
     - met
     - every block extracted
   * - wake_step_settling
     - at most 10 us
     - 4.825
     - 6.581
     - 3.537
     - 6.184 (ss_hi)
     - 3.419 us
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
     - 0.0955
     - 0.2053
     - 1.372
     - 0.8521 (ff_lo)
     - 25.63 mV
     - met
     - every block extracted
   * - pd_pulse_entry
     - at most 0.45 V
     - 0.04305
     - 0.2366
     - 0.01789
     - 0.1757 (ss_hi)
     - 0.2134 V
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
     - 0.2553
     - 0.8426
     - 0.7484
     - 0.2482
     - 0.7437
     - 0.2495
     - 0.4166
     - 0.187
     - 0.4206
     - 0.1899
     - 0.2048
     - 0.9254
   * - pm_inner
     - 59.72
     - 59.2
     - 59.83
     - 58.22
     - 58.55
     - 56.25
     - 59.4
     - 57.52
     - 58.11
     - 55.85
     - 56.73
     - 56.5
   * - pm_outer
     - 62.48
     - 63.54
     - 63.73
     - 61.85
     - 63.6
     - 61.78
     - 63.78
     - 62.18
     - 63.62
     - 62.09
     - 63.14
     - 62.77
   * - undershoot
     - 133.4
     - 120.8
     - 138.6
     - 129.9
     - 129.3
     - 120.1
     - 143.9
     - 134.7
     - 134.4
     - 124.9
     - 113.8
     - 148.7
   * - settling
     - 6.106
     - 3.838
     - 4.918
     - 5.041
     - 4.626
     - 4.804
     - 4.944
     - 5.122
     - 4.645
     - 4.876
     - 4.064
     - 5.62
   * - startup
     - 8.144
     - 2.759
     - 5.572
     - 5.763
     - 5.32
     - 4.726
     - 5.948
     - 6.426
     - 5.581
     - 5.365
     - 5.323
     - 6.111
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
     - 10.72
     - 5.993
     - 8.468
     - 7.368
     - 7.969
     - 9.679
     - 8.62
     - 8.422
     - 8.325
     - 6.986
     - 6.974
     - 9.379
   * - model_dc
     - 0.0188
     - 0.0538
     - 0.0322
     - 0.0277
     - 0.0352
     - 0.0292
     - 0.0169
     - 0.0182
     - 0.0181
     - 0.0191
     - 0.0148
     - 0.0557
   * - psrr
     - 13.12
     - 12.27
     - 11.07
     - 11.64
     - 12.66
     - 13.28
     - 11.48
     - 12.01
     - 12.89
     - 13.47
     - 11.51
     - 12.73
   * - noise
     - 126.4
     - 145.2
     - 145.9
     - 128.9
     - 144.8
     - 127
     - 146.6
     - 129.4
     - 145.5
     - 127.6
     - 129.4
     - 142
   * - inner_shift
     - 15.95
     - 6.565
     - 9.939
     - 11.46
     - 11.27
     - 13.15
     - 10.09
     - 12.12
     - 10.89
     - 13.3
     - 7.92
     - 13.61
   * - adaptive_loop
     - 0.01232
     - 0.07236
     - 0.09773
     - 0.08287
     - 0.0118
     - 0.01138
     - 0.08656
     - 0.07306
     - 0.01151
     - 0.01128
     - 0.07431
     - 0.0114
   * - mc_boost
     - 1.588
     - 1.145
     - 1.243
     - 1.388
     - 1.274
     - 1.446
     - 1.245
     - 1.411
     - 1.263
     - 1.45
     - 1.243
     - 1.355
   * - mc_boost_mismatch
     - -
     - 0.9625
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
     - 10.02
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
     - 8.6
     - 3.863
     - 2.32
     - 9.093
     - 6.187
     - 6.604
     - 1.017
     - 4.279
     - 6.253
     - 6.273
     - 6.907
     - 7.992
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
     - 1.241
     - 1.386
     - -
     - -
     - 1.244
     - 1.409
     - -
     - -
     - -
     - -
   * - path_pm_inner
     - -
     - -
     - 105.3
     - 98.94
     - -
     - -
     - 101.2
     - 95.7
     - -
     - -
     - -
     - -
   * - path_pm_outer
     - -
     - -
     - 66.74
     - 65.69
     - -
     - -
     - 67
     - 66.1
     - -
     - -
     - -
     - -
   * - path_undershoot
     - -
     - -
     - 139.2
     - 130.4
     - -
     - -
     - 144.4
     - 135.1
     - -
     - -
     - -
     - -
   * - path_settling
     - -
     - -
     - 4.934
     - 5.053
     - -
     - -
     - 4.96
     - 5.134
     - -
     - -
     - -
     - -
   * - path_dropout
     - -
     - -
     - 75.5
     - 73.24
     - -
     - -
     - 60.61
     - 58.66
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
     - 0.01402
     - 0.05857
     - 0.02905
     - 0.01472
     - 0.02976
     - 0.01514
     - 0.05476
     - 0.03558
     - 0.0546
     - 0.03573
     - 0.01455
     - 0.05567
   * - start_step_undershoot
     - 140
     - 120.9
     - 139.7
     - 131.4
     - 130.2
     - 121.1
     - 145.2
     - 136.7
     - 135.5
     - 126.3
     - 114.2
     - 150.9
   * - start_step_settling
     - 6.287
     - 3.835
     - 4.927
     - 5.049
     - 4.634
     - 4.805
     - 4.957
     - 5.147
     - 4.651
     - 4.889
     - 4.052
     - 5.705
   * - wake_step_undershoot
     - 138.7
     - 121.4
     - 140.1
     - 130.3
     - 129.3
     - 118.5
     - 145.8
     - 136.3
     - 135.8
     - 125.3
     - 113.5
     - 149.5
   * - wake_step_settling
     - 6.184
     - 3.832
     - 4.917
     - 4.973
     - 4.599
     - 4.689
     - 4.992
     - 5.146
     - 4.663
     - 4.837
     - 4.042
     - 5.568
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
     - 0.2573
     - 0.8521
     - 0.3854
     - 0.1155
     - 0.3662
     - 0.1659
     - 0.0569
     - 0.1603
     - 0.0515
     - 0.1918
     - 0.0735
     - 0.4537
   * - pd_pulse_entry
     - 0.1757
     - 0.02196
     - 0.03481
     - 0.06417
     - 0.02474
     - 0.02612
     - 0.06594
     - 0.1061
     - 0.04745
     - 0.06659
     - 0.09632
     - 0.08504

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
     - 0.3004
     - 0.2044
     - 0.8319
     - no crossing in this configuration
     - 29.17 mV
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
     - 0.3018
     - 0.2039
     - 0.8367
     - no crossing in this configuration
     - 29.16 mV
     - met
     - whole IP extracted from the assembled top


.. end of top table

Model
~~~~~

The model row (model_dc) compares the Python error-budget model, whose parameters come from block benches at the same corner, with the transistors' DC output from 0 to 1 mA. The model splits the untrimmed error into four worst-case terms. At typical these read 6.30 mV of amplifier offset (systematic -0.05 mV and 1.42 mV sigma at the input), 3.86 mV of divider mismatch, 0.26 mV of load regulation and 0.005 mV of supply, 10.42 mV in all against the specification's 30 mV (model bench, typical, every block extracted, ``signoff sim`` on run F's sources). The model's 3-sigma accuracy over 1,000 draws is 6.47 mV at typical, 6.26 mV at slow and 7.74 mV at fast, against 7.04 mV, 6.81 mV and 7.88 mV from the 40 transistor samples (``make mismatch`` on the revision before the blocks were drawn, design notes). Run F's 40 samples with every block extracted give 5.93 mV, 5.58 mV and 6.49 mV.

Curves
------

Output against load at every corner (run Q, load bench):

.. image:: plots/vout_load.png

Load step from 0 to 1 mA in 1 us at every corner (run Q, step bench):

.. image:: plots/load_step.png

Inner and outer loop gains at zero load and at 1 mA, typical, slow and fast (run Q, loop bench, Tian probes at the pass gate and the control gate):

.. image:: plots/loop_gain.png

Start-up after a 10 us supply ramp, every corner (run Q, start bench):

.. image:: plots/startup.png

Supply rejection against frequency with 1 mA and 100 pF, typical, slow and fast (run Q, psrr bench; the triangle marks the specification's 20 dB stretch row at 100 kHz, which is missed):

.. image:: plots/psrr.png

Layout of the assembled top (``make layout-png``). The core is on the left, the channel of trunks in the middle, and the amplifier with the power-down buffer and the bias block with the divider in two tiers on the right:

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
     - 279 / 282 / 264 mV
     - 4.33 / 5.83 / 2.95 us
     - characterisation only
   * - 0.3 us
     - 100 pF
     - 199 / 205 / 180 mV
     - 4.49 / 5.98 / 3.14 us
     - characterisation only
   * - 1 us
     - 100 pF
     - 132 / 143 / 112 mV
     - 4.86 / 6.34 / 3.54 us
     - the specification's step row
   * - 3 us
     - 100 pF
     - 87 / 100 / 72 mV
     - 5.92 / 7.33 / 4.74 us
     - characterisation only
   * - 1 us
     - 10 pF
     - 144 / 149 / 125 mV
     - 4.86 / 6.34 / 3.55 us
     - characterisation only
   * - 1 us
     - 30 pF
     - 142 / 150 / 121 mV
     - 4.86 / 6.34 / 3.55 us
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
     - 61.9 mV
     - 78.2 mV
     - 47.9 mV
   * - Line regulation
     - 1.08 V to 1.32 V, 1 mA
     - 0.128 mV/V
     - 0.214 mV/V
     - 0.115 mV/V
   * - Line regulation
     - 1.08 V to 1.32 V, no load
     - -0.005 mV/V
     - 0.002 mV/V
     - 0.062 mV/V
   * - Load regulation
     - 0 to 1 mA, the corner's supply
     - 0.298 mV/mA
     - 0.319 mV/mA
     - 0.199 mV/mA

.. end of curves table

Undershoot and settling against the load edge at 100 pF, typical, slow and fast (run C, step bench; the squares mark the specification's point and the dotted lines the rows' limits):

.. image:: plots/step_edge.png

Undershoot and settling against the load capacitance with a 1 us edge, typical, slow and fast (run C, step bench):

.. image:: plots/step_cap.png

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
     - 25,189 um2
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
     - 63,876 um2
     - assembled top, bounding box, signoff/top.toml

.. end of area table

Not met or not built
--------------------

These items stand in ``signoff/pending``, with their best figures (run H unless named):

- outer_gain, the project's outer DC loop gain row, at least 42 dB: 30.98 dB worst (fast), 32.26 dB typical. A five-transistor amplifier on sg13_lv stops near 35.9 dB. Three attempts are recorded.
- overload_recovery, the project's 5 us row: 2.76 us typical, 13.01 us slow and 4.68 us fast, missed at nine of the fifteen corners. Three of the twelve attempts are recorded as the row's records.
- mc_boost_mismatch, the project's boost row over 40 mismatch samples at slow and at ff, 1.08 V, 70 C, 1 to 2: 0.924 to 1.701 at slow and 0.962 to 1.228 at ff_lo, two samples below 1. Three attempts are recorded.
- The specification's supply rejection stretch row, at least 20 dB: 11.1 dB worst (slow and fs_lo_hot), 12.7 dB typical. Ending the 8 pF branch on VIN reached 22.4 dB at slow but broke the inner margin at light load; three attempts are recorded.
- The plan's outer unity-gain budget of 25 kHz at slow: 24.43 kHz (loop bench, slow, zero load, every block extracted).
- The plan's 10 us design target for the wake-up time: 11.13 us at slow (wake bench); the 20 us limit is met.
- The plan's area of under 35,000 um2: the top is 63,876 um2.
- The fixes built after the fourth review (the plates that carry the load current to the VIN and VOUT pins, the power-down buffer's input and entry filter, and the supply-rejection changes to the core) have not had a review of their own.
- The antenna rules are not run by the sign-off's DRC. ``make antenna`` runs the kit's antenna deck on the whole IP in CI instead, and it reads no violation.
