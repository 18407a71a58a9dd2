Boost over mismatch, attempt 2: a larger level-shift pull-up
============================================================

Row: mc_boost_mismatch, MC's current at 1 mA over zero load between 1 and 2 in each of 40 fixed-seed samples at slow and at ff, 1.08 V, 70 C (load bench, figure boost).

Change: the level shift's PMOS mirror XMU (1:4), which returns four times the slow share into VG, from 1/1 um units to 2/2 um (four times the area, half the threshold spread), since the net share is the small difference of the fast share and four times the slow one.

Run: run R, load bench at slow with 40 samples, with and without the change (fast share 5.25 units, slow share one unit).

Figures: boost at slow 1.84 to 2.61 (sigma 0.206) with the larger pull-up, against 1.77 to 2.57 (sigma 0.214) without; MC's zero-load current 0.44 uA to 0.77 uA against 0.43 uA to 0.80 uA.

Outcome: missed; the spread barely moved, so the pull-up's mismatch is not what sets it. The level shift's NMOS mirror could not be enlarged in the same way, because the load bench reads MC's current through bench-side copies of its diode units.
