Overload recovery, attempt 1: an overvoltage pull-down on the amplifier's output
================================================================================

Row: overload_recovery, at most 5 us (recover bench, figure recover_us).

Change: a pull-down on OUT that acts when FB passes the reference by a few percent, with short detector mirrors, a limit from a copy of MC's current, and a VOUT discharge on the same line, in the variants that the design notes list (bang-bang, 8x and 32x mirrors, limits at four to half times, discharges of 8/1 um to 32/1 um, a feed-forward to the detector input, a clamp to the mirror node plus one VSG).

Run: ``signoff sim signoff/wenlo.toml recover --corner typ,slow,fast --schematic`` for each variant, on the earlier core.

Figures at slow: 25.8 us with no pull-down, 12.0 us to 24.2 us with the variants, 13.9 us for the limit at two times with an 8/1 um discharge.

Outcome: missed at slow. VCTRL is driven to VIN during the overload, and the pull-down's delay through the FB filter lets VOUT overshoot after the release.
