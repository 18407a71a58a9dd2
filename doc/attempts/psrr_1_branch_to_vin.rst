Supply rejection, attempt 1: the 8 pF branch on VIN
===================================================

Row: psrr, stretch, at least 20 dB at 100 kHz with 1 mA (psrr bench, figure psrr_100k_db).

Change: on top of the sense drain held at VOUT's level by a diode on VOUT and the dynamic sink's twin (both kept in the design), the 8 pF branch's far end moved from VOUT to VIN with XRZ at 220 kohm, Cm 1.26 pF, five fast sense units and a slow share of 1.02 units. VG then follows the supply's ripple through the branch, and the level shift no longer has to drive it against VOUT.

Run: ``signoff run signoff/wenlo.toml`` with every block extracted (run H1 in the design notes), and run R on the schematic core before it.

Figures: psrr 25.73 / 22.40 / 28.46 dB at typ / slow / fast, 23.97 dB to 26.52 dB at the crossings, every corner over 20 dB. But pm_inner at 10 uA and 100 uA fell to 25.5 deg (fast, 100 uA) and was under 45 deg in 31 of its 75 points; on the schematic core 31.2 deg to 43.0 deg at typ, fast and ss_hi. Run R had checked the margin only at zero load and 1 mA.

Outcome: missed on a binding row. With the branch to VIN, VG's dominant pole is to AC ground instead of a Miller pole, the pass gate and the output make two poles at light load, and the output's pole at 10 uA to 100 uA lies near the inner loop's unity gain (0.75 MHz to 2.8 MHz). A larger XRZ raises the loop's gain above the branch's zero, so the 220 kohm that kept the zero-load margin made the light-load margin worse. Not kept.
