import subprocess
import sys
from pathlib import Path

import klayout.db as db

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "layout_rules.py"

ACTIV = (1, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
PSD = (14, 0)
NWELL = (31, 0)
TOPMETAL2 = (134, 0)


# LAYOUT BUILDER
class Block:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")

    def box(self, spec, left, bottom, right, top):
        layer = self.layout.layer(*spec)
        self.top.shapes(layer).insert(db.DBox(left, bottom, right, top))

    def ptap(self, left, bottom, size=2.0):
        self.box(ACTIV, left, bottom, left + size, bottom + size)
        self.box(PSD, left - 0.2, bottom - 0.2, left + size + 0.2, bottom + size + 0.2)

    def nactive(self, left, bottom, width=2.0, height=2.0):
        self.box(ACTIV, left, bottom, left + width, bottom + height)

    def lines(self, spec, y, wide, narrow, space, length):
        # A wide line with a narrow one above it, both starting at x = 0
        self.box(spec, 0, y, length, y + wide)
        self.box(spec, 0, y + wide + space, length, y + wide + space + narrow)

    def write(self, path):
        self.layout.write(str(path))
        return path


def design(path, tie_gap=8.0, m1_space=0.3, m2_space=0.3, wide_space=0.7, top_space=5.5):
    block = Block()
    block.ptap(0, 0)
    block.nactive(2 + tie_gap, 0)
    block.lines(METAL1, 10, wide=1.0, narrow=0.2, space=m1_space, length=5)
    block.lines(METAL2, 20, wide=0.5, narrow=0.2, space=m2_space, length=5)
    block.lines(METAL3, 30, wide=12.0, narrow=0.2, space=wide_space, length=12)
    block.lines(TOPMETAL2, 50, wide=6.0, narrow=2.0, space=top_space, length=60)
    return block.write(path)


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          capture_output=True, text=True, check=False)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = int(value)
    return values["lu_b_violations"], values["wide_metal_spacing_violations"]


# COUNTS
def test_clean(tmp_path):
    result = run(design(tmp_path / "clean.gds"))
    assert figures(result) == (0, 0)
    assert result.stderr == ""


def test_lu_b_far_nactive(tmp_path):
    result = run(design(tmp_path / "lu.gds", tie_gap=30.0))
    assert figures(result) == (1, 0)
    assert "LU.b" in result.stderr


def test_metal1_wide_space(tmp_path):
    result = run(design(tmp_path / "m1.gds", m1_space=0.2))
    assert figures(result) == (0, 1)
    assert "M1.e Metal1 space 0.200 um" in result.stderr


def test_metal2_wide_space(tmp_path):
    result = run(design(tmp_path / "m2.gds", m2_space=0.22))
    assert figures(result) == (0, 1)
    assert "M2.e Metal2 space 0.220 um" in result.stderr


def test_wide_and_long_space(tmp_path):
    result = run(design(tmp_path / "m3.gds", wide_space=0.5))
    assert figures(result) == (0, 1)
    assert "M3.f Metal3 space 0.500 um" in result.stderr


def test_topmetal2_wide_space(tmp_path):
    result = run(design(tmp_path / "tm2.gds", top_space=4.5))
    assert figures(result) == (0, 1)
    assert "TM2.bR TopMetal2 space 4.500 um" in result.stderr


def test_files_add_up(tmp_path):
    clean = design(tmp_path / "clean.gds")
    lu = design(tmp_path / "lu.gds", tie_gap=30.0)
    both = design(tmp_path / "both.gds", tie_gap=30.0, m1_space=0.2, m2_space=0.22, wide_space=0.5)
    assert figures(run(clean, lu, both)) == (2, 3)


# RULE DETAILS
def test_nactive_in_nwell_is_exempt(tmp_path):
    block = Block()
    block.ptap(0, 0)
    block.nactive(50, 0)
    block.box(NWELL, 49, -1, 53, 3)
    block.box(METAL1, 0, 10, 5, 10.2)
    assert figures(run(block.write(tmp_path / "ntap.gds"))) == (0, 0)


def test_lu_b_counts_far_part_of_long_nactive(tmp_path):
    block = Block()
    block.ptap(0, 0)
    block.nactive(4, 0, width=40.0)
    block.box(METAL1, 0, 10, 5, 10.2)
    assert figures(run(block.write(tmp_path / "strip.gds"))) == (1, 0)


def test_two_wide_lines_count_once(tmp_path):
    block = Block()
    block.ptap(0, 0)
    block.box(METAL2, 0, 10, 5, 11)
    block.box(METAL2, 0, 11.22, 5, 12.22)
    block.box(METAL3, 0, 20, 12, 32)
    block.box(METAL3, 0, 32.5, 12, 44.5)
    result = run(block.write(tmp_path / "pair.gds"))
    assert figures(result) == (0, 2)
    assert "M2.e" in result.stderr and "M3.f" in result.stderr


def test_short_run_passes(tmp_path):
    block = Block()
    block.ptap(0, 0)
    block.box(METAL2, 0, 10, 5, 11)
    block.box(METAL2, 2, 11.22, 2.8, 11.42)
    assert figures(run(block.write(tmp_path / "short.gds"))) == (0, 0)


# ERRORS
def check_error(result):
    assert result.returncode != 0
    assert "violations =" not in result.stdout
    assert "error" in result.stderr or "usage" in result.stderr


def test_missing_file(tmp_path):
    check_error(run(tmp_path / "absent.gds"))


def test_not_gds(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("this is not a layout\n")
    check_error(run(path))


def test_truncated_gds(tmp_path):
    path = design(tmp_path / "whole.gds")
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:200])
    check_error(run(cut))


def test_no_activ(tmp_path):
    block = Block()
    block.box(METAL1, 0, 0, 5, 1)
    check_error(run(block.write(tmp_path / "metal_only.gds")))


def test_no_metal(tmp_path):
    block = Block()
    block.ptap(0, 0)
    check_error(run(block.write(tmp_path / "activ_only.gds")))


def test_two_top_cells(tmp_path):
    block = Block()
    block.ptap(0, 0)
    block.box(METAL1, 0, 10, 5, 10.2)
    block.layout.create_cell("stray")
    check_error(run(block.write(tmp_path / "two_tops.gds")))


def test_one_bad_file_voids_all(tmp_path):
    check_error(run(design(tmp_path / "clean.gds"), tmp_path / "absent.gds"))


def test_no_arguments():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, check=False)
    check_error(result)


# NETLIST OF THE CELL
def test_netlist_names_the_cell(tmp_path):
    netlist = tmp_path / "top.spice"
    netlist.write_text("* extracted\n.subckt top A B\n.ends\n")
    result = run("--netlist", netlist, design(tmp_path / "clean.gds"))
    assert figures(result) == (0, 0)


def test_netlist_of_another_cell(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other A B\n.ends\n")
    result = run("--netlist", netlist, design(tmp_path / "clean.gds"))
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_netlist(tmp_path):
    result = run("--netlist", tmp_path / "none.spice", design(tmp_path / "clean.gds"))
    assert result.returncode != 0
    assert result.stdout == ""
