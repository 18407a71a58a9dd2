# Wenlo

Wenlo is a capacitor-less LDO hard IP on IHP SG13G2 that holds a 0.90 V always-on retention rail. It runs from a 1.08 V to 1.32 V supply over 0 C to 70 C, delivers 0 to 1 mA into up to 100 pF with no external capacitor, and draws about 5 uA at zero load. Every device is an sg13_lv transistor or a kit resistor or capacitor, and the circuits are hand-written ngspice netlists.

The regulator is a flipped-voltage-follower loop with a single control transistor (MC). MC senses VOUT at its source, and a current-mirror level shift carries its current up to the pass gate VG, so VG can reach VIN and the pass device (MP) turns fully off. A sense device (MS) copies the pass current into the VG sink, so the sink grows with load while the zero-load current stays small. A five-transistor error amplifier compares the divided output with the 0.60 V reference and sets the control gate VCTRL, which removes the follower's own offset and drift.

```
            VIN ──────────────┬──────────────────────────────┬──────────
                              │                              │
  VREF ──┐   ┌────────┐  VCTRL│  ┌───────────────────────────┴───────┐
  0.60 V └──►│  EA    ├───────┴─►│ core                              │
     ┌──────►│ 5T+Cc  │          │  MC (gate VCTRL, source VOUT)     │
     │  FB   └───▲────┘          │  level shift  MC ─► NMOS ─► PMOS ─► VG
     │           │ IB_EA         │  MP pass (VIN ─► VOUT), gate VG   │
     │       ┌───┴────┐ IB_CORE  │  MS sense ─► VG sink              ├──► VOUT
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

Every figure below comes from the schematic (transistor netlists with estimated wire loads, no layout) and was made by `signoff run signoff/wenlo.toml`, whose benches are named in the table. Corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, 0 C, resistors and capacitors wcs) and fast (ff, 1.32 V, 70 C, bcs).

| Row | Bench | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|---|
| Output error, 0 to 1 mA | load | at most 30 mV | 0.47 mV | 1.10 mV | 0.78 mV | met |
| Output error over 40 mismatch samples | load | at most 30 mV | 4.89 mV | 6.32 mV | 4.77 mV | met |
| Zero-load quiescent current | iq | at most 6 uA (typical) | 5.04 uA | | | met |
| Inner phase margin, worst of 0, 1 uA, 10 uA, 100 uA, 1 mA | loop | at least 45 deg | 49.2 deg | 49.7 deg | 49.6 deg | met |
| Outer phase margin, worst of the same loads | loop | at least 45 deg | 72.1 deg | 70.5 deg | 72.7 deg | met |
| Undershoot, 0 to 1 mA in 1 us | step | at most 200 mV | 113 mV | 135 mV | 91 mV | met |
| Settling within 10 mV | step | at most 10 us | 7.5 us | 12.4 us | 1.4 us | missed at slow |
| Start-up after a 10 us ramp, worst of 0 and 1 mA | start | at most 20 us | 4.4 us | 8.0 us | 1.1 us | met |
| Bias start-up after a 10 us ramp | bias | at most 20 us | 0 us | 0 us | 0 us | met |
| Model against transistors | model | at most 5 mV | | | | not built |
| Supply rejection at 100 kHz, 1 mA (stretch) | psrr | at least 20 dB | 9.0 dB | 8.3 dB | 8.5 dB | missed |
| Output noise, 10 Hz to 100 kHz (stretch) | noise | at most 150 uVrms | 88 uVrms | 97 uVrms | 90 uVrms | met |

A start-up figure of 0 us means the output or the bias current was already inside its band when the ramp ended. The project adds its own rows for the design review's cases. They are run in the same command.

| Row | Bench | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|---|
| Inner-loop output shift, control gate held | shift | at most 25 mV | 3.1 mV | 8.9 mV | 5.8 mV | met |
| Outer DC loop gain | ea | at least 42 dB | 32.4 dB | 31.5 dB | 32.9 dB | missed |
| Amplifier output floor | ea | at most 0.40 V (slow) | | 0.389 V | | met |
| Control-gate start-up slew | ea | at least 0.04 V/us | 0.129 V/us | 0.082 V/us | 0.165 V/us | met |
| Start-up release, FB over VREF | ea | at most 0.95 | 0.759 | 0.754 | 0.751 | met |
| Start-up current once released | ea | at most 20 nA | 0.003 nA | 0.0001 nA | 0.13 nA | met |
| Bias start from its zero-current state | bias_held | at most 20 us | 1.18 us | 3.76 us | 0.72 us | met |
| Bias start after a 10 ms ramp | bias_ramp | at most 20 us | 0 us | 0 us | 0 us | met |
| Regulator start after a 10 ms ramp, no load | start_ramp | at most 20 us | 0 us | 0 us | 0 us | met |

## Operating point

These node voltages and currents come from the `load` bench of the same run (schematic), at zero load and at 1 mA. The zero-load quiescent current at slow and fast is the `iq` bench's figure, which has no limit at those corners.

| Quantity | Typical | Slow | Fast |
|---|---|---|---|
| Quiescent current at zero load | 5.04 uA | 3.0 uA | 9.5 uA |
| VG, zero load / 1 mA | 0.906 / 0.537 V | 0.684 / 0.307 V | 1.133 / 0.761 V |
| VCTRL, zero load / 1 mA | 0.547 / 0.544 V | 0.498 / 0.489 V | 0.598 / 0.602 V |
| MC drain, zero load / 1 mA | 0.281 / 0.286 V | 0.307 / 0.320 V | 0.270 / 0.265 V |
| MC current, zero load / 1 mA | 1.51 / 1.63 uA | 0.97 / 1.24 uA | 2.76 / 2.59 uA |
| Amplifier output floor (ea bench) | 0.433 V | 0.389 V | 0.483 V |
| Inner / outer unity gain at zero load (loop bench) | 200 / 31 kHz | 123 / 26 kHz | 328 / 40 kHz |

VCTRL stays at least 100 mV above the amplifier's floor, and MC's drain stays at least 0.58 V below VOUT, at every corner.

## Using it

You need ngspice 45, the IHP SG13G2 kit under `PDK_ROOT`, GNU make, Python 3.11 with the packages in `requirements.txt`, and `signoff`, the project's sign-off tool. Two commands cover daily work:

```
make typ     # sweep gm/ID tables if needed, run every bench at typical and print the results table
make test    # run the tests of the project's own measurement code
```

`make sizing` sweeps the gm/ID tables and prints every device's size with its reason. `signoff run signoff/wenlo.toml` judges the whole design at every corner. Only a last line of SIGNOFF PASS is signed off. The design currently ends at SIGNOFF OPEN, and every item that is not met or not built is listed in `signoff/pending`.

## Contents

| Folder | Content |
|---|---|
| `ip/` | one subcircuit a block (`wenlo_bias`, `wenlo_ea`, `wenlo_core`, `wenlo_div`) and the top `wenlo` |
| `bench/` | ngspice decks, one per bench, and the loop and shift benches, which split the netlist for their probes |
| `sizing/` | gm/ID sweep and the sizing scripts |
| `signoff/` | configuration, the locked limits and the pending list |
| `tests/` | pytest tests, test cases and planted faults |
| `doc/` | design review and design notes |
