#!/usr/bin/env python3
"""Wenlo with the drawn supply path's resistance"""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import loop  # noqa: E402
import probe  # noqa: E402

# The wiring's resistance sits between each pin and the pass fingers, so the load sees it and the loop doesn't.
WIRING = """RVINW vin vini {rvin}
RVOUTW vouti vout {rvout}
VREFS vrefs 0 0.6
RREF vrefs vref 10k
CLOAD vout 0 100p
VPD pdsrc 0 0
RPD pdsrc pd 1k
"""

SUPPLY = """VSUP vsup 0 {vdd}
RSUP vsup vin 1
"""

LOAD = """* Wenlo load sweep with the supply path
.include {header}
.include {cells}
{top}
{supply}{wiring}XDUT vini vouti vref 0 pd wenlo
ILOAD vout 0 0

* replica of the level shift's diode reads MC's current
ENC ncr 0 xdut.xcore.nc 0 1
VMC ncr ncm 0
XRN1 ncm ncm 0 0 sg13_lv_nmos w=1u l=2u ng=1
XRN2 ncm ncm 0 0 sg13_lv_nmos w=1u l=2u ng=1
XRN3 ncm ncm 0 0 sg13_lv_nmos w=1u l=2u ng=1
XRN4 ncm ncm 0 0 sg13_lv_nmos w=1u l=2u ng=1

.control
save v(vout) v(vouti) v(vini) v(xdut.vg) i(VMC)
dc ILOAD 0 1m 10u
let last = length(v(vout)) - 1
let vout_error_mv = 1000*vecmax(abs(v(vout) - 0.9))
let vout_1m_v = v(vout)[last]
let vouti_1m_v = v(vouti)[last]
let vini_1m_v = v(vini)[last]
let vg_1m_v = v(xdut.vg)[last]
let boost = i(VMC)[last]/i(VMC)[0]
print vout_error_mv vout_1m_v vouti_1m_v vini_1m_v vg_1m_v boost
.endc
.end
"""

STEP = """* Wenlo load step with the supply path
.include {header}
.include {cells}
{top}
{supply}{wiring}XDUT vini vouti vref 0 pd wenlo
ILOAD vout 0 pwl(0 0 20u 0 21u 1m)

.control
save v(vout)

* run 100 us past the step, so the outer loop's tail has settled
tran 10n 120u 0 20n
meas tran vout_before avg v(vout) from=15u to=20u
meas tran vout_min min v(vout) from=20u to=120u
meas tran vout_final avg v(vout) from=115u to=120u
let undershoot_mv = 1000*(vout_before - vout_min)

* settle time from the start of the step, last exit from a 10 mV band
let error = abs(v(vout) - vout_final)
meas tran settle_at when error=0.01 cross=last
let settle_us = 1e6*(settle_at - 20u)
print undershoot_mv settle_us
.endc
.end
"""

# The ramp slows to 0.2 mV/us below 1.10 V, where it reads within 0.5 mV of a descending DC sweep.
# At 1 mV/us throughout, VOUT lagged the supply by about 7 us and the reading was 7 mV high.
DROPOUT = """* Wenlo dropout with the supply path
.include {header}
.include {cells}
{top}
VSUP vsup 0 pwl(0 1.32 20u 1.32 240u 1.10 1240u 0.90)
RSUP vsup vin 1
{wiring}XDUT vini vouti vref 0 pd wenlo
ILOAD vout 0 1m

.control
save v(vout) v(vin)
tran 50n 1240u 0 200n

* VIN less VOUT where VOUT has fallen 1% below its level at 1.32 V
meas tran vout_high avg v(vout) from=10u to=20u
let target = 0.99*vout_high
set target_text = "$&target"
meas tran drop_at when v(vout)=$target_text fall=1
set drop_text = "$&drop_at"
meas tran vin_drop find v(vin) at=$drop_text
let dropout_mv = 1000*(vin_drop - target)
print dropout_mv vin_drop vout_high
.endc
.end
"""


def path_ohm(work):
    """The core's layout script prints its supply path's resistance from the top's pins."""
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "wenlo_core.py"), str(work / "wenlo_core.gds")],
                            cwd=ROOT, capture_output=True, text=True)
    (work / "layout.log").write_text(result.stdout + result.stderr)
    values = probe.read_values(result.stdout)
    if result.returncode != 0 or "vin_path_ohm" not in values or "vout_path_ohm" not in values:
        sys.exit("the core's layout script gave no vin_path_ohm and vout_path_ohm; see layout.log")
    return values["vin_path_ohm"], values["vout_path_ohm"]


def main():
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ["SIGNOFF_DIR"])
    print(f"path bench at {os.environ.get('SIGNOFF_CORNER')}", flush=True)

    # take the path's resistance from the drawn core
    rvin, rvout = path_ohm(work)
    print(f"vin_path_ohm = {rvin:.3f}")
    print(f"vout_path_ohm = {rvout:.3f}")
    wiring = WIRING.format(rvin=rvin, rvout=rvout)
    top = (ROOT / "ip" / "wenlo.spice").read_text()
    fill = dict(header=header, cells=cells, top=top, supply=SUPPLY, wiring=wiring)

    # run the load sweep, the step and the supply ramp
    figures = {}
    for name, deck in (("load", LOAD), ("step", STEP), ("dropout", DROPOUT)):
        print(f"running {name}", flush=True)
        figures.update(probe.run_deck(work, name, deck.format(**fill)))

    # run both loops at 1 mA through the probed top
    print("running loop", flush=True)
    sources = (SUPPLY + wiring + "XDUT vini vouti vref 0 pd vg vgp vctrl vctrlp wenlo_probe\n"
               + ".param iload=1m")
    runs = loop.RUN.format(name="inner", upper="INNER", node="vgp") + "\n" + \
        loop.RUN.format(name="outer", upper="OUTER", node="vctrlp")
    deck = loop.DECK.format(header=header, cells=cells, probed=probe.split_top(top), sources=sources, runs=runs)
    values = probe.run_deck(work, "loop", deck)
    for name in ("inner", "outer"):
        figures[f"pm_{name}_deg"] = probe.phase_margin(values[f"phase0_{name}"], values[f"phase_{name}"])

    for name in ("vout_error_mv", "boost", "vg_1m_v", "vini_1m_v", "vouti_1m_v", "pm_inner_deg", "pm_outer_deg",
                 "undershoot_mv", "settle_us", "dropout_mv", "vin_drop"):
        if name not in figures:
            sys.exit(f"no {name} in the runs; see their logs in {work}")
        print(f"{name} = {figures[name]:.4f}")


if __name__ == "__main__":
    main()
