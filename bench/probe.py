"""Netlist edits, runs and readings for the loop probes."""
import re
import subprocess
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# supply, reference and load around the probed top
SOURCES = """VSUP vsup 0 {vdd}
RSUP vsup vin 1
VREFS vrefs 0 0.6
RREF vrefs vref 10k
CLOAD vout 0 100p
VPD pdsrc 0 0
RPD pdsrc pd 1k
XDUT vin vout vref 0 pd vg vgp vctrl vctrlp wenlo_probe"""


def subckt(text, name):
    pattern = re.compile(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", re.I | re.M | re.S)
    found = pattern.search(text)
    if not found:
        raise ValueError(f"no subcircuit {name} in the netlist")
    return found.group(0)


def split_top(text, sense=False):
    """Copy the top cell with the VG and VCTRL probe points brought out.

    The core's level-shift output (VGD) stays on VG and its pass gate moves to VGP,
    so the probe needs no edit inside the core and works on an extracted core too.
    With sense set, the sensed current's output moves to VGS as well.
    """
    body = subckt(text, "wenlo")
    lines = [line for line in body.splitlines() if line.strip() and not line.startswith("*")]
    header = lines[0].split()
    pins = ["VG", "VGP", "VGS"] if sense else ["VG", "VGP"]
    lines[0] = " ".join([header[0], "wenlo_probe"] + header[2:] + pins + ["VCTRL", "VCTRLP"])
    found = False
    for index, line in enumerate(lines):
        tokens = line.split()
        if tokens and tokens[-1].lower() == "wenlo_core":
            ports = tokens[1:-1]
            if len(ports) < 8 or ports[3].upper() != "VCTRL" or ports[5:8] != ["VG", "VG", "VG"]:
                raise ValueError("the core instance does not have VCTRL as its fourth port and VG on its last three")
            ports[3] = "VCTRLP"
            ports[6] = "VGP"
            if sense:
                ports[7] = "VGS"
            lines[index] = " ".join([tokens[0]] + ports + [tokens[-1]])
            found = True
    if not found:
        raise ValueError("no wenlo_core instance in the top cell")
    lines[-1] = ".ends wenlo_probe"
    return "\n".join(lines)


def read_values(output):
    """Every 'name = number' line of an ngspice run, as floats."""
    values = {}
    for line in output.splitlines():
        match = re.match(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def phase_margin(phase_start, phase_at_crossing):
    """Phase margin in degrees from the loop gain's phase at the sweep's start and at unity gain.

    The phase is continuous from the start, so a negative loop starts within 90 degrees of zero.
    """
    if abs(phase_start) >= 90:
        raise ValueError(f"loop gain phase at the start is {phase_start:.1f} deg, so the loop is not negative")
    margin = 180.0 + phase_at_crossing
    if not -180.0 < margin <= 180.0:
        raise ValueError(f"phase margin of {margin:.1f} deg is outside one turn")
    return margin


def run_deck(work, name, deck):
    """Run one deck in ngspice and return its printed values, or stop on any error."""
    (work / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.M):
        sys.exit(f"ngspice failed on {name}.sp; see {name}.log")
    return read_values(result.stdout)
