Supply rejection, attempt 3: the branch split between VIN and VOUT
==================================================================

Row: psrr, stretch, at least 20 dB at 100 kHz with 1 mA (psrr bench, figure psrr_100k_db).

Change: attempt 1's core with the 8 pF branch split into two, one part ending on VIN and one on VOUT, so a Miller part keeps the light-load margin: 4 pF at 220 kohm to VIN with 4 pF at 75 kohm to VOUT (s1); 5.3 pF at 220 kohm to VIN with 2.7 pF at 220 kohm to VOUT (s2); 4 pF at 75 kohm to VIN with 4 pF at 220 kohm to VOUT (s3).

Run: run R, loop bench at iload 0, 10 uA and 100 uA (no mismatch) at typ, fast, ss_hi and slow, and the entry bench at typ and slow.

Figures, psrr typ / slow and the worst inner margin: s1 16.9 / 13.1 dB, 51.5 deg (zero load); s2 19.4 / 16.1 dB, 47.1 deg (ss_hi, 10 uA); s3 18.0 / 14.7 dB, 52.5 deg (zero load).

Outcome: missed. Every part of the branch that ends on VOUT draws the ripple's current from the level shift again, and every part on VIN takes margin at light load; no split reaches 20 dB at slow with the margin that the extracted core needs. The design keeps the whole branch on VOUT and the sense and dynamic-sink fixes.
