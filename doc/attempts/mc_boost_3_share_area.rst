Boost over mismatch, attempt 3: a larger slow-share unit
========================================================

Row: mc_boost_mismatch, MC's current at 1 mA over zero load between 1 and 2 in each of 40 fixed-seed samples at slow and at ff, 1.08 V, 70 C (load bench, figure boost).

Change: the slow share XMSL, a single 1/4 um unit, drawn as four units in two series pairs (four times the area, the same size), alone and together with attempt 2's larger pull-up.

Run: run R, load bench at slow with 40 samples (fast share 5.25 units).

Figures: boost at slow 2.07 to 2.78 (sigma 0.172) with the larger slow share, 2.13 to 2.80 (sigma 0.165) with both, against 1.77 to 2.57 (sigma 0.214) without; the nominal rose from 2.08 to 2.30 because the series pairs carry a little more than one unit.

Outcome: missed. The spread fell by about a fifth, less than the window needs, and the series pairs moved the nominal. MC's zero-load current, set by the bias current and the sink's units, spreads by about 25% at slow and sets most of the boost's spread. Not kept.
