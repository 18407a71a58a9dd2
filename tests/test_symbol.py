"""Wenlo xschem symbol."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SYMBOL = ROOT / "ip" / "wenlo.sym"
sys.path.insert(0, str(ROOT / "layout"))
import wenlo  # noqa: E402

# nets that tests/cases/wenlo_instance.sch ties to the pins
NETS = {"VIN": "vdd_in", "VOUT": "vdd_ret", "VREF": "ref_060", "VSS": "gnd", "PD": "ldo_off"}
LEF_DIRECTIONS = {"INPUT": "in", "OUTPUT": "out", "INOUT": "inout"}


def top_ports():
    return wenlo.netlists(ROOT / "ip")["wenlo"][0]


def symbol_pins():
    """The symbol's pins as (name, dir, sim_pinnumber), in the order of its B 5 boxes."""
    pins = []
    for line in SYMBOL.read_text().splitlines():
        if not line.startswith("B 5 "):
            continue
        fields = dict(re.findall(r"(\w+)=(\S+)", line[line.index("{"):].strip("{}")))
        pins.append((fields["name"], fields["dir"], int(fields["sim_pinnumber"])))
    return pins


def netlist(folder):
    """Netlist the one-instance schematic with xschem into folder, from an empty home."""
    assert shutil.which("xschem"), "xschem is not on PATH"
    home = folder / "home"
    home.mkdir()
    command = ["xschem", "-n", "-q", "-x", "-s", "-o", str(folder), "--netlist_filename", "wenlo_instance.spice",
               "--tcl", f"append XSCHEM_LIBRARY_PATH {{:{SYMBOL.parent}}}", str(CASES / "wenlo_instance.sch")]
    print("netlisting", CASES / "wenlo_instance.sch", flush=True)
    run = subprocess.run(command, cwd=folder, env={"PATH": os.environ["PATH"], "HOME": str(home)},
                         capture_output=True, text=True, timeout=120)
    output = folder / "wenlo_instance.spice"
    assert run.returncode == 0, f"xschem exited with {run.returncode}: {run.stdout}{run.stderr}"
    assert output.is_file(), f"xschem wrote no netlist: {run.stdout}{run.stderr}"
    return output.read_text()


def test_symbol_pins_follow_the_top_ports():
    ports = top_ports()
    pins = symbol_pins()
    print("top ports:", " ".join(ports), flush=True)
    assert [name for name, _, _ in pins] == ports
    assert [number for _, _, number in pins] == list(range(1, len(ports) + 1))


def test_instance_lists_nets_in_port_order(tmp_path):
    text = netlist(tmp_path)
    assert "IS MISSING" not in text, text

    # refuse a subcircuit body from the symbol, since it would shadow ip/wenlo.spice
    assert not re.search(r"^\.subckt\s+wenlo\b", text, re.M | re.I), text

    instances = [line.split() for line in text.splitlines() if line.lower().startswith("x")]
    assert len(instances) == 1, text
    words = instances[0]
    print("instance line:", " ".join(words), flush=True)
    assert words[0] == "x1" and words[-1] == "wenlo"
    assert words[1:-1] == [NETS[port] for port in top_ports()]


def test_symbol_directions_match_the_lef(tmp_path):
    # write the abstract with dummy geometry, since only the pin directions are compared
    lef = tmp_path / "wenlo.lef"
    wenlo.write_lef(lef, 10.0, 10.0, {pin: (0.0, 1.0) for pin in wenlo.PINS}, {}, {}, [])
    found = dict(re.findall(r"^\s*PIN (\S+)\s*\n\s*DIRECTION (\S+) ;", lef.read_text(), re.M))
    assert sorted(found) == sorted(top_ports())
    assert {name: direction for name, direction, _ in symbol_pins()} == \
        {pin: LEF_DIRECTIONS[direction] for pin, direction in found.items()}
