# Wenlo

Wenlo is a capacitor-less LDO hard IP on IHP SG13G2 that holds a 0.90 V always-on retention rail. It runs from a 1.08 V to 1.32 V supply over 0 C to 70 C, delivers 0 to 1 mA into up to 100 pF with no external capacitor, and draws 4.94 uA at zero load at typical (iq bench, every block extracted, run H below). A power-down pin PD turns it off to 20.7 nA at typical and wakes it within 11.13 us at any corner (wake bench, run H), and its entry filter ignores PD glitches shorter than 230 ns. Its supply rejection at 100 kHz with 1 mA is 11.1 dB to 13.5 dB (psrr bench, run H), short of the specification's 20 dB stretch row. It is placed as one drawn cell of 233.7 um by 273.4 um with five pins on its upper edge. Every device is an sg13_lv transistor or a kit resistor or capacitor, and the circuits are hand-written ngspice netlists.

The regulator is a flipped-voltage-follower loop with a single control transistor (MC). MC senses VOUT at its source, and a current-mirror level shift carries its current up to the pass gate VG, so VG can reach VIN and the pass device (MP) turns fully off. A sense device (MS), one finger of MP's own unit at the centre of its array, copies the pass current. A fast share of it feeds the VG sink, so the sink grows with load while the zero-load current stays small, and a low-passed share feeds the level shift's pull-up, so MC's current stays nearly flat with load. A five-transistor error amplifier, with its load mirror on VOUT, compares the divided output with the 0.60 V reference and sets the control gate VCTRL, which removes the follower's own offset and drift. A start-up branch drives VCTRL up while the output is low, and an overvoltage pull-down and a clamp on a starved copy of MC bound it after an overload. A copy of the start-up current also sinks from the pass gate and resets the dynamic sink's gate, so the charge that a power-down leaves across the pass gate's capacitors is moved quickly at the wake.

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
  PD ──► pd buffer ──► PDH, PDL to the bias, amplifier and core switches
```

## Pins

| Pin | Range | Use |
|---|---|---|
| VIN | 1.08 V to 1.32 V | supply |
| VOUT | 0.90 V, 0 to 1 mA, up to 100 pF | regulated rail |
| VREF | 0.60 V through 10 kohm | reference, a gate input |
| VSS | 0 V | ground and substrate |
| PD | 0 V (run), or VIN - 0.1 V to VIN (power-down) | power-down input from VIN-domain logic, a gate input with its switching point at 0.43 to 0.51 of VIN and its entry filtered |

In power-down the bias, amplifier and pass device are off, the pass gate is held at VIN and VOUT is pulled to VSS. The wake-up time is counted from PD's falling edge until VOUT stays within 3% of 0.90 V.

## Results

Every figure in the two main tables below comes from run H, `signoff run signoff/wenlo.toml` on the revision before the compact floorplan, with every block (`wenlo_pd`, `wenlo_bias`, `wenlo_ea`, `wenlo_core` and `wenlo_div`) extracted from its drawn layout, at all fifteen corners of `signoff/wenlo.toml`, and 40 fixed-seed mismatch samples where a row sets them; the CI's run repeats the same benches on the same netlists. The run G column gives the same rows on the previous revision, before the supply-rejection changes to the core (the sense drain held at VOUT's level, the dynamic sink's twin, Cm at 1.26 pF and the sense shares), so you can see what they moved. The mismatch rows draw their 40 samples again whenever the netlists gain devices, so their worst sample moves by more than the design does (design notes). The wires between the blocks are simulated only in `signoff/top.toml`, which extracts the whole IP in one piece from its assembled layout: its DC output error from 0 to 1 mA reads 0.30 / 0.20 / 0.84 mV at typical, slow and fast (load_ip bench, runs H and J), the same as the main configuration's to within 0.01 mV.

Run J is the same command on this revision, with the compact floorplan (the capacitors over the devices, the core's folded bank, the redrawn divider and power-down buffer) and every block extracted. It moved six rows by more than 1% of run H's figure, given in the table after the two main ones. Every other row stays within 1% of run H, and the datasheet's tables give run J in full.

Corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, 0 C, resistors and capacitors wcs) and fast (ff, 1.32 V, 70 C, bcs), and twelve crossings of the specification's ranges: slow and cold at 1.32 V (ss_hi), fast and hot at 1.08 V (ff_lo), fs and sf at both supply ends and both temperature ends, ss with bcs passives (ss_bcs) and ff with wcs passives (ff_wcs). Each cell gives typical / slow / fast, and the last figure column the worst crossing.

| Row | Bench | Limit | Run H, every block extracted | Crossings, worst (run H) | Run G, previous revision | Status |
|---|---|---|---|---|---|---|
| Output error, 0 to 1 mA | load | at most 30 mV | 0.30 / 0.20 / 0.84 mV | 0.93 mV (ff_wcs) | 0.22 / 0.15 / 0.63 mV | met |
| Output error over 40 mismatch samples | load | at most 30 mV | 6.85 / 6.59 / 7.89 mV |  | 7.53 / 7.31 / 7.71 mV | met |
| Zero-load quiescent current | iq | at most 6 uA (typical) | 4.94 uA |  | 5.30 uA | met |
| Inner phase margin, worst of 0, 1 uA, 10 uA, 100 uA, 1 mA | loop | at least 45 deg | 58.7 / 60.3 / 57.6 deg | 55.8 deg (sf_hi_cold) | 57.4 / 58.9 / 57.0 deg | met |
| Outer phase margin, worst of the same loads | loop | at least 45 deg | 62.5 / 62.6 / 63.3 deg | 61.8 deg (fs_hi_cold) | 63.2 / 63.3 / 63.8 deg | met |
| Undershoot, 0 to 1 mA in 1 us | step | at most 200 mV | 132 / 143 / 112 mV | 149 mV (ff_wcs) | 133 / 144 / 112 mV | met |
| Settling within 10 mV | step | at most 10 us | 4.86 / 6.34 / 3.54 us | 6.11 us (ss_hi) | 5.40 / 7.30 / 3.97 us | met |
| Start-up after a 10 us ramp, worst of 0 and 1 mA | start | at most 20 us | 5.42 / 10.12 / 0.00 us | 8.14 us (ss_hi) | 5.75 / 10.83 / 6.27 us | met |
| Bias start-up after a 10 us ramp | bias | at most 20 us | 1.26 / 4.59 / 0.00 us | 3.92 us (ss_hi) | 1.26 / 4.59 / 0 us | met |
| Wake-up, 0 and 1 mA, PD high 0.5 us, 5 us and 1 ms | wake | at most 20 us | 7.52 / 11.13 / 5.54 us | 10.72 us (ss_hi) | 7.58 / 11.59 / 5.76 us | met |
| Model against transistors | model | at most 5 mV | 0.023 / 0.018 / 0.057 mV | 0.056 mV (ff_wcs) | 0.038 / 0.025 / 0.077 mV | met |
| Supply rejection at 100 kHz, 1 mA (stretch) | psrr | at least 20 dB | 12.7 / 11.1 / 13.5 dB | 11.1 dB (fs_lo_hot) | 9.0 / 4.4 / 10.5 dB | missed |
| Output noise, 10 Hz to 100 kHz (stretch) | noise | at most 150 uVrms | 135 / 129 / 145 uVrms | 147 uVrms (sf_lo_hot) | 132 / 125 / 142 uVrms | met |

A start-up figure of 0 us means the output or the bias current was already inside its band when the ramp ended. The bias bench runs the bias block alone. The project adds its own rows for the design review's cases, run in the same command.

| Row | Bench | Limit | Run H, every block extracted | Crossings, worst (run H) | Run G, previous revision | Status |
|---|---|---|---|---|---|---|
| Power-down supply current, end of 1 ms | wake | at most 100 nA (typical) | 20.7 nA |  | 20.7 nA | met |
| PD switching point over VIN | pd | 0.35 to 0.65 | 0.467 / 0.462 / 0.485 | 0.426 (fs_lo_cold) to 0.507 (sf_hi_hot) | 0.467 / 0.462 / 0.485 | met |
| VOUT with PD held high through a 10 us ramp and 100 us after | pd_ramp | at most 0.1 V | 0.029 / 0.014 / 0.059 V | 0.059 V (ff_lo) | 0.036 / 0.017 / 0.067 V | met |
| Undershoot, step 20 us after a 10 us ramp | start_step | at most 200 mV | 133 / 153 / 113 mV | 151 mV (ff_wcs) | 134 / 155 / 113 mV | met |
| Settling, step 20 us after a 10 us ramp | start_step | at most 10 us | 4.86 / 6.60 / 3.54 us | 6.29 us (ss_hi) | 5.45 / 8.32 / 3.99 us | met |
| Undershoot, step 20 us after a wake from 1 ms | wake_step | at most 200 mV | 133 / 152 / 113 mV | 150 mV (ff_wcs) | 133 / 152 / 112 mV | met |
| Settling, step 20 us after a wake from 1 ms | wake_step | at most 10 us | 4.83 / 6.58 / 3.54 us | 6.18 us (ss_hi) | 5.38 / 7.89 / 3.97 us | met |
| Inner-loop output shift, control gate held | shift | at most 25 mV | 12.2 / 13.7 / 7.0 mV | 16.0 mV (ss_hi) | 11.8 / 6.3 / 7.9 mV | met |
| Adaptive boost, MC current at 1 mA over zero load | load | 1 to 2 | 1.361 / 1.502 / 1.153 | 1.145 (ff_lo) to 1.588 (ss_hi) | 1.344 / 1.228 / 1.170 | met |
| Sense loop gain over the follower's, worst load | adaptive | at most 0.5 | 0.021 / 0.092 / 0.010 | 0.098 (fs_lo_hot) | 0.068 / 0.114 / 0.045 | met |
| Inner margin at zero load over 40 mismatch samples | loop | at least 45 deg | 54.3 / 54.6 / 57.6 deg |  | 54.0 / 54.5 / 57.2 deg | met |
| Outer DC loop gain | ea | at least 42 dB | 32.3 / 32.8 / 31.0 dB | 31.0 dB (ff_lo) | 32.3 / 32.8 / 31.0 dB | missed, out of reach |
| Amplifier output floor | ea | at most 0.40 V (slow) | 0.383 V (slow) |  | 0.383 V | met |
| Control-gate start-up slew | ea | at least 0.04 V/us | 0.136 / 0.081 / 0.193 V/us | 0.094 V/us (ss_hi) | 0.136 / 0.081 / 0.193 V/us | met |
| Start-up release, FB over VREF | ea | at most 0.95 | 0.755 / 0.752 / 0.744 | 0.784 (fs_lo_cold) | 0.755 / 0.752 / 0.744 | met |
| Start-up current once released | ea | at most 20 nA | 0.0037 / 0.000118 / 0.157 nA | 0.157 nA (ff_lo) | 0.004 / 0.0001 / 0.16 nA | met |
| Pull-down threshold, FB over VREF | ea | 1.02 to 1.08 | 1.053 / 1.050 / 1.060 | 1.049 (ss_bcs) to 1.060 (ff_lo) | 1.053 / 1.050 / 1.060 | met |
| Pull-down current at balance | ea | at most 20 nA | 0.0365 / 0.0024 / 0.627 nA | 0.637 nA (ff_wcs) | 0.037 / 0.002 / 0.63 nA | met |
| Recovery from a 5 mA overload | recover | at most 5 us | 2.76 / 13.01 / 4.68 us | 9.09 us (fs_lo_cold) | 5.88 / 9.07 / 5.41 us | missed at 9 of 15 corners, out of reach |
| Bias start from its zero-current state | bias_held | at most 20 us | 4.86 / 7.35 / 2.29 us | 7.20 us (ss_hi) | 4.86 / 7.35 / 2.29 us | met |
| Bias start-up current once running | bias | at most 20 nA | 0.241 / 0.0199 / 3.15 nA | 3.46 nA (ff_wcs) | 0.24 / 0.020 / 3.15 nA | met |
| Bias start after a 10 ms ramp | bias_ramp | at most 20 us | 0 / 0 / 0 us | 0 us (ss_hi) | 0 / 0 / 0 us | met |
| Regulator start after a 10 ms ramp, no load | start_ramp | at most 20 us | 0 / 0 / 0 us | 0 us (ss_hi) | 0 / 0 / 0 us | met |
| PD buffer's current, PD at VIN - 0.1 V | pd | at most 10 nA | 0.311 / 0.0388 / 3.41 nA | 3.41 nA (ff_wcs) | 0.31 / 0.039 / 3.41 nA | met |
| VOUT deviation, 150 ns and 200 ns PD pulses, 1 mA | pd_pulse | at most 27 mV | 0.10 / 0.21 / 1.37 mV | 0.85 mV (ff_lo) | 0.23 / 0.15 / 0.94 mV | met |
| Lowest VOUT after a 0.5 us PD pulse, 1 mA | pd_pulse | at most 0.45 V | 0.043 / 0.237 / 0.018 V | 0.176 V (ss_hi) | 0.048 / 0.249 / 0.018 V | met |
| Adaptive boost with the supply path's resistance | path | 1 to 2 | 1.499 (slow) | 1.241 (fs_lo_hot) to 1.409 (sf_lo_cold) | 1.219 (slow) | met |
| Inner margin at 1 mA with the supply path | path | at least 45 deg | 102.8 deg (slow) | 95.7 deg (sf_lo_cold) | 103.6 deg (slow) | met |
| Outer margin at 1 mA with the supply path | path | at least 45 deg | 66.7 deg (slow) | 65.7 deg (fs_lo_cold) | 64.2 deg (slow) | met |
| Undershoot at the VOUT pin with the supply path | path | at most 200 mV | 143.6 mV (slow) | 144.4 mV (sf_lo_hot) | 144.8 mV (slow) | met |
| Settling at the VOUT pin with the supply path | path | at most 10 us | 6.36 us (slow) | 5.13 us (sf_lo_cold) | 7.35 us (slow) | met |
| Adaptive boost over 40 mismatch samples, slow and ff_lo | load | 1 to 2 | 0.924 to 1.701 (slow) | 0.962 to 1.228 (ff_lo) | not built | missed, out of reach |
| Inner-loop output shift over 40 mismatch samples, slow and ff_lo | shift | at most 25 mV | 18.4 mV (slow) | 10.0 mV (ff_lo) | not built | met |
| Dropout at 1 mA with the supply path | path | at most 120 mV | 83.5 mV (slow) | 75.5 mV (fs_lo_hot) | 69.5 mV (slow) | met |


Rows that run J moved by more than 1%, typical / slow / fast and the worst crossing, every block extracted:

| Row | Bench | Limit | Run J | Run H | Status in run J |
|---|---|---|---|---|---|
| Supply rejection at 100 kHz, 1 mA (stretch) | psrr | at least 20 dB | 12.6 / 10.9 / 13.5 dB, 11.0 dB (fs_lo_hot) | 12.7 / 11.1 / 13.5 dB, 11.1 dB (fs_lo_hot) | missed |
| Recovery from a 5 mA overload | recover | at most 5 us | 2.93 / 12.29 / 4.61 us, 9.22 us (fs_lo_cold) | 2.76 / 13.01 / 4.68 us, 9.09 us (fs_lo_cold) | missed at 9 of 15 corners, out of reach |
| VOUT deviation, 150 ns and 200 ns PD pulses, 1 mA | pd_pulse | at most 27 mV | 2.47 mV worst (fast) | 1.37 mV worst (fast) | met |
| Lowest VOUT after a 0.5 us PD pulse, 1 mA | pd_pulse | at most 0.45 V | 0.206 V worst (slow) | 0.237 V worst (slow) | met |
| Adaptive boost over 40 mismatch samples, slow and ff_lo | load | 1 to 2 | 1.087 to 1.882 (slow), 1.018 to 1.255 (ff_lo) | 0.924 to 1.701 (slow), 0.962 to 1.228 (ff_lo) | met |
| Inner-loop output shift over 40 mismatch samples, slow and ff_lo | shift | at most 25 mV | 21.7 mV (slow), 11.0 mV (ff_lo) | 18.4 mV (slow), 10.0 mV (ff_lo) | met |

The two mismatch rows compare two draws of 40 samples, because the redrawn divider and buffer changed the netlists' devices. The boost over mismatch is met on run J's draw and missed on run H's by two samples, so its margin of 0.018 is thin, and its three attempt records stay in the design notes.

The ea, pd and bias benches run their blocks alone, extracted. The outer gain and the overload recovery are missed after three or more recorded attempts each (design notes), and carry those records as `out_of_reach` in the configuration, so `signoff run` still prints them as unmet. The boost over mismatch was missed in run H after three recorded attempts and is met on run J's draw, and it keeps its records in the configuration. The supply rejection stretch row is missed after three recorded attempts (`doc/attempts/psrr_*.rst`): the 8 pF branch on VIN gave 22.4 dB at slow but took the inner margin at 10 uA and 100 uA down to 25.5 deg, so it is not built. The rejection by entry path, before and after, is in the design notes (`make entry`). Everything not met or not built is in `signoff/pending`.

## Operating point

These node voltages and currents come from the `load`, `iq`, `ea` and `loop` benches at typical, slow and fast with the core extracted and the other blocks as schematics (`signoff sim signoff/wenlo.toml BENCH --corner typ,slow,fast`), at zero load and at 1 mA, on the revision before the power-down mode, except the unity gains, which come from run F with every block extracted. The power-down switches are off in run mode and leave the DC levels within a millivolt at typical and slow (load bench, schematic).

| Quantity | Typical | Slow | Fast |
|---|---|---|---|
| Quiescent current at zero load | 5.31 uA | 3.31 uA | 9.77 uA |
| VG, zero load / 1 mA | 0.906 / 0.535 V | 0.683 / 0.306 V | 1.134 / 0.762 V |
| VCTRL, zero load / 1 mA | 0.557 / 0.545 V | 0.509 / 0.502 V | 0.610 / 0.602 V |
| MC drain, zero load / 1 mA | 0.260 / 0.274 V | 0.303 / 0.311 V | 0.222 / 0.232 V |
| MC current, zero load / 1 mA | 1.17 / 1.58 uA | 0.73 / 0.89 uA | 2.16 / 2.54 uA |
| Amplifier output floor (ea bench) | 0.423 V | 0.384 V | 0.469 V |
| Inner / outer unity gain at zero load | 203 / 32.5 kHz | 143 / 24.0 kHz | 304 / 45.1 kHz |

VCTRL stays at least 118 mV above the amplifier's floor, and MC's drain at least 0.58 V below VOUT, at the three corners. The outer unity gain at slow is under the plan's 25 kHz budget, which is listed in `signoff/pending`.

## Layout

Every block is drawn by its own short gdstk script in `layout/`, on the device primitives of `layout/prims.py`, and `layout/wenlo.py` places the five blocks and draws straight wires between their ports and the top's pins. `make layout` writes the GDS into `build/gds/` and the top's LEF abstract into `build/lef/wenlo.lef`; neither is committed. Each block is clean in the kit's KLayout DRC and in netgen LVS in its own configuration, and the top is clean in DRC, LVS and the LEF check in `signoff/top.toml`. Areas are bounding boxes, as those configurations' runs on this revision report them (`CELL.area_um2`).

| Cell | Width x height | Area | Matching |
|---|---|---|---|
| `wenlo_core` | 105.5 x 119.8 um | 12,647 um2 | MP's units with MS at the centre and dummies at both ends, common-centroid mirrors |
| `wenlo_ea` | 67.8 x 100.7 um | 6,820 um2 | input pair A B over B A and load mirror ABBA over BAAB, each with dummies in its own ring |
| `wenlo_bias` | 61.2 x 71.1 um | 4,348 um2 | mirror units interleaved over four rows around XMP1, MN1 at the centre of MN2's units, RB in sixteen equal bars with end dummies |
| `wenlo_div` | 77.3 x 46.8 um | 3,616 um2 | three units of ten equal bars between end dummies, in their own ring |
| `wenlo_pd` | 20.7 x 40.0 um | 827 um2 | filter resistor in eight equal bars beside the groups |
| `wenlo` (top) | 192.9 x 173.7 um | 33,507 um2 | |

The core sits at the upper left with the divider and the power-down buffer below it, a channel of thirteen vertical Metal3 trunks runs down the middle, and the amplifier over the bias block sits on the right, mirrored so that their trunks face the channel. Each port joins its trunk on a Metal4 row drawn inside its block, at the highest level clear of the block's own Metal4, so no band of wiring sits above the blocks. The MIM capacitors lie over the devices and resistors that they serve: the core's 8 pF XCZ over its whole NMOS group, XC1 over the whole pass array, XCT over the sense and filter bank, and the divider's XCF across every bar of its three units. No matched set lies partly under a plate. The load current takes a shorter way. The pass row's VIN and VOUT tracks are 1 um Metal2 rails, and a Metal3 plate over each half of the row joins its rail through 66 Via2s and rises straight to its pin. From each pin to the farthest pass finger the path is 1.91 ohm (VIN) and 1.95 ohm (VOUT) at the process's high-resistance corner, and nothing on it carries more than 0.25 of its current limit at 1 mA (`layout/wenlo_core.py` prints both and stops the build above 10 ohm or half of a limit). The trunks of VIN, VOUT and VSS are 1 um wide, since they carry only the blocks' own currents.

The pins are Metal3 bars on the upper edge, reached on Metal3 from above and 1 um deep in the LEF abstract. Positions are the bars' centres from the lower-left corner, which is the GDS cell's origin. The LEF gives VREF and PD the gate area that each reaches (ANTENNAGATEAREA). `make antenna` runs the kit's KLayout antenna rules on the whole IP, which the sign-off's DRC leaves out, and CI runs it too.

| Pin | x | Width | Gate area |
|---|---|---|---|
| VIN | 47.49 um | 16.0 um | |
| VOUT | 64.48 um | 16.0 um | |
| VREF | 120.07 um | 0.3 um | 29.0 um2 |
| PD | 121.17 um | 0.3 um | 2.9 um2 |
| VSS | 122.62 um | 1.0 um | |

`make layout-png` writes the pictures of the top (`doc/layout.png`) and of the core (`doc/layout_core.png`) with KLayout.

![wenlo layout](doc/layout.png)

Wenlo has no logic, so no logic bench, logic flow or logic fault applies.

## Using it

You need ngspice 45, the IHP SG13G2 kit under `PDK_ROOT`, GNU make, Python 3.11 with the packages in `requirements.txt`, and `signoff`, the project's sign-off tool. Two commands cover daily work:

```
make typ     # build the gm/ID tables and the layouts if needed, run every bench at typical and print the results table
make test    # run the tests of the project's own measurement code
```

The table of `make typ` leaves out a row that is judged only at other corners, with a line that names it. A missed row is printed and does not stop the command, but a row that was not measured makes it fail.

`make sizing` sweeps the gm/ID tables and prints every device's size with its reason. `make layout` draws every block and the top and writes the top's LEF abstract. `signoff run signoff/wenlo.toml` judges the whole design at every corner with every block extracted. `signoff/core.toml`, `bias.toml`, `ea.toml`, `div.toml` and `pd.toml` each judge one drawn block's DRC, LVS and one row with that block extracted, and `signoff/top.toml` judges the assembled top's DRC, LVS, LEF abstract and DC function with the whole IP extracted in one piece. `make crossings` runs the benches once at the crossing corners and writes their table into the design notes, `make entry` runs the supply-rejection bench by entry path at typical, slow and fast and writes its table there, `make mismatch` compares the model's accuracy distribution with the transistors' and writes it there too, `make plots` draws the datasheet's curves, `make curves` runs the load step off the specification's edge and capacitance and the DC regulation benches and writes their table and curves into the datasheet, and `make datasheet` writes its tables from the last `signoff run`; none of these is part of CI. Only a last line of SIGNOFF PASS is signed off. The design currently ends at SIGNOFF OPEN, and every item that is not met or not built is listed in `signoff/pending`.

### Placing it in xschem

The symbol `ip/wenlo.sym` places the IP in an xschem schematic. Add the folder that holds it to xschem's library path, for example in your `xschemrc`:

```
append XSCHEM_LIBRARY_PATH :/path/to/wenlo/ip
```

Then place `wenlo.sym` as you would any other symbol. Its pins carry the same directions as the LEF abstract, with VIN and VSS inout, VOUT out, and VREF and PD in. The netlister writes each instance as one line with its nets in the subcircuit's port order (VIN VOUT VREF VSS PD) and writes no subcircuit body for it, so your simulation deck must include the IP's own netlists and the kit's sg13_lv models:

```
.include /path/to/wenlo/ip/wenlo_pd.spice
.include /path/to/wenlo/ip/wenlo_bias.spice
.include /path/to/wenlo/ip/wenlo_ea.spice
.include /path/to/wenlo/ip/wenlo_core.spice
.include /path/to/wenlo/ip/wenlo_div.spice
.include /path/to/wenlo/ip/wenlo.spice
```

`tests/test_symbol.py` netlists a schematic with one instance (`tests/cases/wenlo_instance.sch`) in xschem's batch mode and checks this order against `ip/wenlo.spice`.

## Contents

| Folder | Content |
|---|---|
| `ip/` | one subcircuit a block (`wenlo_pd`, `wenlo_bias`, `wenlo_ea`, `wenlo_core`, `wenlo_div`), the top `wenlo` and its xschem symbol |
| `bench/` | ngspice decks, one per bench, the loop, shift and adaptive benches, which split the netlist for their probes, and the model bench |
| `layout/` | one gdstk script a block, the shared device primitives, the top's assembly with its LEF abstract, and the KLayout script for the pictures |
| `sizing/` | gm/ID sweep and the sizing scripts |
| `model/` | the DC error-budget model and its mismatch prediction |
| `signoff/` | one configuration for the whole design, one a drawn block and one for the top, the locked limits and the pending list |
| `tests/` | pytest tests, test cases and planted faults |
| `doc/` | datasheet, design review, design notes, the attempts' records of the rows out of reach, curves and the layout picture |
| `doc/tools/` | the scripts that write the datasheet's tables and curves, the crossings table and the typical results table |
