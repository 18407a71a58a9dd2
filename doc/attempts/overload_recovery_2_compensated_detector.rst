Overload recovery, attempt 2: a detector compensated for the FB filter
======================================================================

Row: overload_recovery, at most 5 us (recover bench, figure recover_us).

Change: the pull-down's detector input fed from VOUT through 0.66 pF with 0.3 pF to VSS, or 1.35 pF with 0.6 pF, and 4.4 Mohm from INN, so it sees VOUT without the FB filter's delay.

Run: ``signoff sim signoff/wenlo.toml recover --corner typ,slow,fast --schematic``, on the core with the split sense share.

Figures, typ / slow / fast: 6.29 / 15.62 / 4.92 us and 6.12 / 14.82 / 4.91 us.

Outcome: not kept. The pull-down now starts at the release, but VG overshoots to 1.0 V at slow and the core's VG sink brings it back at about 0.06 V/us, so VOUT dips to 0.85 V. It costs about 2 pF of cap_cmim and 4.4 Mohm.
