"""scripts/merge_parallel.py: parallel fingers and capacitor units merged, small couplings grounded."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "merge_parallel.py"

sys.path.insert(0, str(ROOT / "scripts"))
import merge_parallel  # noqa: E402

NETLIST = """\
* cell, extracted by Magic
.subckt cell VDDA VSS A B
X0 a g VSS VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.2p ps=1.2u w=2u l=4u pre_layout=0
X1 VSS g a VSS sg13_hv_nmos ad=0.1p pd=1u as=0.3p ps=3u w=2u l=4u pre_layout=0
X2 a h VSS VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.2p ps=1.2u w=2u l=4u pre_layout=0
X3 a g VSS VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.2p ps=1.2u w=2u l=8u pre_layout=0
X4 A B cap_cmim l=28.55u w=28.55u
X5 a B VSS rppd l=14.3u w=1u
X6 A B cap_cmim l=28.55u w=28.55u
X7 B A cap_cmim l=28.55u w=28.55u
Cw0 A B 5e-17
Cw1 A g 2e-15
Cw2 A VSS 1e-17
Cw3 B g 3e-17
.ends cell
"""


def run(tmp_path, text, *options):
    source = tmp_path / "cell.spice"
    source.write_text(text)
    target = tmp_path / "merged" / "cell.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), *options, str(source), str(target)],
                            capture_output=True, text=True)
    return result, target


def devices(path):
    return {line.split()[0]: line for line in path.read_text().splitlines() if line[:1] in "XCR"}


def params(line):
    return dict(word.split("=", 1) for word in line.split() if "=" in word)


def test_parallel_fingers_merge_with_swapped_sides(tmp_path):
    result, target = run(tmp_path, NETLIST)
    assert result.returncode == 0, result.stderr
    merged = devices(target)
    assert "X1" not in merged
    p = params(merged["X0"])
    assert p["ng"] == "2"
    assert merged_value(p["w"]) == pytest.approx(4e-6)
    # X1 has its drain on VSS, so its AS (0.3p) joins X0's AD and its AD (0.1p) X0's AS.
    assert merged_value(p["ad"]) == pytest.approx(0.68e-12)
    assert merged_value(p["as"]) == pytest.approx(0.3e-12)
    assert merged_value(p["pd"]) == pytest.approx(5.38e-6)
    assert merged_value(p["ps"]) == pytest.approx(2.2e-6)


def test_other_gate_or_length_stays_apart(tmp_path):
    result, target = run(tmp_path, NETLIST)
    merged = devices(target)
    assert "ng" not in params(merged["X2"])
    assert "ng" not in params(merged["X3"])


def test_capacitor_units_merge_by_plate(tmp_path):
    result, target = run(tmp_path, NETLIST)
    merged = devices(target)
    assert params(merged["X4"])["m"] == "2"
    assert "X6" not in merged
    # The top plate comes first, so a unit drawn the other way round stays apart.
    assert "m" not in params(merged["X7"])


def test_resistors_and_wire_capacitors_unchanged_without_threshold(tmp_path):
    result, target = run(tmp_path, NETLIST)
    merged = devices(target)
    assert merged["X5"] == "X5 a B VSS rppd l=14.3u w=1u"
    assert {"Cw0", "Cw1", "Cw2", "Cw3"} <= set(merged)


def test_small_couplings_go_to_ground(tmp_path):
    result, target = run(tmp_path, NETLIST, "--ground-below", "1e-16")
    assert result.returncode == 0, result.stderr
    merged = devices(target)
    assert "Cw0" not in merged and "Cw3" not in merged
    assert "Cw1" in merged and "Cw2" in merged
    grounded = {line.split()[1]: merged_value(line.split()[3])
                for name, line in merged.items() if name.startswith("Cg")}
    assert grounded == pytest.approx({"A": 5e-17, "B": 8e-17, "g": 3e-17})
    assert all(line.split()[2] == "VSS" for name, line in merged.items() if name.startswith("Cg"))
    text = target.read_text()
    assert text.index("Cg") < text.index(".ends")


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_continuation_line_fails(tmp_path):
    result, target = run(tmp_path, NETLIST.replace("pre_layout=0\nX1", "\n+ pre_layout=0\nX1", 1))
    assert result.returncode != 0
    assert "continuation" in result.stderr


def test_netlist_without_transistors_fails(tmp_path):
    result, target = run(tmp_path, ".subckt cell A B\nX4 A B cap_cmim l=28.55u w=28.55u\n.ends cell\n")
    assert result.returncode != 0


def merged_value(text):
    return merge_parallel.value(text)
