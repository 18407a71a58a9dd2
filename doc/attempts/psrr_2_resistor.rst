Supply rejection, attempt 2: the branch on VIN with a smaller resistor or a capacitor to VIN
===========================================================================================

Row: psrr, stretch, at least 20 dB at 100 kHz with 1 mA (psrr bench, figure psrr_100k_db).

Change: attempt 1's core with XRZ at 75 kohm or 40 kohm, or with 1 pF or 2 pF from VG straight to VIN beside the branch (XRZ 150 kohm or 220 kohm).

Run: run R, ``signoff sim`` with the core's schematic in place of its layout and every other block extracted, loop bench at iload 0, 10 uA and 100 uA (no mismatch) at typ, fast, ss_hi and slow, and the entry bench.

Figures, inner margin at 10 uA / 100 uA, worst of typ, fast and ss_hi: 75 kohm 49.8 / 48.2 deg; 40 kohm 45.6 / 53.6 deg with 40.0 deg at zero load (slow) and psrr 17.8 dB at slow; 1 pF to VIN 24.3 / 27.0 deg and 2 pF to VIN 21.1 / 22.8 deg, both at 220 kohm (at 150 kohm, 29.4 / 30.6 deg and 25.5 / 25.9 deg). The extracted core read about 10 deg less than the schematic at these loads in attempt 1 (25.5 against 35.3 deg at fast and 100 uA).

Outcome: missed. A smaller resistor trades the light-load margin against the zero-load margin and the rejection, and no value keeps 45 deg on the extracted core at all three loads; a capacitor to VIN lowers the margin further, since it deepens VG's pole to AC ground. Not kept.
