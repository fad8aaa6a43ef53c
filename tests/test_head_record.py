import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import find_peaks

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import head_record  # noqa: E402

RECORD = "0000" + "10110010" + "00"


def waveform(**overrides):
    args = dict(bits=RECORD, amplitude=1.0, rate=20e3, pw50_cells=0.15, start_s=50e-6,
                tail_s=50e-6, step_s=0.25e-6)
    args.update(overrides)
    samples, description = head_record.build(**args)
    t, v = np.array(samples).T
    return t, v, description


def test_transitions_of_the_record():
    times = head_record.transitions(RECORD, 20e3, 50e-6)
    # 15 cell boundaries and one mid-cell reversal for each of the four ones
    assert len(times) == 19
    assert times[0] == pytest.approx(50e-6)
    assert times[5] == pytest.approx(50e-6 + 4.5 * 50e-6)
    assert times[-1] == pytest.approx(50e-6 + 14 * 50e-6)


def test_first_pulse_is_positive_and_pulses_alternate():
    t, v, description = waveform()
    peaks = description["pulses_s"]
    values = np.interp(peaks, t, v)
    assert values[0] > 0
    assert np.all(np.sign(values[1:]) == -np.sign(values[:-1]))


def test_amplitude_scales_and_is_the_lone_pulse_peak():
    t, v, _ = waveform(bits="0", amplitude=0.02, start_s=200e-6, tail_s=200e-6)
    # the second reversal's tail, 50 us away, takes its share off the first peak
    tail = 1.0 / (1.0 + (2 * 50e-6 / 7.5e-6) ** 2)
    assert v.max() == pytest.approx(0.02 * (1 - tail), rel=1e-3)
    _, v2, _ = waveform(bits="0", amplitude=0.04, start_s=200e-6, tail_s=200e-6)
    assert v2.max() == pytest.approx(2 * v.max(), rel=1e-9)


def test_pw50_is_a_share_of_the_cell():
    t, v, _ = waveform(bits="0", start_s=200e-6, tail_s=200e-6, step_s=0.05e-6)
    first = v[t < 225e-6]
    above = t[: len(first)][first >= 0.5 * first.max()]
    assert above[-1] - above[0] == pytest.approx(0.15 * 50e-6, rel=0.02)


def test_rate_sets_the_cell():
    _, v, d = waveform(rate=10e3)
    assert d["cell_s"] == pytest.approx(100e-6)
    assert d["pulses_s"][1] - d["pulses_s"][0] == pytest.approx(100e-6)
    assert d["pw50_s"] == pytest.approx(15e-6)


def test_peaks_fall_on_the_reversals():
    t, v, d = waveform(step_s=0.1e-6)
    peaks, _ = find_peaks(np.abs(v), height=0.5)
    assert len(peaks) == 19
    assert np.allclose(t[peaks], d["pulses_s"], atol=1.5e-6)


def test_record_starts_quiet():
    t, v, _ = waveform()
    assert v[0] == 0.0
    assert abs(v[1]) < 1e-4


def test_long_lead_in_is_one_point_and_fades_in_before_the_record():
    t, v, d = waveform(start_s=650e-6)
    assert t[0] == 0.0 and v[0] == 0.0
    # quiet until four cells before the first reversal, then a fade over two cells
    assert t[1] == pytest.approx(450e-6)
    assert abs(v[1]) < 1e-12
    full = head_record.emf(560e-6, d["pulses_s"], 1.0, d["pw50_s"])
    assert v[np.argmin(abs(t - 560e-6))] == pytest.approx(full, rel=1e-9)
    half = head_record.emf(500e-6, d["pulses_s"], 1.0, d["pw50_s"])
    assert v[np.argmin(abs(t - 500e-6))] == pytest.approx(0.5 * half, rel=1e-9)
    assert np.all(np.diff(t) > 0)


@pytest.mark.parametrize("overrides", [dict(bits="01x0"), dict(bits=""), dict(amplitude=0.0),
                                       dict(rate=-20e3), dict(step_s=float("nan"))])
def test_bad_arguments_fail(overrides):
    with pytest.raises(ValueError):
        waveform(**overrides)


def test_command_line_writes_both_files(tmp_path):
    out = tmp_path / "record.sp"
    subprocess.run([sys.executable, str(ROOT / "scripts/head_record.py"), "--rate", "20e3",
                    "--amplitude", "0.02", "--out", str(out)], check=True)
    text = out.read_text().splitlines()
    assert text[0] == ".subckt head_record P N"
    assert text[-1] == ".ends head_record"
    description = json.loads(out.with_suffix(".json").read_text())
    assert description["bits"] == RECORD
    assert description["data_first"] == 4 and description["data_bits"] == 8


@pytest.mark.parametrize("argv", [["--rate", "fast"], ["--amplitude", "-1"], ["--bits", "0120"], []])
def test_command_line_refuses_garbled_arguments(tmp_path, argv):
    if argv:
        argv = argv + ["--out", str(tmp_path / "r.sp")]
    result = subprocess.run([sys.executable, str(ROOT / "scripts/head_record.py")] + argv,
                            capture_output=True)
    assert result.returncode != 0
    assert not (tmp_path / "r.sp").exists()
