Supply rejection, attempt 4: indirect compensation
==================================================

Row: psrr, stretch, at least 20 dB at 100 kHz with 1 mA (psrr bench, figure psrr_100k_db).

Change: the pole-splitting current from VOUT was moved off the pass gate into a low-impedance node, so that VG would be held at 100 kHz by the pass device's gate capacitance and the level shift alone (cascode or indirect compensation, as in "Ultra-Low Quiescent Current, Fast Settling Capacitor-Less Low Dropout Regulator", chapter 5, the discussion of its supply rejection in Fig. 5.13, after Ribner and Copeland, "Design techniques for cascoded CMOS op amps with improved PSRR and common-mode input range", 1984). Two forms were built on the schematic core. In the first, the 8 pF branch ends on NC, the level shift's NMOS diode, with and without XRZ, with Cm kept on VG or removed. In the second, an NMOS common-gate device (gate on VCTRL) carries the fast sense share into SENSE, and 2.4 pF from VOUT ends on its source. The figures then suggested a third change, which keeps the branch on VOUT but makes both capacitors smaller: XCZ at 5 pF, XRZ at 60 kohm and Cm at 0.3 pF (candidate k8 below, about 4 pF less MIM than before).

Run: ``signoff sim signoff/wenlo.toml BENCH --corner ... --schematic --samples 0 -j 2``, every block as its schematic, loop bench at iload 0, 1 uA, 10 uA, 100 uA and 1 mA. The core is not redrawn, so no figure here comes from an extracted layout.

Figures: the indirect forms did not hold the inner margin. With the branch on NC the rejection at slow rose from 10.7 dB to 21.1 dB, but pm_inner fell to 18.7 deg at slow and 10 uA and to 14.9 deg at fast and 10 uA. The operating point shows why: MC and the NC diode carry the same current in weak inversion, so their transconductances are nearly equal (19.3 uS and 16.6 uS at slow, zero load). The capacitor's zero at gm_MC/C and NC's own pole at gm_NC/C then fall at the same frequency and cancel, and the branch adds no phase lead. A common-gate device has the same limit, because every node of the control path carries only MC's current at light load (0.64 uA at slow). Current that grows with load exists only in the sense path, and it exceeds MC's at 100 uA and above, where the branch is not needed. A PMOS cascode over the pull-up has no headroom, since VG sits 0.18 V below VIN at fast and zero load. Candidate k8 reads 13.5 dB at slow and 16.1 dB at fast, 2.8 dB and 2.4 dB more than the schematic core before the change, with every row that was run met.

Runs that removed Cm by leaving it on an unconnected net made the operating point singular, and ngspice's fallback gave wrong figures (a 40 mV inner shift among them). Those runs are not counted, and k3 deletes the device.

Outcome: missed. Indirect compensation needs a low-impedance node whose transconductance is several times MC's at every load, and the core has none at light load within the 6 uA budget. Smaller capacitors on VOUT gain about 3 dB but cost about 9 deg of zero-load margin at slow and 8 deg at fast (49.9 deg at ss_bcs), which mismatch and extraction will reduce further. Not built. The design that is built is attempt 5, the adaptive boost (``psrr_5_boost.rst``).

.. list-table::
   :header-rows: 1

   * - Candidate
     - Change
     - Rejection at 100 kHz, slow / fast
     - Worst inner margin, slow and fast
     - Dropped because
   * - none
     - schematic core as built
     - 10.7 / 13.6 dB
     - 61.8 deg (slow, zero load)
     -
   * - A1
     - branch on NC with XRZ, Cm on VG
     - 21.3 / 18.8 dB
     - 15.9 deg (fast, 10 uA)
     - no phase lead from NC
   * - A2
     - branch on NC without XRZ, Cm on VG
     - 21.1 / 18.8 dB
     - 14.9 deg (fast, 10 uA)
     - no phase lead from NC
   * - F2
     - 5 pF branch, Cm 1.26 pF, four XMG units, common-gate device on the fast share, 2.4 pF from VOUT on its source
     - 11.0 / 14.9 dB
     - 55.7 deg (slow, zero load)
     - the rejection fell, and no current at light load
   * - k3
     - 3 pF branch at 60 kohm, no Cm, six XMG units
     - 16.8 / 18.0 dB
     - 54.5 deg; 32.1 deg at ss_hi and 1 mA
     - 1 mA margin at 1.32 V
   * - k5
     - 4 pF branch at 60 kohm, Cm 0.3 pF, eight XMG units
     - 14.3 / 16.8 dB
     - 56.0 deg (fast, zero load)
     - boost 0.93 at fast, from XMG's current at 1 mA
   * - k8
     - 5 pF branch at 60 kohm, Cm 0.3 pF
     - 13.5 / 16.1 dB
     - 53.0 deg (slow, zero load); 49.9 deg at ss_bcs
     - 20 dB not reached
