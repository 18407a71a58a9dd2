# Wenlo

Wenlo is a capacitor-less LDO hard IP on IHP SG13G2 that holds a 0.90 V always-on retention rail. It runs from a 1.08 V to 1.32 V supply over 0 C to 70 C, delivers 0 to 1 mA into up to 100 pF with no external capacitor, and draws 5.31 uA at zero load at typical (iq bench, extracted core, run D below). Every device is an sg13_lv transistor or a kit resistor or capacitor, and the circuits are hand-written ngspice netlists.

The regulator is a flipped-voltage-follower loop with a single control transistor (MC). MC senses VOUT at its source, and a current-mirror level shift carries its current up to the pass gate VG, so VG can reach VIN and the pass device (MP) turns fully off. A sense device (MS), one finger of MP's own unit at the centre of its array, copies the pass current. A fast share of it feeds the VG sink, so the sink grows with load while the zero-load current stays small, and a low-passed share feeds the level shift's pull-up, so MC's current stays nearly flat with load. A five-transistor error amplifier, with its load mirror on VOUT, compares the divided output with the 0.60 V reference and sets the control gate VCTRL, which removes the follower's own offset and drift. A start-up branch drives VCTRL up while the output is low, and an overvoltage pull-down and a clamp on a starved copy of MC bound it after an overload.

```
            VIN ──────────────┬──────────────────────────────┬──────────
                              │                              │
  VREF ──┐   ┌────────┐  VCTRL│  ┌───────────────────────────┴───────┐
  0.60 V └──►│  EA    ├───────┴─►│ core                              │
     ┌──────►│ 5T+Cc  │          │  MC (gate VCTRL, source VOUT)     │
     │  FB   └───▲────┘          │  level shift  MC ─► NMOS ─► PMOS ─► VG
     │           │ IB_EA         │  MP pass (VIN ─► VOUT), gate VG   │
     │       ┌───┴────┐ IB_CORE  │  MS sense ─► VG sink, pull-up     ├──► VOUT
     │       │ bias   ├─────────►│  VG conductance, Cm, dynamic sink │
     │       │ β-mult │          └───────────────────────────────────┘
     │       └────────┘                                       │
     │   ┌──────────┐                                         │
     └───┤ divider  │◄────────────────────────────────────────┘
         │ rhigh 1:2│
         └──────────┘
```

## Pins

| Pin | Range | Use |
|---|---|---|
| VIN | 1.08 V to 1.32 V | supply |
| VOUT | 0.90 V, 0 to 1 mA, up to 100 pF | regulated rail |
| VREF | 0.60 V through 10 kohm | reference, a gate input |
| VSS | 0 V | ground and substrate |

## Results

The figures below come from two runs of the same netlists, this revision's circuits:

- **S**, the schematic: `signoff sim signoff/wenlo.toml BENCH --corner typ,slow,fast --samples 0 --schematic`, every block as a hand-written netlist, with no wire loads.
- **D**, the extracted core: `signoff run signoff/wenlo.toml --release`, with `wenlo_core` extracted from its drawn layout and the other blocks as schematics, at all fifteen corners of `signoff/wenlo.toml`, and 40 fixed-seed mismatch samples where a row sets them. The CI's `signoff run` repeats it. The datasheet (`doc/datasheet.rst`) gives the same run's figures at every corner.

Corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, 0 C, resistors and capacitors wcs) and fast (ff, 1.32 V, 70 C, bcs), and twelve crossings of the specification's ranges: slow and cold at 1.32 V (ss_hi), fast and hot at 1.08 V (ff_lo), fs and sf at both supply ends and both temperature ends, ss with bcs passives (ss_bcs) and ff with wcs passives (ff_wcs). Each cell gives typical / slow / fast, and the last figure column the worst crossing.

| Row | Bench | Limit | Schematic (S) | Extracted core (D) | Crossings, worst (D) | Status |
|---|---|---|---|---|---|---|
| Output error, 0 to 1 mA | load | at most 30 mV | 0.25 / 0.17 / 0.67 mV | 0.25 / 0.17 / 0.67 mV | 0.80 mV (ff_wcs) | met |
| Output error over 40 mismatch samples | load | at most 30 mV | | 5.78 / 5.66 / 5.60 mV | | met |
| Zero-load quiescent current | iq | at most 6 uA (typical) | 5.31 uA | 5.31 uA | | met |
| Inner phase margin, worst of 0, 1 uA, 10 uA, 100 uA, 1 mA | loop | at least 45 deg | 57.1 / 58.6 / 58.8 deg | 55.2 / 56.8 / 56.7 deg | 52.8 deg (ss_bcs) | met |
| Outer phase margin, worst of the same loads | loop | at least 45 deg | 69.7 / 68.8 / 70.1 deg | 69.8 / 68.7 / 70.2 deg | 68.9 deg (fs_lo_cold) | met |
| Undershoot, 0 to 1 mA in 1 us | step | at most 200 mV | 112 / 124 / 94 mV | 130 / 142 / 110 mV | 146 mV (ff_wcs) | met |
| Settling within 10 mV | step | at most 10 us | 4.91 / 6.43 / 3.66 us | 5.10 / 6.95 / 3.70 us | 6.29 us (ss_hi) | met |
| Start-up after a 10 us ramp, worst of 0 and 1 mA | start | at most 20 us | 6.42 / 10.07 / 1.11 us | 6.55 / 10.31 / 1.21 us | 13.61 us (ss_hi) | met |
| Bias start-up after a 10 us ramp | bias | at most 20 us | 0 / 1.82 / 0 us | same | 0.75 us (ss_hi) | met |
| Model against transistors (model against the schematic, and against the extracted core) | model | at most 5 mV | 0.037 / 0.026 / 0.064 mV | 0.036 / 0.026 / 0.062 mV | 0.065 mV (ff_wcs) | met |
| Supply rejection at 100 kHz, 1 mA (stretch) | psrr | at least 20 dB | 9.5 / 4.5 / 11.2 dB | 9.7 / 4.6 / 11.4 dB | 5.8 dB (fs_lo_cold) | missed |
| Output noise, 10 Hz to 100 kHz (stretch) | noise | at most 150 uVrms | 123 / 118 / 132 uVrms | 123 / 118 / 132 uVrms | 134 uVrms (sf_lo_hot) | met |

A start-up figure of 0 us means the output or the bias current was already inside its band when the ramp ended. The bias bench runs the bias block alone, so its figures do not depend on the core. The project adds its own rows for the design review's cases, run in the same commands.

| Row | Bench | Limit | Schematic (S) | Extracted core (D) | Crossings, worst (D) | Status |
|---|---|---|---|---|---|---|
| Inner-loop output shift, control gate held | shift | at most 25 mV | 11.8 / 6.4 / 8.2 mV | 11.8 / 6.4 / 8.2 mV | 16.5 mV (ss_hi) | met |
| Adaptive boost, MC current at 1 mA over zero load | load | 1 to 2 | 1.345 / 1.228 / 1.175 | 1.345 / 1.228 / 1.175 | 1.068 (ff_lo) | met |
| Sense loop gain over the follower's, worst load | adaptive | at most 0.5 | 0.068 / 0.114 / 0.045 | 0.068 / 0.114 / 0.045 | 0.104 (fs_lo_cold) | met |
| Inner margin at zero load over 40 mismatch samples | loop | at least 45 deg | | 51.97 / 52.90 / 54.58 deg | | met |
| Outer DC loop gain | ea | at least 42 dB | 31.5 / 31.8 / 30.6 dB | same | 30.6 dB (fs_hi_hot) | missed, out of reach |
| Amplifier output floor | ea | at most 0.40 V (slow) | 0.384 V | same | | met |
| Control-gate start-up slew | ea | at least 0.04 V/us | 0.111 / 0.073 / 0.160 V/us | same | 0.078 V/us (ss_hi) | met |
| Start-up release, FB over VREF | ea | at most 0.95 | 0.759 / 0.754 / 0.750 | same | 0.787 (fs_lo_cold) | met |
| Start-up current once released | ea | at most 20 nA | 0.003 / 0.0001 / 0.13 nA | same | 0.13 nA (ff_lo) | met |
| Pull-down threshold, FB over VREF | ea | 1.02 to 1.08 | 1.052 / 1.050 / 1.057 | same | 1.060 (fs_lo_hot) | met |
| Pull-down current at balance | ea | at most 20 nA | 0.037 / 0.002 / 0.63 nA | same | 0.64 nA (ff_wcs) | met |
| Recovery from a 5 mA overload | recover | at most 5 us | 2.54 / 8.47 / 4.69 us | 2.54 / 10.05 / 4.71 us | 8.86 us (ss_hi) | missed at slow and at 9 crossings, out of reach |
| Bias start from its zero-current state | bias_held | at most 20 us | 2.27 / 3.02 / 1.56 us | same | 3.03 us (ss_hi) | met |
| Bias start-up current once running | bias | at most 20 nA | 0.22 / 0.018 / 2.98 nA | same | 3.28 nA (ff_wcs) | met |
| Bias start after a 10 ms ramp | bias_ramp | at most 20 us | 0 / 0 / 0 us | same | 0 us | met |
| Regulator start after a 10 ms ramp, no load | start_ramp | at most 20 us | 0 / 0 / 0 us | 0 / 0 / 0 us | 0 us | met |

"Same" marks a bench of the amplifier or the bias alone, which has no core in it, so both runs simulate the same schematic. The outer gain and the overload recovery are missed after three or more recorded attempts each (design notes), and carry those records as `out_of_reach` in the configuration, so `signoff run` still prints them as unmet. Everything not met or not built is in `signoff/pending`.

## Operating point

These node voltages and currents come from the `load`, `iq`, `ea` and `loop` benches at typical, slow and fast with the core extracted (`signoff sim signoff/wenlo.toml BENCH --corner typ,slow,fast`, the same netlists as run D), at zero load and at 1 mA.

| Quantity | Typical | Slow | Fast |
|---|---|---|---|
| Quiescent current at zero load | 5.31 uA | 3.31 uA | 9.77 uA |
| VG, zero load / 1 mA | 0.906 / 0.535 V | 0.683 / 0.306 V | 1.134 / 0.762 V |
| VCTRL, zero load / 1 mA | 0.557 / 0.545 V | 0.509 / 0.502 V | 0.610 / 0.602 V |
| MC drain, zero load / 1 mA | 0.260 / 0.274 V | 0.303 / 0.311 V | 0.222 / 0.232 V |
| MC current, zero load / 1 mA | 1.17 / 1.58 uA | 0.73 / 0.89 uA | 2.16 / 2.54 uA |
| Amplifier output floor (ea bench) | 0.423 V | 0.384 V | 0.469 V |
| Inner / outer unity gain at zero load | 207 / 30.5 kHz | 146 / 22.8 kHz | 314 / 41.8 kHz |

VCTRL stays at least 118 mV above the amplifier's floor, and MC's drain at least 0.58 V below VOUT, at the three corners. The outer unity gain at slow is under the plan's 25 kHz budget, which is listed in `signoff/pending`.

## Layout

`layout/wenlo_core.py` draws `wenlo_core` with gdstk (`make layout`, into `build/gds/wenlo_core.gds`, which is not committed). It is clean in the kit's KLayout DRC and in netgen LVS (`signoff run signoff/core.toml`). The core's bounding box is 96.5 um by 200.6 um, 19,347 um2 (drawn layout, as `signoff run signoff/core.toml` reports it). MP is a row of its fourteen units with MS at the centre and dummies at both ends, the mirrors are drawn as common-centroid rows in guarded NMOS and PMOS groups, and the MIM capacitors sit over the rows. `make layout-png` writes `doc/layout.png` with KLayout.

![wenlo_core layout](doc/layout.png)

Wenlo has no logic, so no logic bench, logic flow or logic fault applies.

## Using it

You need ngspice 45, the IHP SG13G2 kit under `PDK_ROOT`, GNU make, Python 3.11 with the packages in `requirements.txt`, and `signoff`, the project's sign-off tool. Two commands cover daily work:

```
make typ     # build the gm/ID tables and the core's layout if needed, run every bench at typical and print the results table
make test    # run the tests of the project's own measurement code
```

The table of `make typ` leaves out a row that is judged only at other corners, with a line that names it. A missed row is printed and does not stop the command, but a row that was not measured makes it fail.

`make sizing` sweeps the gm/ID tables and prints every device's size with its reason. `make layout` draws the core. `signoff run signoff/wenlo.toml` judges the whole design at every corner on the extracted core, and `signoff run signoff/core.toml` judges the drawn core's DRC, LVS and DC function. `make crossings` runs the benches once at the crossing corners and writes their table into the design notes, `make mismatch` compares the model's accuracy distribution with the transistors' and writes it there too, `make plots` draws the datasheet's curves and `make datasheet` writes its tables from the last `signoff run`; none of these is part of CI. Only a last line of SIGNOFF PASS is signed off. The design currently ends at SIGNOFF OPEN, and every item that is not met or not built is listed in `signoff/pending`.

## Contents

| Folder | Content |
|---|---|
| `ip/` | one subcircuit a block (`wenlo_bias`, `wenlo_ea`, `wenlo_core`, `wenlo_div`) and the top `wenlo` |
| `bench/` | ngspice decks, one per bench, the loop, shift and adaptive benches, which split the netlist for their probes, and the model bench |
| `layout/` | the gdstk script that draws `wenlo_core`, and the KLayout script for its picture |
| `sizing/` | gm/ID sweep and the sizing scripts |
| `model/` | the DC error-budget model and its mismatch prediction |
| `signoff/` | configuration, the locked limits and the pending list |
| `tests/` | pytest tests, test cases and planted faults |
| `doc/` | datasheet, design review, design notes, the attempts' records of the rows out of reach, curves and the layout picture |
| `doc/tools/` | the scripts that write the datasheet's tables and curves, the crossings table and the typical results table |
