# Wenlo

Wenlo is a capacitor-less LDO hard IP on IHP SG13G2 that holds a 0.90 V always-on retention rail. It runs from a 1.08 V to 1.32 V supply over 0 C to 70 C, delivers 0 to 1 mA into up to 100 pF with no external capacitor, and draws 5.31 uA at zero load at typical (iq bench, every block extracted, run K below). A power-down pin PD turns it off to 21.2 nA at typical and wakes it within 12.13 us at any corner (wake bench, run K), and its entry filter ignores PD glitches shorter than 230 ns (pd_pulse bench, run J). Its supply rejection at 100 kHz with 1 mA is 21.9 dB to 30.8 dB over every corner (psrr bench, run K), which meets the specification's 20 dB stretch row. It is placed as one drawn cell of 194.1 um by 173.7 um (33,716 um2, `signoff run signoff/top.toml` on this revision) with five pins on its upper edge. Every device is an sg13_lv transistor or a kit resistor or capacitor, and the circuits are hand-written ngspice netlists.

The regulator is a flipped-voltage-follower loop with a single control transistor (MC). MC senses VOUT at its source, and a current-mirror level shift carries its current up to the pass gate VG, so VG can reach VIN and the pass device (MP) turns fully off. A sense device (MS), one finger of MP's own unit at the centre of its array, copies the pass current. A share of it feeds the VG sink, so the sink and MC's current grow with load (3.5 to 9 times from 0 to 1 mA, load bench, run K, every block extracted) while the zero-load current stays small. A second share pulls MC's own well below VOUT through a resistor, and the forward body bias cancels the VSG that MC's larger current would add to VOUT. A five-transistor error amplifier, with its load mirror on VOUT, compares the divided output with the 0.60 V reference and sets the control gate VCTRL, which removes the follower's own offset and drift. A start-up branch drives VCTRL up while the output is low, and an overvoltage pull-down and a clamp on a starved copy of MC bound it after an overload. A copy of the start-up current also sinks from the pass gate and resets the dynamic sink's gate, so the charge that a power-down leaves across the pass gate's capacitors is moved quickly at the wake.

```
            VIN ──────────────┬──────────────────────────────┬──────────
                              │                              │
  VREF ──┐   ┌────────┐  VCTRL│  ┌───────────────────────────┴───────┐
  0.60 V └──►│  EA    ├───────┴─►│ core                              │
     ┌──────►│ 5T+Cc  │          │  MC (gate VCTRL, source VOUT)     │
     │  FB   └───▲────┘          │  level shift  MC ─► NMOS ─► PMOS ─► VG
     │           │ IB_EA         │  MP pass (VIN ─► VOUT), gate VG   │
     │       ┌───┴────┐ IB_CORE  │  MS sense ─► VG sink, MC well     ├──► VOUT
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

Every figure in the two tables below comes from run K, `signoff run signoff/wenlo.toml` on this revision, with every block (`wenlo_pd`, `wenlo_bias`, `wenlo_ea`, `wenlo_core` and `wenlo_div`) extracted from its drawn layout, at all fifteen corners of `signoff/wenlo.toml`, and 40 fixed-seed mismatch samples where a row sets them. The run J column gives the same rows on the previous revision (the compact floorplan, before the compensation change), so you can see what the change moved. The mismatch rows draw their 40 samples again whenever the netlists gain devices, so their worst sample moves by more than the design does. The wires between the blocks are simulated only in `signoff/top.toml`, which extracts the whole IP in one piece from its assembled layout: its DC output error from 0 to 1 mA reads 1.16 / 0.85 / 2.15 mV at typical, slow and fast (load_ip bench, this revision), the same as the main configuration's to within 0.01 mV.

The compensation change returns the whole fast sense share through MC, so MC's transconductance at 1 mA, and with it the rejection, rises by the boost, and it draws the slow share from MC's own well (XRW) to hold the inner shift. Its cost is visible in the run J column: 0.37 uA more quiescent current, about 6 deg less inner margin at 1 mA, and a few millivolts more output error and undershoot, with every binding row still met.

Corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, 0 C, resistors and capacitors wcs) and fast (ff, 1.32 V, 70 C, bcs), and twelve crossings of the specification's ranges: slow and cold at 1.32 V (ss_hi), fast and hot at 1.08 V (ff_lo), fs and sf at both supply ends and both temperature ends, ss with bcs passives (ss_bcs) and ff with wcs passives (ff_wcs). Each cell gives typical / slow / fast, and the crossings column the worst crossing.

| Row | Bench | Limit | Run K, every block extracted | Crossings, worst (run K) | Run J, previous revision | Status |
|---|---|---|---|---|---|---|
| Output error, 0 to 1 mA | load | at most 30 mV | 1.16 / 0.846 / 2.15 mV | 2.14 mV (ff_lo) | 0.3018 / 0.2038 / 0.8365 mV | met |
| Output error over 40 mismatch samples | load | at most 30 mV | 6.05 / 5.63 / 7.77 mV |  | 4.945 / 4.898 / 5.693 mV | met |
| Zero-load quiescent current | iq | at most 6 uA (typical) | 5.31 uA (typ) |  | 4.935 uA (typ) | met |
| Inner phase margin, worst of 0, 1 uA, 10 uA, 100 uA, 1 mA | loop | at least 45 deg | 52.0 / 57.2 / 50.7 deg | 47.9 deg (fs_hi_cold) | 58.73 / 60.26 / 57.64 deg | met |
| Outer phase margin, worst of the same loads | loop | at least 45 deg | 63.7 / 63.5 / 65.0 deg | 62.9 deg (fs_hi_cold) | 62.48 / 62.52 / 63.25 deg | met |
| Undershoot, 0 to 1 mA in 1 us | step | at most 200 mV | 135.1 / 146.8 / 113.3 mV | 151.8 mV (ff_wcs) | 131.6 / 143.3 / 112.4 mV | met |
| Settling within 10 mV | step | at most 10 us | 4.12 / 3.21 / 4.27 us | 5.22 us (fs_lo_hot) | 4.897 / 6.399 / 3.56 us | met |
| Start-up after a 10 us ramp, worst of 0 and 1 mA | start | at most 20 us | 5.31 / 10.6 / 0 us | 8.41 us (ss_hi) | 5.394 / 10.13 / 0 us | met |
| Bias start-up after a 10 us ramp | bias | at most 20 us | 1.24 / 4.59 / 0 us | 3.92 us (ss_hi) | 1.241 / 4.589 / 0 us | met |
| Wake-up, 0 and 1 mA, PD high 0.5 us, 5 us and 1 ms | wake | at most 20 us | 7.30 / 12.1 / 5.20 us | 10.3 us (ss_hi) | 7.496 / 11.05 / 5.517 us | met |
| Model against transistors | model | at most 5 mV | 0.170 / 0.266 / 0.086 mV | 0.251 mV (ss_hi) | 0.0226 / 0.0179 / 0.0575 mV | met |
| Supply rejection at 100 kHz, 1 mA (stretch) | psrr | at least 20 dB | 25.2 / 26.7 / 23.0 dB | 21.9 dB (fs_lo_hot) | 12.63 / 10.89 / 13.52 dB | met |
| Output noise, 10 Hz to 100 kHz, zero load (stretch) | noise | at most 150 uVrms | 134.1 / 129.0 / 142.4 uVrms | 145.3 uVrms (sf_lo_hot) | 135 / 128.7 / 144.6 uVrms | met at zero load, missed at 1 mA at slow, ss_hi and ff_wcs |

A start-up figure of 0 us means the output or the bias current was already inside its band when the ramp ended. The bias bench runs the bias block alone. The project adds its own rows for the design review's cases, run in the same command.

| Row | Bench | Limit | Run K, every block extracted | Crossings, worst (run K) | Run J, previous revision | Status |
|---|---|---|---|---|---|---|
| Power-down supply current, end of 1 ms | wake | at most 100 nA (typical) | 21.2 nA (typ) |  | 20.68 nA (typ) | met |
| PD switching point over VIN | pd | 0.35 to 0.65 | 0.467 / 0.462 / 0.485 | 0.426 (fs_lo_cold) | 0.4671 / 0.4616 / 0.4852 | met |
| VOUT with PD held high through a 10 us ramp and 100 us after | pd_ramp | at most 0.1 V | 0.031 / 0.014 / 0.062 V | 0.062 V (ff_lo) | 0.02925 / 0.01288 / 0.05862 V | met |
| Undershoot, step 20 us after a 10 us ramp | start_step | at most 200 mV | 136.2 / 155.6 / 113.4 mV | 154.0 mV (ff_wcs) | 133.1 / 152.8 / 112.6 mV | met |
| Settling, step 20 us after a 10 us ramp | start_step | at most 10 us | 4.14 / 3.69 / 4.27 us | 5.24 us (fs_lo_hot) | 4.903 / 6.659 / 3.56 us | met |
| Undershoot, step 20 us after a wake from 1 ms | wake_step | at most 200 mV | 136.0 / 153.4 / 113.1 mV | 153.5 mV (ff_wcs) | 132.4 / 151.9 / 112.4 mV | met |
| Settling, step 20 us after a wake from 1 ms | wake_step | at most 10 us | 4.10 / 3.75 / 4.27 us | 5.31 us (sf_lo_hot) | 4.861 / 6.63 / 3.557 us | met |
| Inner-loop output shift, control gate held | shift | at most 25 mV | 15.2 / 14.2 / 16.2 mV | 17.0 mV (ss_bcs) | 12.17 / 13.72 / 6.987 mV | met |
| Adaptive boost, MC current at 1 mA over zero load | load | 2.5 to 15 (1 to 2 in run J) | 5.85 / 8.84 / 3.56 | 3.81 (ff_lo) | 1.361 / 1.502 / 1.153 | met |
| Sense loop gain over the follower's, worst load | adaptive | at most 0.5 | 0.012 / 0.034 / 0.01 | 0.047 (fs_lo_hot) | 0.02083 / 0.0923 / 0.0103 | met |
| Inner margin at zero load over 40 mismatch samples | loop | at least 45 deg | 53.0 / 53.2 / 57.0 deg |  | 54.55 / 55.02 / 57.71 deg | met |
| Outer DC loop gain | ea | at least 42 dB | 32.3 / 32.8 / 31.0 dB | 31.0 dB (ff_lo) | 32.26 / 32.77 / 30.98 dB | missed, out of reach |
| Amplifier output floor | ea | at most 0.40 V (slow) | 0.383 V (slow) |  | 0.3831 V (slow) | met |
| Control-gate start-up slew | ea | at least 0.04 V/us | 0.136 / 0.081 / 0.191 V/us | 0.093 V/us (ss_hi) | 0.136 / 0.08081 / 0.1914 V/us | met |
| Start-up release, FB over VREF | ea | at most 0.95 | 0.755 / 0.752 / 0.744 | 0.784 (fs_lo_cold) | 0.7553 / 0.7524 / 0.7438 | met |
| Start-up current once released | ea | at most 20 nA | 0.0037 / 0.00012 / 0.157 nA | 0.157 nA (ff_lo) | 0.003701 / 0.0001181 / 0.157 nA | met |
| Pull-down threshold, FB over VREF | ea | 1.02 to 1.08 | 1.05 / 1.05 / 1.06 | 1.06 (ff_lo) | 1.053 / 1.05 / 1.06 | met |
| Pull-down current at balance | ea | at most 20 nA | 0.037 / 0.0024 / 0.627 nA | 0.637 nA (ff_wcs) | 0.0365 / 0.002397 / 0.6275 nA | met |
| Recovery from a 5 mA overload | recover | at most 5 us | 5.42 / 3.91 / 2.89 us | 6.91 us (ss_hi) | 2.932 / 12.29 / 4.611 us | missed at 4 of 15 corners, out of reach |
| Bias start from its zero-current state | bias_held | at most 20 us | 4.86 / 7.35 / 2.29 us | 7.20 us (ss_hi) | 4.859 / 7.35 / 2.289 us | met |
| Bias start-up current once running | bias | at most 20 nA | 0.241 / 0.020 / 3.15 nA | 3.46 nA (ff_wcs) | 0.2411 / 0.01989 / 3.155 nA | met |
| Bias start after a 10 ms ramp | bias_ramp | at most 20 us | 0 / 0 / 0 us | 0 us (ss_hi) | 0 / 0 / 0 us | met |
| Regulator start after a 10 ms ramp, no load | start_ramp | at most 20 us | 0 / 0 / 0 us | 0 us (ss_hi) | 0 / 0 / 0 us | met |
| PD buffer's current, PD at VIN - 0.1 V | pd | at most 10 nA | 0.311 / 0.039 / 3.41 nA | 3.41 nA (ff_wcs) | 0.3109 / 0.03876 / 3.41 nA | met |
| VOUT deviation, 150 ns and 200 ns PD pulses, 1 mA | pd_pulse | at most 27 mV | 0.888 / 0.840 / 2.78 mV | 2.18 mV (ff_lo) | 0.0945 / 0.2047 / 2.474 mV | met |
| Lowest VOUT after a 0.5 us PD pulse, 1 mA | pd_pulse | at most 0.45 V | 0.039 / 0.216 / 0.017 V | 0.155 V (ss_hi) | 0.0388 / 0.206 / 0.01712 V | met |
| Adaptive boost with the supply path's resistance | path | 2.5 to 15 (1 to 2 in run J) | 8.85 (slow) | 4.94 (sf_lo_hot) | 1.5 (slow) | met |
| Inner margin at 1 mA with the supply path | path | at least 45 deg | 62.4 deg (slow) | 59.7 deg (sf_lo_cold) | 102.2 deg (slow) | met |
| Outer margin at 1 mA with the supply path | path | at least 45 deg | 72.2 deg (slow) | 71.0 deg (fs_lo_cold) | 66.53 deg (slow) | met |
| Undershoot at the VOUT pin with the supply path | path | at most 200 mV | 147.2 mV (slow) | 147.7 mV (sf_lo_hot) | 143.8 mV (slow) | met |
| Settling at the VOUT pin with the supply path | path | at most 10 us | 3.22 us (slow) | 5.24 us (fs_lo_hot) | 6.411 us (slow) | met |
| Adaptive boost over 40 mismatch samples, slow and ff_lo | load | 2.5 to 15 (1 to 2 in run J) | 7.73 to 10.67 (slow) | 3.52 to 4.29 (ff_lo) | 1.087 (slow) | met |
| Inner-loop output shift over 40 mismatch samples, slow and ff_lo | shift | at most 25 mV | 18.0 mV (slow) | 20.0 mV (ff_lo) | 21.69 mV (slow) | met |
| Dropout at 1 mA with the supply path | path | at most 120 mV | 69.7 mV (slow) | 64.6 mV (fs_lo_hot) | 83.22 mV (slow) | met |

The boost rows were 1 to 2 up to run J. They are 2.5 to 15 now, because the rejection rests on the boost (the reason is beside the rows in `signoff/wenlo.toml`). The ea, pd and bias benches run their blocks alone, extracted. The outer gain and the overload recovery are missed after three or more recorded attempts each (design notes), and carry those records as `out_of_reach` in the configuration, so `signoff run` still prints them as unmet. The overload recovery is now missed at four corners instead of nine. The supply rejection stretch row is met at every corner. Its design family's three attempts are in `doc/attempts/psrr_4_indirect.rst`, `psrr_5_boost.rst` (built) and `psrr_6_combined.rst`, after the three earlier ones (`psrr_1` to `psrr_3`), and the rejection by entry path, before and after, is in the design notes (`make entry`). Everything not met or not built is in `signoff/pending`.

## Operating point

These node voltages and currents come from the `load`, `iq`, `ea` and `loop` benches of run K at typical, slow and fast, every block extracted, at zero load and at 1 mA. The quiescent current at slow and fast is the load bench's DC figure; the iq row itself is judged at typical from a transient.

| Quantity | Typical | Slow | Fast |
|---|---|---|---|
| Quiescent current at zero load | 5.31 uA | 3.32 uA | 9.81 uA |
| VG, zero load / 1 mA | 0.909 / 0.534 V | 0.685 / 0.305 V | 1.138 / 0.761 V |
| VCTRL, zero load / 1 mA | 0.599 / 0.589 V | 0.544 / 0.544 V | 0.664 / 0.648 V |
| MC drain, zero load / 1 mA | 0.255 / 0.359 V | 0.299 / 0.411 V | 0.217 / 0.311 V |
| MC current, zero load / 1 mA | 1.05 / 6.13 uA | 0.65 / 5.78 uA | 1.98 / 7.03 uA |
| Amplifier output floor (ea bench) | 0.429 V | 0.383 V | 0.482 V |
| Inner / outer unity gain at zero load | 198 / 33.7 kHz | 138 / 24.7 kHz | 305 / 46.7 kHz |

VCTRL stays at least 160 mV above the amplifier's floor, and MC's drain at least 0.49 V below VOUT, at the three corners. The outer unity gain at slow is under the plan's 25 kHz budget, which is listed in `signoff/pending`.

## Layout

Every block is drawn by its own short gdstk script in `layout/`, on the device primitives of `layout/prims.py`, and `layout/wenlo.py` places the five blocks and draws straight wires between their ports and the top's pins. `make layout` writes the GDS into `build/gds/` and the top's LEF abstract into `build/lef/wenlo.lef`; neither is committed. Each block is clean in the kit's KLayout DRC and in netgen LVS in its own configuration, and the top is clean in DRC, LVS and the LEF check in `signoff/top.toml`. Areas are bounding boxes, as those configurations' runs on this revision report them (`CELL.area_um2`).

| Cell | Width x height | Area | Matching |
|---|---|---|---|
| `wenlo_core` | 106.7 x 121.7 um | 12,992 um2 | MP's units with MS at the centre and dummies at both ends, common-centroid mirrors |
| `wenlo_ea` | 67.8 x 100.7 um | 6,820 um2 | input pair A B over B A and load mirror ABBA over BAAB, each with dummies in its own ring |
| `wenlo_bias` | 61.2 x 71.1 um | 4,348 um2 | mirror units interleaved over four rows around XMP1, MN1 at the centre of MN2's units, RB in sixteen equal bars with end dummies |
| `wenlo_div` | 77.3 x 46.8 um | 3,616 um2 | three units of ten equal bars between end dummies, in their own ring |
| `wenlo_pd` | 20.7 x 40.0 um | 827 um2 | filter resistor in eight equal bars beside the groups |
| `wenlo` (top) | 194.1 x 173.7 um | 33,716 um2 | |

The core sits at the upper left with the divider and the power-down buffer below it, a channel of thirteen vertical Metal3 trunks runs down the middle, and the amplifier over the bias block sits on the right, mirrored so that their trunks face the channel. Each port joins its trunk on a Metal4 row drawn inside its block, at the highest level clear of the block's own Metal4, so no band of wiring sits above the blocks. The MIM capacitors lie over the devices and resistors that they serve: the core's 7.46 pF XCZ over its whole NMOS group and MC, XC1 over the whole pass array, XCT over the sense and filter bank, and the divider's XCF across every bar of its three units. No matched set lies partly under a plate. The load current takes a shorter way. The pass row's VIN and VOUT tracks are 1 um Metal2 rails, and a Metal3 plate over each half of the row joins its rail through 66 Via2s and rises straight to its pin. From each pin to the farthest pass finger the path is 1.91 ohm (VIN) and 1.95 ohm (VOUT) at the process's high-resistance corner, and nothing on it carries more than 0.25 of its current limit at 1 mA (`layout/wenlo_core.py` prints both and stops the build above 10 ohm or half of a limit). The trunks of VIN, VOUT and VSS are 1 um wide, since they carry only the blocks' own currents.

The pins are Metal3 bars on the upper edge, reached on Metal3 from above and 1 um deep in the LEF abstract. Positions are the bars' centres from the lower-left corner, which is the GDS cell's origin. The LEF gives VREF and PD the gate area that each reaches (ANTENNAGATEAREA) and the metal area on each layer that reaches them inside the cell (ANTENNAPARTIALMETALAREA, traced with KLayout's netlist extraction), and it obstructs TopMetal2 over every MIM plate, so a route above the cell cannot couple into the capacitors' nodes. `make antenna` runs the kit's KLayout antenna rules on the whole IP, which the sign-off's DRC leaves out, and CI runs it too.

| Pin | x | Width | Gate area |
|---|---|---|---|
| VIN | 47.52 um | 16.0 um | |
| VOUT | 64.49 um | 16.0 um | |
| VREF | 121.27 um | 0.3 um | 29.0 um2 |
| PD | 122.38 um | 0.3 um | 2.9 um2 |
| VSS | 123.82 um | 1.0 um | |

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
