Supply rejection, attempt 6: the supply fed forward into the slow sense share
=============================================================================

Row: psrr, stretch, at least 20 dB at 100 kHz with 1 mA (psrr bench, figure psrr_100k_db).

Change: a 0.07 pF capacitor XCF from VIN to SDL, the gate of the slow share XMSL. Above XRL's corner SDL rises with the supply, XMSL draws more from NL, and the pull-up returns four times that current into VG, roughly in phase with the current that Cm and the 8 pF branch need to move VG against VOUT. Without it, MC supplies that current and VOUT carries it as an error. XCL, the slow share's capacitor to VSS, shrinks from 0.1 pF to 0.05 pF so that the two together keep SDL's time constant near 0.5 us. Cm (XCM) shrinks from 1.26 pF to 0.89 pF. The 8 pF branch stays on VOUT at 75 kohm, and no device is added apart from XCF. The core's MIM capacitance falls by about 0.35 pF.

Run: ``signoff sim signoff/wenlo.toml BENCH --schematic --samples 0 -j 2`` with every block as a schematic (runs B_* in the core's clone): psrr at all fifteen corners; loop at iload 0, 1 uA, 10 uA, 100 uA and 1 mA and step at typ, slow, fast, ss_hi, ff_lo, fs_lo_hot, sf_hi_cold, ss_bcs and ff_wcs; iq at typ, slow and fast; noise at typ, slow, fast and sf_lo_hot; start, wake, load, shift, adaptive, start_step and wake_step at typ, slow and fast; psrr with ``--samples 5`` at slow, fast, ss_hi and ff_lo; loop at zero load with ``--samples 5`` at slow and fast; the entry bench at slow, fast, ff_lo and fs_lo_hot. The core is not redrawn, so nothing here comes from an extracted layout.

Figures: psrr 34.5 / 20.9 / 20.4 dB at typ / slow / fast, 19.1 dB at ff_lo and 21.1 dB to 36.5 dB at the other crossings. Over five mismatch samples it reads 19.0 to 24.1 dB at slow, 20.1 to 22.4 dB at fast, 19.1 to 23.1 dB at ss_hi and 18.7 to 20.8 dB at ff_lo. The same benches on the schematic before the change read 10.7 / 13.6 dB at slow / fast. The worst inner margin is 60.1 deg (ss_bcs, zero load), against 61.8 deg at slow before, and 61.6 deg is the worst of five samples at slow. The worst outer margin is 63.4 deg (sf_hi_cold, zero load). Undershoot is 113.6 mV at worst (ff_wcs) and settling 5.92 us at worst (slow), against 119.8 mV and 5.88 us at slow before. The quiescent current (4.94 uA at typ, and the same as before at slow and fast), boost, function error, inner shift and adaptive loop gain are unchanged, and start-up and wake-up moved by less than 0.25 us. The undershoot of a step soon after start-up or wake falls from 130 mV to 120 mV at slow. Output noise is 145.2 uV at sf_lo_hot, against 145.6 uV before.

Outcome: missed by 0.9 dB on the schematic, with every binding row held. The feedforward scales with XRL's resistance and with XMSL's gm over its current, which both fall at bcs and hot, while the current that it has to replace moves much less. Its strength therefore varies by about 10 dB from slow to ff_lo, against about 3 dB in the need. Every size that lifts ff_lo over 20 dB overcompensates slow (XCF at 0.075 pF reads 19.6 / 19.6 dB at slow / ff_lo and 18.0 dB in one of five samples at slow). The extracted core's VG capacitance and the plates over the devices will move the balance, so the size must be set again on the extracted core. Not built.

Entry paths at 100 kHz, 1 mA, 100 pF, before and after the change (entry bench, schematic, rejection of each path alone with its phase):

.. list-table::
   :header-rows: 1

   * - Entry path
     - slow, before
     - slow, after
     - fast, before
     - fast, after
   * - pass device MP
     - 7.5 dB at -173 deg
     - 6.3 dB at -172 deg
     - 15.3 dB at -155 deg
     - 14.4 dB at -150 deg
   * - sense finger XMS
     - 3.6 dB at 22 deg
     - 2.9 dB at 21 deg
     - 10.9 dB at 47 deg
     - 10.2 dB at 48 deg
   * - dynamic sink XMD
     - 17.2 dB at -9 deg
     - 17.1 dB at -9 deg
     - 12.6 dB at 10 deg
     - 12.6 dB at 11 deg
   * - dynamic sink's twin
     - 23.1 dB at 170 deg
     - 23.0 dB at 170 deg
     - 18.5 dB at -170 deg
     - 18.5 dB at -170 deg
   * - dynamic sink's bias diodes and the reset's pull-up
     - 33.8 dB at 99 deg
     - 33.8 dB at 99 deg
     - 23.1 dB at 138 deg
     - 23.1 dB at 138 deg
   * - level-shift pull-up XMU
     - 24.4 dB at 176 deg
     - 24.4 dB at 177 deg
     - 27.7 dB at -164 deg
     - 27.7 dB at -164 deg
   * - feedforward XCF
     -
     - 8.7 dB at -138 deg
     -
     - 19.1 dB at -98 deg
   * - all paths together
     - 10.7 dB at 46 deg
     - 20.9 dB at -149 deg
     - 13.6 dB at 73 deg
     - 20.4 dB at 61 deg

At ff_lo after the change, the feedforward reads 18.2 dB at -100 deg and the whole 19.1 dB at 66 deg, so it is short there. At slow it is slightly too strong.

Other forms tried on the schematic (entry or psrr bench at slow and fast unless named):

.. list-table::
   :header-rows: 1

   * - Form
     - psrr at 100 kHz, slow / fast
     - Why it was dropped
   * - XRO at a quarter, half, twice or four times 1.1 Mohm
     - 11.2 / 13.7 dB at best
     - MP's and the sense finger's entries move against each other, and their sum moves by less than 1 dB
   * - six or seven fast units, or 10 or 11 with two slow units
     - 13.5 / 15.2 dB to 15.1 / 16.3 dB
     - the gain comes from the net DC share, that is a larger boost at 1 mA, which would take the boost over 2
   * - XCL at 1 pF, with 5, 9 or 13 fast units
     - 10.3 / 13.6 dB at best
     - the slower low pass takes out the slow share's own help at 100 kHz
   * - XMSG at 0.3 um to 3 um
     - 13.5 / 13.8 dB at 0.3 um
     - moves only the 1.08 V corners; with XCF a narrower XMSG helps ff_lo and costs slow
   * - XCL alone moved to VIN at 0.06 pF
     - 23.1 / 18.8 dB, 17.2 dB at ff_lo
     - the higher corner widens the gap between slow and ff_lo
   * - XCL at 0.22 pF or 0.4 pF to VSS with a larger XCF
     - 14.9 / 22.9 dB, 14.4 / 19.9 dB
     - less spread in size, but the phase at slow lags by 25 deg to 35 deg
   * - XCF at 0.07 pF to 0.08 pF with XCL kept at 0.1 pF
     - 20.1 / 20.9 dB, 19.9 dB at ff_lo
     - settling at slow 6.3 us, with the tail reaching 9.8 mV
   * - Cm at 0.60 pF or 0.74 pF
     - 21.9 / 20.5 dB
     - settling at slow 11.7 us and 12.6 us
   * - 0.3 pF to 0.8 pF from VOUT to NC, with Cm at 0.6 pF to 1.26 pF
     - within 0.1 dB of the same core without it
     - NC is a diode node, and VOUT's ripple is the small error, so the capacitor carries almost no current at 100 kHz
   * - XRZ at 100 kohm or 125 kohm
     - 19.4 / 20.3 dB, 17.7 / 20.3 dB
     - slow is overcompensated, and ff_lo stays at 19.1 dB
   * - XMG at four units, or 0.2 pF from VG to VREP
     - 20.1 / 20.7 dB, 21.0 / 20.4 dB
     - within 0.8 dB, since VREP follows VIN by one while VG must follow by 1.18
