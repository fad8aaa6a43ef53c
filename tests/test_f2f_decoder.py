import shutil
import subprocess
import sys
import warnings
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import logic_bench  # noqa: E402
import long_records  # noqa: E402
from logic_bench import RTL, BenchError, combine, summary  # noqa: E402

WRAPPER = ROOT / "benches" / "decode_cosim.sv"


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


def check_testbench(output):
    failures, bits, miss_lines = summary(output)
    for line in miss_lines:
        warnings.warn(line, KnownMissWarning)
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
    "misses = 0\nfailures = 0\nbits_checked = 12\n",
    "case a: bits 11, failures 0\nmisses = 0\nfailures = 0\nbits_checked = 12\n",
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


# BENCH FIGURES

def test_combine_adds_failures_and_keeps_the_smaller_count():
    figures = combine({"icarus": (1, 1545, ["miss b: 2 of 203 bits"]),
                       "verilator": (0, 1545, ["miss b: 2 of 203 bits"])})
    assert figures == {"failures": 1, "bits_checked": 1545, "misses": 1,
                       "miss_lines": ["miss b: 2 of 203 bits (icarus, verilator)"]}


@pytest.mark.parametrize("first, second", [((0, 1200, []), (0, 1100, ["miss b: 2 of 203 bits"])),
                                           ((0, 1100, ["miss b: 2 of 203 bits"]), (0, 1200, []))])
def test_combine_picks_the_worse_simulator_in_either_order(first, second):
    figures = combine({"icarus": first, "verilator": second})
    assert figures["bits_checked"] == 1100
    assert figures["misses"] == 1
    assert len(figures["miss_lines"]) == 1 and figures["miss_lines"][0].startswith("miss b: 2 of 203 bits (")


def test_combine_counts_a_passing_miss_only_as_a_failure():
    figures = combine({"icarus": (1, 1200, ["miss b: passed"]), "verilator": (1, 1200, ["miss b: passed"])})
    assert (figures["failures"], figures["misses"]) == (2, 0)
    assert figures["miss_lines"] == ["miss b: passed (icarus, verilator)"]


def test_combine_rejects_no_result():
    with pytest.raises(ValueError):
        combine({})


def test_bench_fails_when_the_run_prints_no_summary(tmp_path):
    with pytest.raises(BenchError, match="no single"):
        logic_bench.simulate("fake", (["true"], ["echo", "garbled"]), tmp_path)
    assert (tmp_path / "fake.log").read_text() == "garbled\n"


def test_bench_fails_when_a_build_fails(tmp_path):
    with pytest.raises(BenchError, match="exited with 1"):
        logic_bench.simulate("fake", (["false"], ["true"]), tmp_path)


def test_bench_fails_on_a_time_out(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "RUN_SECONDS", 1)
    with pytest.raises(BenchError, match="ran past"):
        logic_bench.simulate("fake", (["true"], ["sleep", "5"]), tmp_path)


def test_bench_fails_without_its_simulators(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "logic_bench.py"), "--out", str(tmp_path)],
                            capture_output=True, text=True, timeout=60, env={"PATH": str(tmp_path)})
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_bench_fails_without_a_folder():
    environment = {"PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "logic_bench.py")],
                            capture_output=True, text=True, timeout=60, env=environment)
    assert result.returncode != 0
    assert result.stdout == ""


# LONG RECORDS

PARAMETERS = "".join(f"+{name}=1.5\n" for name in long_records.FIGURES)


def record_lines(bits=203, errors=0, failures=0, unpaired=0, unknown=0, skip=None):
    lines = []
    for rate in long_records.RATES:
        for speed in long_records.SPEEDS:
            for offset in long_records.OFFSETS:
                if (rate, speed, offset) == skip:
                    continue
                sign = "+" if speed > 0 else ""
                lines.append(f"record {rate} kbit/s, speed {sign}{speed}%, offset {offset} mV: bits {bits}, "
                             f"bit errors {errors}, failures {failures}, unpaired {unpaired}, unknown {unknown}")
    return lines


def test_parameters_read_every_figure():
    figures = long_records.read_parameters(PARAMETERS.replace("+gain=1.5", "+gain=29.8"), "p")
    assert figures["gain"] == 29.8 and figures["step_ns"] == 1.5 and len(figures) == 15


@pytest.mark.parametrize("text", [
    "",
    PARAMETERS.replace("+gain=1.5\n", ""),
    PARAMETERS + "+gain=2\n",
    PARAMETERS + "+volume=2\n",
    PARAMETERS.replace("+gain=1.5", "+gain=high"),
    PARAMETERS.replace("+gain=1.5", "+gain=nan"),
    PARAMETERS.replace("+gain=1.5", "gain = 1.5"),
])
def test_parameters_reject_missing_or_garbled_files(text):
    with pytest.raises(ValueError):
        long_records.read_parameters(text, "p")


def test_corners_are_named_by_folder():
    paths = [Path("build/long/tt/model_parameters.txt"), Path("build/long/ss_hot/model_parameters.txt")]
    assert long_records.corner_names(paths) == ["tt", "ss_hot"]
    with pytest.raises(ValueError):
        long_records.corner_names([paths[0], Path("elsewhere/tt/model_parameters.txt")])


def test_records_read_every_record():
    lines = record_lines()
    lines[4] = lines[4].replace("bit errors 0, failures 0", "bit errors 2, failures 3")
    records = long_records.read_records("\n".join(["  record_4: bit 7 read 1"] + lines + ["records = 30", ""]))
    assert len(records) == 30
    assert records[0] == {"rate": 10, "speed": 30, "offset": -10, "bits": 203, "errors": 0, "failures": 0,
                          "unpaired": 0, "unknown": 0}
    assert long_records.result(records[4]) == "miss"
    assert records[3]["speed"] == -30 and long_records.result(records[3]) == "pass"


@pytest.mark.parametrize("output", [
    "",
    "\n".join(record_lines()),
    "\n".join(record_lines() + ["records = 29"]),
    "\n".join(record_lines(skip=(20, 30, 0)) + ["records = 29"]),
    "\n".join(record_lines() + record_lines()[:1] + ["records = 31"]),
    "\n".join(record_lines(errors=4, failures=2) + ["records = 30"]),
    "\n".join(record_lines() + ["records = 30", "records = 30"]),
    "\n".join(record_lines()[:-1] + ["record 30 kbit/s, speed -30%, offset 10 mV: bits 203",
                                       "records = 30"]),
])
def test_records_reject_missing_or_garbled_runs(output):
    with pytest.raises(ValueError):
        long_records.read_records(output)


def test_record_results():
    record = {"failures": 0, "unpaired": 0, "unknown": 0}
    assert long_records.result(record) == "pass"
    assert long_records.result({**record, "failures": 1, "unpaired": 1}).startswith("miss")
    assert long_records.result({**record, "failures": 1, "unknown": 1}).startswith("fail")


# RTL

def test_rtl_lints_clean_in_verilator(tmp_path):
    run([tool("verilator"), "--lint-only", "-Wall", str(RTL)], tmp_path, 120)


def test_rtl_reads_in_yosys_slang(tmp_path):
    script = f"read_slang {RTL}; hierarchy -check -top f2f_decoder; proc; check -assert"
    run([tool("yosys"), "-q", "-p", script], tmp_path, 300)


# TESTBENCH

def test_testbench_passes_in_icarus(tmp_path):
    build, execute = logic_bench.icarus_commands(tmp_path)
    run([str(part) for part in build], tmp_path, 120)
    check_testbench(run([str(part) for part in execute], tmp_path, 600))


def test_testbench_passes_in_verilator(tmp_path):
    build, execute = logic_bench.verilator_commands(tmp_path)
    run([str(part) for part in build], tmp_path, 900)
    check_testbench(run([str(part) for part in execute], tmp_path, 300))


# COSIMULATION WRAPPER

def test_cosim_wrapper_compiles(tmp_path):
    image = tmp_path / "decode_cosim.vvp"
    run([tool("iverilog"), "-g2012", "-o", str(image), str(WRAPPER), str(RTL)], tmp_path, 120)
    assert image.stat().st_size > 0
