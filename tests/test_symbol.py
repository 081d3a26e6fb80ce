# -----------------------------------------------------------------------------
# test_symbol.py    pins and netlist of the leerx xschem symbol
# -----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SYMBOL = ROOT / "xschem" / "leerx.sym"
TOP = ROOT / "spice" / "leerx.spice"
CASE = ROOT / "tests" / "cases" / "symbol_leerx.sch"

DIRECTIONS = {"vdd": "inout", "vss": "inout", "rfin": "inout", "tka": "inout", "outp": "out", "outn": "out",
              "iref": "in", "lp": "in", "loop_en": "in", "bank3": "in", "bank2": "in", "bank1": "in", "bank0": "in"}


def subckt_pins(path, name):
    """Pins of one .subckt, continuation lines joined."""
    text = re.sub(r"\n\+", " ", path.read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    pytest.fail(f"{path} holds no .subckt {name}")


def symbol_pins(path):
    """(name, dir) of every pin box, in the order of the file."""
    pins = re.findall(r"^B 5 .*\{(.*)\}\s*$", path.read_text(), flags=re.M)
    found = []
    for attributes in pins:
        fields = dict(re.findall(r"(\w+)=(\S+)", attributes))
        if "name" not in fields or "dir" not in fields:
            pytest.fail(f"pin box '{attributes}' lacks its name or dir")
        found.append((fields["name"], fields["dir"]))
    return found


# =============================================================================
# Symbol file
# =============================================================================


def test_symbol_pins_follow_the_subckt():
    pins = subckt_pins(TOP, "leerx")
    assert [name for name, _ in symbol_pins(SYMBOL)] == pins
    assert set(pins) == set(DIRECTIONS)


def test_symbol_pin_directions():
    assert dict(symbol_pins(SYMBOL)) == DIRECTIONS


def test_symbol_netlists_to_the_top_netlist():
    text = SYMBOL.read_text()
    assert re.search(r"^K \{type=subcircuit$", text, flags=re.M)
    assert re.search(r'^format="@name @pinlist @symname"$', text, flags=re.M)
    assert re.search(r"^spice_sym_def=.*\.include .*spice/leerx\.spice", text, flags=re.M)


# =============================================================================
# xschem netlist of a schematic that places the symbol
# =============================================================================


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH, so the symbol cannot be netlisted")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the kit's xschemrc cannot be found")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        pytest.fail(f"{rcfile} is missing")

    # Without a ~/.xschem folder some runs exit 1 and write nothing.
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    folder = tmp_path_factory.mktemp("symbol")

    # Run from xschem/, where the case finds leerx.sym by name.
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", "set undo_type memory",
               "-o", str(folder), "-N", "symbol_leerx.spice", str(CASE)]
    run = subprocess.run(command, cwd=SYMBOL.parent, capture_output=True, text=True, timeout=120,
                         stdin=subprocess.DEVNULL)
    if run.returncode != 0:
        pytest.fail(f"xschem exited with {run.returncode}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    path = folder / "symbol_leerx.spice"
    if not path.is_file():
        pytest.fail(f"xschem wrote no {path.name}")
    return re.sub(r"\n\+", " ", path.read_text())


def test_instance_line_has_the_subckt_order(netlist):
    lines = [line.split() for line in netlist.splitlines() if line.lower().startswith("xdut ")]
    assert len(lines) == 1, f"expected one xdut line in:\n{netlist}"
    words = lines[0]
    assert words[-1] == "leerx"
    assert words[1:-1] == [f"port_{pin}" for pin in subckt_pins(TOP, "leerx")]


def test_netlist_includes_the_top_netlist(netlist):
    includes = [line.split(None, 1)[1].strip() for line in netlist.splitlines() if line.lower().startswith(".include ")]
    assert len(includes) == 1, f"expected one .include in:\n{netlist}"
    assert Path(includes[0]).resolve() == TOP.resolve()
