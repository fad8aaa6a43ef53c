import re
import shutil
import subprocess
import warnings
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "f2f_decoder.sv"
TESTBENCH = ROOT / "tb" / "f2f_decoder_tb.sv"
WRAPPER = ROOT / "benches" / "decode_cosim.sv"

MISS = re.compile(r"miss (\S+): (?:(\d+) of (\d+) bits|passed)")
TAIL = re.compile(r"^misses = (\d+)\nfailures = (\d+)\nbits_checked = (\d+)$", re.MULTILINE)


class KnownMissWarning(UserWarning):
    pass


# HELPERS

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(command, cwd, timeout):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    output = result.stdout + result.stderr
    assert result.returncode == 0, f"{command[0]} exited with {result.returncode}\n{output}"
    return output


def summary(output):
    """Return failures, bits checked and the miss lines of a testbench run."""
    lines = output.splitlines()
    for key in ("misses", "failures", "bits_checked"):
        if sum(line.startswith(f"{key} = ") for line in lines) != 1:
            raise ValueError(f"testbench output has no single {key} line")
    tail = TAIL.findall(output)
    if len(tail) != 1:
        raise ValueError("testbench summary is garbled")
    misses, failures, bits = (int(figure) for figure in tail[0])

    # miss lines stand together just above the summary
    end = lines.index(f"misses = {misses}")
    start = end
    while start > 0 and lines[start - 1].startswith("miss "):
        start -= 1
    miss_lines = lines[start:end]
    if any(line.startswith("miss ") for line in lines[:start]):
        raise ValueError("miss line outside the summary")
    for line in miss_lines:
        match = MISS.fullmatch(line)
        if match is None or (match[2] is not None and int(match[2]) > int(match[3])):
            raise ValueError(f"garbled miss line: {line!r}")
    if sum(not line.endswith(": passed") for line in miss_lines) != misses:
        raise ValueError("misses does not match the miss lines")
    return failures, bits, miss_lines


def check_testbench(output):
    failures, bits, miss_lines = summary(output)
    for line in miss_lines:
        warnings.warn(line, KnownMissWarning)
    cases = re.findall(r"^case (\S+): bits (\d+), failures (\d+)$", output, re.MULTILINE)
    assert cases, "testbench reported no case"
    assert sum(int(case[1]) for case in cases) == bits
    stale = [line for line in miss_lines if line.endswith(": passed")]
    assert not stale, "known misses now pass, move them to the checked cases:\n" + "\n".join(stale)
    assert failures == 0, output
    assert bits > 0


# SUMMARY PARSING

def test_summary_reads_both_figures():
    output = "case a: bits 3, failures 1\nmisses = 0\nfailures = 1\nbits_checked = 3\n"
    assert summary(output) == (1, 3, [])


def test_summary_reads_miss_lines():
    output = ("case a: bits 3, failures 0\n  b: bit 7 at 1.0 us read 1\n"
              "miss b: 2 of 203 bits\nmiss c: 12 of 203 bits\n"
              "misses = 2\nfailures = 0\nbits_checked = 3\n$finish called\n")
    assert summary(output) == (0, 3, ["miss b: 2 of 203 bits", "miss c: 12 of 203 bits"])


@pytest.mark.parametrize("output", [
    "",
    "failures = 0\n",
    "bits_checked = 12\n",
    "failures = 0\nbits_checked = 12\n",
    "misses = 0\nfailures = x\nbits_checked = 12\n",
    "failures = 0\nmisses = 0\nbits_checked = 12\n",
    "misses = 0\nfailures = 0\nbits_checked = 12\nfailures = 0\nbits_checked = 12\n",
    "miss b: 2 of 203 bits\nmisses = 0\nfailures = 0\nbits_checked = 12\n",
    "miss b: 2 of 203\nmisses = 1\nfailures = 0\nbits_checked = 12\n",
    "miss b: 204 of 203 bits\nmisses = 1\nfailures = 0\nbits_checked = 12\n",
    "miss b: 2 of 203 bits\ncase a: bits 12, failures 0\nmisses = 0\nfailures = 0\nbits_checked = 12\n",
])
def test_summary_rejects_missing_or_garbled_output(output):
    with pytest.raises(ValueError):
        summary(output)


def test_failed_case_fails_the_check():
    output = "case a: bits 11, failures 2\nmisses = 0\nfailures = 2\nbits_checked = 11\n"
    with pytest.raises(AssertionError):
        check_testbench(output)


def test_known_miss_warns_and_passes():
    output = "case a: bits 11, failures 0\nmiss b: 2 of 203 bits\nmisses = 1\nfailures = 0\nbits_checked = 11\n"
    with pytest.warns(KnownMissWarning, match="miss b: 2 of 203 bits"):
        check_testbench(output)


def test_known_miss_that_passes_fails_the_check():
    output = "case a: bits 11, failures 0\nmiss b: passed\nmisses = 0\nfailures = 1\nbits_checked = 11\n"
    with pytest.warns(KnownMissWarning), pytest.raises(AssertionError):
        check_testbench(output)


# RTL

def test_rtl_lints_clean_in_verilator(tmp_path):
    run([tool("verilator"), "--lint-only", "-Wall", str(RTL)], tmp_path, 120)


def test_rtl_reads_in_yosys_slang(tmp_path):
    script = f"read_slang {RTL}; hierarchy -check -top f2f_decoder; proc; check -assert"
    run([tool("yosys"), "-q", "-p", script], tmp_path, 300)


# TESTBENCH

def test_testbench_passes_in_icarus(tmp_path):
    image = tmp_path / "f2f_decoder_tb.vvp"
    run([tool("iverilog"), "-g2012", "-o", str(image), str(TESTBENCH), str(RTL)], tmp_path, 120)
    check_testbench(run([tool("vvp"), "-n", str(image)], tmp_path, 300))


def test_testbench_passes_in_verilator(tmp_path):
    build = tmp_path / "verilator"
    run([tool("verilator"), "--binary", "--timing", "-Wno-fatal", "--top-module", "f2f_decoder_tb",
         "-Mdir", str(build), str(TESTBENCH), str(RTL)], tmp_path, 900)
    check_testbench(run([str(build / "Vf2f_decoder_tb")], tmp_path, 300))


# COSIMULATION WRAPPER

def test_cosim_wrapper_compiles(tmp_path):
    image = tmp_path / "decode_cosim.vvp"
    run([tool("iverilog"), "-g2012", "-o", str(image), str(WRAPPER), str(RTL)], tmp_path, 120)
    assert image.stat().st_size > 0
