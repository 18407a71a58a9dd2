Outer gain, attempt 3: positive feedback in the load
====================================================

Row: outer_gain, at least 42 dB (ea bench, figure outer_gain_db).

Change: a 0.5/60 um PMOS from VOUT into the mirror node with its gate on OUT, cancelling part of the load's conductance; 0.5/30 um and 0.5/120 um also tried.

Run: ``signoff sim signoff/wenlo.toml ea --corner typ,slow,fast --schematic`` for each size.

Figures, typ / slow / fast: 63.1 / 56.5 / 52.8 dB at 0.5/60 um, 30.7 / 32.5 / 29.0 dB at 0.5/30 um, 37.3 / 37.0 dB and no start-up at fast at 0.5/120 um.

Outcome: not kept. The gain peaks sharply at one output level, so the floor reads 0.485 V at slow against the 0.40 V row, and the cancellation rests on matching a 30 um2 device to the load's conductance.
