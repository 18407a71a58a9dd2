Supply rejection, attempt 5: the whole fast share into MC, its shift taken out through MC's well
================================================================================================

Row: psrr, stretch, at least 20 dB at 100 kHz with 1 mA (psrr bench, figure psrr_100k_db).

Change: at 100 kHz the level shift has to drive VG against XCM and XCZ, which end on VOUT, and every entry path reaches VOUT as that current over MC's transconductance. The slow share (XMSL) no longer feeds NL, where the pull-up returned four times it and cancelled most of the fast share, so MC's current at 1 mA rises from 1.15 to 1.5 times its zero-load value to 3.5 to 8.8 times. Two more fast units (XMSO6, XMSO7, seven in all) raise it further. The larger current alone would move VOUT by 57 mV to 79 mV with VCTRL held, so XMSL now pulls MC's own n-well (NW) below VOUT through XRW (275 kohm). The forward body bias lowers MC's threshold by about the VSG that the larger current needs. MC goes from 16/1 um to 32/0.5 um, which keeps it near weak inversion at 6 uA with the same gate area. The inner loop then crosses near 10 MHz at 1 mA, where NL's pole set the margin, so the level shift runs 4:2 and 1:2 (XMN6 added, XMU4 and XMU5 removed) with the PMOS units at 1/0.5 um. XCM moves from 1.26 pF to 1.8 pF and XCZ from 8 pF to 7.46 pF, so their sum and the core's MIM area stay the same.

Run: run B, ``signoff sim signoff/wenlo.toml BENCH --corner CORNERS --schematic --samples 0 -j 2`` with every block as its schematic (the core is not redrawn yet), the loop bench with ``--at iload=0,1e-6,1e-5,1e-4,1e-3``. The inner shift, the boost and the accuracy over 40 samples (``--samples 40``) were run at slow and ff_lo, and the zero-load inner margin over 40 samples at typ, slow and fast. The reference figures come from the same command on the unchanged netlists.

Figures: psrr at 100 kHz 22.80 / 23.25 / 22.60 dB at typ / slow / fast against 10.72 dB and 13.65 dB at slow and fast before, and 21.38 dB to 23.68 dB at the six crossings (fs_lo_hot worst). The inner loop's unity gain at 1 mA goes from 1.89 MHz to 6.84 MHz at slow and from 4.85 MHz to 9.48 MHz at fast. The worst inner margin is 55.3 deg (ss_bcs, zero load), and at 1 mA it is 56.1 deg (sf_hi_cold). The zero-load margin falls by about 3.5 deg at slow (61.8 to 58.2 deg) because of the larger XCM, and its worst over 40 samples is 52.1 deg (slow). The inner shift is 14.1 / 16.3 mV at slow / fast and 20.9 mV worst over 40 samples (ff_lo). VCTRL sits at 0.543 V at slow and 1 mA, 160 mV above the amplifier's output floor. The quiescent current rises from 4.94 uA to 5.31 uA at typ, because NL now carries half of MC's current. The sense loop's ratio to the follower is at most 0.031 (adaptive bench), the accuracy over 40 samples 9.10 mV (ff_lo), the dropout with the supply path 69.4 mV at slow (path bench), and the steps after start-up and wake read at most 136.8 mV and 4.38 us (slow). Overload recovery reads 5.69 / 4.82 / 2.96 us against 3.42 / 12.58 / 4.57 us before. The table below gives run B's rows. Its last column is the worst of the six crossings for psrr, the loop, the step and the shift, and sf_lo_hot alone for the other rows.

Outcome: the row is met at every corner that was run, on the schematic. The project's boost row (1 to 2) no longer fits, because the boost is what buys the rejection. It reads 3.54 to 8.77 over typ, slow, fast and sf_lo_hot, and 3.43 to 11.5 over 40 samples at slow and ff_lo, so the design needs a bound of about 2.5 to 15. With five fast units (boost 2.7 at fast) the row read 19.5 dB at fs_lo_hot. The residual entry is the current through XCM and XCZ, so the rejection follows MC's current at 1 mA. The inner shift is held by one resistor, whose spread from slow to fast (about 2 to 1) is larger than that of the VSG it cancels (about 1.3 to 1), so XRW is a compromise between the two corners. An inner shift below zero at slow costs settling, because the outer loop must then remove it against the amplifier's own tail. The core's layout was not redrawn, so no figure here comes from an extracted core. The power-down, bias, amplifier, model and top-level benches were not run, and neither were noise, start-up, wake-up and load at the crossings other than sf_lo_hot.

.. list-table::
   :header-rows: 1

   * - Row (run B, schematic)
     - typ
     - slow
     - fast
     - Other corners, worst
   * - psrr at 100 kHz
     - 22.80 dB
     - 23.25 dB
     - 22.60 dB
     - 21.38 dB (fs_lo_hot)
   * - psrr at 1 MHz
     - 15.85 dB
     - 14.90 dB
     - 14.70 dB
     - 12.93 dB (ff_lo)
   * - pm_inner, worst of five loads
     - 57.2 deg (0)
     - 58.2 deg (0)
     - 58.2 deg (1 mA)
     - 55.3 deg (ss_bcs, 0)
   * - pm_outer, worst of five loads
     - 65.1 deg (0)
     - 64.8 deg (0)
     - 66.4 deg (0)
     - 64.5 deg (sf_hi_cold, 0)
   * - undershoot
     - 116.7 mV
     - 128.2 mV
     - 98.1 mV
     - 132.5 mV (ff_wcs)
   * - settling
     - 3.75 us
     - 4.06 us
     - 3.57 us
     - 4.15 us (fs_lo_hot)
   * - inner shift
     - 15.2 mV
     - 14.1 mV
     - 16.3 mV
     - 17.1 mV (ss_bcs)
   * - quiescent current
     - 5.31 uA
     -
     -
     -
   * - output noise
     - 133.0 uV
     - 127.9 uV
     - 141.5 uV
     - 144.3 uV (sf_lo_hot)
   * - start-up, worst of 0 and 1 mA
     - 5.60 us
     - 11.29 us
     - 1.98 us
     - 5.98 us (sf_lo_hot)
   * - wake-up, worst case
     - 8.18 us
     - 12.61 us
     - 5.92 us
     - 9.36 us (sf_lo_hot)
   * - boost
     - 5.82
     - 8.77
     - 3.54
     - 4.86 (sf_lo_hot)
   * - output error, 0 to 1 mA
     - 1.13 mV
     - 0.82 mV
     - 2.09 mV
     - 1.48 mV (sf_lo_hot)

The candidates before it, slow / fast on run B unless named:

.. list-table::
   :header-rows: 1

   * - Candidate (schematic, slow / fast)
     - Rejection at 100 kHz
     - Row that failed
   * - before
     - 10.72 / 13.65 dB
     - psrr
   * - slow share removed, no correction
     - 17.60 / 18.23 dB
     - inner shift 79.4 / 56.8 mV
   * - and XMSL on MC's well through 275 kohm
     - 18.80 / 18.38 dB
     - psrr
   * - and MC at 32/0.5 um
     - 21.48 / 21.08 dB
     - inner margin 47.7 deg (fast, 1 mA)
   * - and the level shift at 4:2 and 1:2 with 1/0.5 um PMOS units
     - 21.42 / 21.04 dB
     - psrr 19.54 dB (fs_lo_hot)
   * - level shift at 4:4 and 1:1 instead
     - 21.41 / 21.00 dB
     - quiescent current 6.03 uA (typ)
   * - eight fast units, XRW at 330 kohm, XCM 2 pF
     - 23.88 / 23.24 dB
     - settling 10.42 us (slow)
   * - eight fast units, XRW at 300 kohm, XCM 2 pF
     - 23.91 / 23.23 dB
     - none, but settling 8.56 us (slow) and inner shift 18.6 mV (ff_lo)
   * - seven fast units, XRW at 300 kohm, XCM 2 pF
     - 23.27 / 22.61 dB
     - settling 9.55 us (slow), inner shift at 1 mA -7.2 mV
   * - seven fast units, XRW at 275 kohm, XCM 2 pF
     - 23.26 / 22.61 dB
     - none, but zero-load inner margin 56.6 deg (slow)
   * - the same with XCM 1.6 pF
     - 23.24 / 22.60 dB
     - none, but inner margin 53.4 deg (sf_hi_cold, 1 mA)
   * - the same with XCM 1.8 pF (kept)
     - 23.25 / 22.60 dB
     - none

As built
--------

The core was redrawn with this change and run with every block extracted (run K, ``signoff run signoff/wenlo.toml``, all fifteen corners). Two things differ from run B. XCL (0.1 pF on SDL) is removed, because on the extracted core the well lagged the step by about 2 us, and the uncorrected VSG showed as a 55 mV overshoot and a -10.6 mV tail that took settling at slow to 9.77 us. XRW is drawn as eleven 9 um bars (99 um, about 270 kohm).

.. list-table::
   :header-rows: 1

   * - Row (run K, every block extracted)
     - typ
     - slow
     - fast
     - Crossings, worst
   * - psrr at 100 kHz
     - 25.21 dB
     - 26.66 dB
     - 23.00 dB
     - 21.86 dB (fs_lo_hot)
   * - psrr at 1 MHz
     - 15.97 dB
     - 14.94 dB
     - 14.32 dB
     - 12.72 dB (ff_lo)
   * - pm_inner, worst of five loads
     - 52.0 deg (1 mA)
     - 57.2 deg (0)
     - 50.7 deg (1 mA)
     - 47.9 deg (fs_hi_cold, 1 mA)
   * - pm_inner at zero load over 40 samples
     - 53.0 deg
     - 53.2 deg
     - 57.0 deg
     -
   * - undershoot
     - 135.1 mV
     - 146.8 mV
     - 113.3 mV
     - 151.8 mV (ff_wcs)
   * - settling
     - 4.12 us
     - 3.21 us
     - 4.27 us
     - 5.22 us (fs_lo_hot)
   * - quiescent current
     - 5.31 uA
     -
     -
     -
   * - noise
     - 134.1 uV
     - 129.0 uV
     - 142.4 uV
     - 145.3 uV (sf_lo_hot)
   * - boost
     - 5.85
     - 8.84
     - 3.56
     - 3.52 to 10.67 over 40 samples (ff_lo, slow)
   * - inner shift
     - 15.2 mV
     - 14.2 mV
     - 16.2 mV
     - 20.0 mV over 40 samples (ff_lo)

The stretch row is met at every corner of ``signoff/wenlo.toml`` with every block extracted, and every binding row is met with it.
