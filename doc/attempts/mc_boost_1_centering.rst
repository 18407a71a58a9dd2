Boost over mismatch, attempt 1: centring the sense shares
=========================================================

Row: mc_boost_mismatch, MC's current at 1 mA over zero load between 1 and 2 in each of 40 fixed-seed samples at slow and at ff, 1.08 V, 70 C (load bench, figure boost).

Change: with the sense drain at VOUT's level, the fast share into the VG sink and the slow share into the level shift set the boost, (fast - 4 x slow) / 24 of the sense current over MC's zero-load current. The shares were set to fast 5.25 or 5 units and slow 1.0, 1.01, 1.02, 1.05 or 1.1 units.

Run: run R (schematic core, every other block extracted, ``signoff sim`` load bench at slow and ff_lo with the row's 40 samples), then the built core extracted (``signoff sim signoff/wenlo.toml load --corner slow,ff_lo``).

Figures, slow nominal (range over 40 samples) and ff_lo: fast 5.25, slow 1.0: 1.87 (1.52 to 2.34); fast 5, slow 1.0: 1.58 (1.30 to 2.08), ff_lo 1.18 (1.10 to 1.34); slow 1.02: 1.46 (1.18 to 1.95), 1.15 (1.06 to 1.31); slow 1.05: 1.28 (0.97 to 1.78), 1.09 (1.01 to 1.25); slow 1.1 as a series pair: 0.85. Extracted, with the twin's half mirror and the slow share at one unit: 1.50 (0.92 to 1.70), ff_lo 1.15 (0.96 to 1.23).

Outcome: missed. The nominal can be centred, but the spread at slow (about -0.6 to +0.4 around the nominal) is wider than the window that the ff_lo corner leaves, since MC's zero-load current is set by the bias and the sink's units while the sense share is set by the load, and their ratio moves by about 3 times from slow to ff_lo.
