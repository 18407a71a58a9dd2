Overload recovery, attempt 3: a clamp on a starved copy of MC
=============================================================

Row: overload_recovery, at most 5 us (recover bench, figure recover_us).

Change: a copy of MC on VOUT loaded by an eighth of IB pulls the control gate down once MC draws less than that, so VCTRL stays one starved VSG below VOUT through the overload and MC conducts at the release; with the pull-down's output at a quarter (0.5/16 um) and the core's extra fast share cut to a quarter unit.

Run: ``signoff sim signoff/wenlo.toml recover --corner typ,slow,fast --schematic``, and the same without ``--schematic`` for the extracted core, on the present design.

Figures, typ / slow / fast: 2.54 / 8.47 / 4.69 us on the schematic, 2.54 / 10.05 / 4.71 us on the extracted core. VOUT peaks at 0.93 V at slow, against 1.08 V on the first cut.

Outcome: kept, still missed at slow. VG overshoots towards VIN after the release and the core's VG sink of about 0.6 uA returns it at about 0.05 V/us, and at ss, 1.32 V, 0 C VCTRL sits 44 mV lower at 5 mA than at zero load. Both causes sit in the core.
