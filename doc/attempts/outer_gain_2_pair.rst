Outer gain, attempt 2: the pair's inversion level and length
=============================================================

Row: outer_gain, at least 42 dB (ea bench, figure outer_gain_db).

Change: the input pair at 0.4/30, 2/30 and 0.8/60 um, against the 0.8/30 um of the design.

Run: ``signoff sim signoff/wenlo.toml ea --corner typ,slow,fast --schematic`` for each size.

Figures, typ / slow / fast: 32.0 / 32.6 / 30.5 dB, 30.7 / 30.9 / 30.2 dB and 32.6 / 33.0 / 31.2 dB.

Outcome: missed. The weaker pair raises the tail node and the output floor (0.41 V at slow, against the 0.40 V row), and 0.8/60 um lowers the pair's gm by a quarter and the outer unity gain with it.
