import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import fingers  # noqa: E402

NETLIST = """\
* two fingers of one device, one of them drawn the other way round, and a lone one
.subckt pair A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=3 as=1.2 ps=6 w=3 l=0.15
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1 as=0.4 ps=2 w=3 l=0.15
X2 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=3 as=0.6 ps=3 w=3 l=0.15
X3 A VSS sky130_fd_pr__res_high_po_0p35 l=10
Cw0 A VSS 1e-15
.ends pair
"""


def folded(text):
    lines, count, devices = fingers.fold(text.splitlines(keepends=True))
    return lines, count, devices


def device(lines, name):
    line = next(line for line in lines if line.startswith(name + " "))
    fields = line.split()
    values = dict(token.split("=") for token in fields[6:])
    return fields[1:6], {key: float(value) for key, value in values.items()}


def test_parallel_fingers_fold_with_their_areas():
    lines, count, devices = folded(NETLIST)
    assert (count, devices) == (3, 2)
    nets, values = device(lines, "X0")
    assert nets == ["A", "G", "B", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert values["m"] == 2 and values["mult"] == 2
    # X1 is drawn with its drain on B, so its source area 0.4 joins X0's drain area 0.6
    assert values["ad"] == pytest.approx((0.6 + 0.4) / 2)
    assert values["as"] == pytest.approx((1.2 + 0.2) / 2)
    assert values["pd"] == pytest.approx((3 + 2) / 2)
    assert values["ps"] == pytest.approx((6 + 1) / 2)
    assert values["w"] == 3 and values["l"] == 0.15


def test_other_nets_or_sizes_stay_apart():
    lines, _, _ = folded(NETLIST.replace("X1 B G A VSS", "X1 B G A A"))
    assert device(lines, "X0")[1]["m"] == 1
    assert device(lines, "X1")[1]["m"] == 1
    lines, _, _ = folded(NETLIST.replace("ps=2 w=3", "ps=2 w=6"))
    assert device(lines, "X0")[1]["m"] == 1


def test_other_lines_are_kept():
    lines, _, _ = folded(NETLIST)
    assert "X3 A VSS sky130_fd_pr__res_high_po_0p35 l=10" in lines
    assert "Cw0 A VSS 1e-15" in lines
    assert lines[-1] == ".ends pair"


def test_garbled_or_multiplied_input_fails():
    with pytest.raises(ValueError):
        folded(NETLIST.replace("ad=0.2", "ad0.2"))
    with pytest.raises(ValueError):
        folded(NETLIST.replace("l=0.15\nX2", "l=0.15 m=2\nX2"))


def test_a_file_without_transistors_fails(tmp_path):
    source = tmp_path / "none.spice"
    source.write_text(".subckt none A B\nR1 A B 1k\n.ends none\n")
    with pytest.raises(SystemExit):
        fingers.main(["fingers.py", str(source), str(tmp_path / "out.spice")])


DECK = """\
fingers against magic's extraction
.lib {lib} tt
.include {netlist}
xdut gin 0 lout sqp sqn iblna ibbal settle settleb vdd 0 lna_core
vsettle settle 0 0
vsettleb settleb 0 1.8
vdd vdd 0 1.8
vld vdd lout 0
iblna vdd iblna 80u
ibbal vdd ibbal 50u
vin gin 0 dc 0 ac 1
.control
op
print i(vdd) i(vld)
ac lin 1 4g 4g
print vm(sqp,sqn)
.endc
.end
"""


def test_folded_core_simulates_as_drawn(tmp_path):
    """ngspice can drop an m= on a subcircuit, so the folded LNA core is held to Magic's finger-by-finger netlist."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert (ROOT / "build/extracted/lna_core.spice").exists(), "no extraction: run make pex"
    lib = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    folded_netlist = tmp_path / "lna_core.spice"
    fingers.main(["fingers.py", str(ROOT / "build/extracted/lna_core.spice"), str(folded_netlist)])
    figures = []
    for netlist in (ROOT / "build/extracted/lna_core.spice", folded_netlist):
        deck = tmp_path / f"{netlist.parent.name}.sp"
        deck.write_text(DECK.format(lib=lib, netlist=netlist))
        run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300)
        assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
        values = re.findall(r"^(i\(vdd\)|i\(vld\)|vm\(sqp,sqn\))\s*=\s*(\S+)", run.stdout, re.MULTILINE)
        assert len(values) == 3, run.stdout[-2000:]
        figures.append([float(value) for _, value in values])
    drawn, folded_figures = figures
    assert drawn[0] < -2e-3, "the core draws its bias current"
    for a, b in zip(drawn, folded_figures):
        assert b == pytest.approx(a, rel=1e-3)
