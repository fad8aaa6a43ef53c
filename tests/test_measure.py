import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

RECORD = {"bits": "0000" + "10110010" + "00", "data_first": 4, "data_bits": 8,
          "cell_s": 50e-6, "start_s": 50e-6}


def strobes_of(bits, lead=-8e-6):
    """Strobes near the end of each cell from the fourth on, as the decoder gives them."""
    return [(RECORD["start_s"] + (k + 1) * RECORD["cell_s"] + lead, int(b))
            for k, b in enumerate(bits) if k >= 3]


# WAVEFORM FILES

def write(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in r) for r in rows) + "\n")
    return path


def test_read_wrdata_by_name(tmp_path):
    f = write(tmp_path / "w.txt", ["time", "a", "b"], [(0, 1, 2), (1e-6, 3, 4), (2e-6, 5, 6)])
    w = measure.read_wrdata(f, ["b", "a"])
    assert w["a"] == [1, 3, 5] and w["b"] == [2, 4, 6]


@pytest.mark.parametrize("text", ["time a\n0 1\n1 x\n2 3\n", "time a\n0 1\n1 2\n0.5 3\n", "time b\n0 1\n1 2\n2 3\n",
                                  "time a\n0 1\n", "time a\n0 1\n1\n2 3\n", "time a\n0 1\n1 nan\n2 3\n"])
def test_read_wrdata_refuses_garbled_files(tmp_path, text):
    f = tmp_path / "w.txt"
    f.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(f, ["a"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["a"])


# LEVELS AND TIMES

def test_mean_after_known_answer():
    t = list(np.linspace(0, 1, 101))
    v = [2 * x for x in t]
    assert measure.mean_after(t, v, 0.5) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        measure.mean_after(t, v, 2.0)


def test_crossings_rising_and_falling():
    t = [0, 1, 2, 3, 4]
    v = [0, 2, 0, 2, 0]
    assert measure.first_crossing(t, v, 1.0) == pytest.approx(0.5)
    assert measure.last_crossing(t, v, 1.0) == pytest.approx(2.5)
    assert measure.first_crossing(t, v, 1.0, rising=False) == pytest.approx(1.5)
    assert measure.last_crossing(t, v, 1.0, rising=False) == pytest.approx(3.5)
    assert measure.first_crossing(t, v, 3.0) is None


def test_settle_time_of_an_exponential():
    tau = 2e-6
    t = list(np.linspace(0, 40e-6, 40001))
    v = [1 - math.exp(-x / tau) for x in t]
    assert measure.settle_time(t, v, 1.0, 1e-3) == pytest.approx(tau * math.log(1e3), rel=1e-3)
    assert measure.settle_time(t, v, 1.0, 2e-3) == pytest.approx(tau * math.log(500), rel=1e-3)


def test_settle_time_sees_a_late_excursion_either_way():
    t = list(range(10))
    for sign in (1, -1):
        v = [0.0] * 10
        v[6] = sign * 0.5
        assert measure.settle_time(t, v, 0.0, 0.1) == 6


def test_settle_time_against_a_moving_target():
    t = [0, 1, 2, 3, 4]
    target = [0, 1, 2, 3, 4]
    v = [1, 1, 2.05, 3, 4]
    assert measure.settle_time(t, v, target, 0.1) == 0
    assert measure.settle_time(t, v, target, 0.01) == 2


def test_settle_time_fails_when_not_settled():
    with pytest.raises(MeasureError):
        measure.settle_time([0, 1, 2], [0, 0, 1], 0.0, 0.1)


# EDGES

def square(edges, start=0, points=20):
    levels = []
    state = start
    for _ in range(edges + 1):
        levels += [1.2 * state] * points
        state = 1 - state
    return list(range(len(levels))), levels


@pytest.mark.parametrize("edges", [0, 1, 2, 7])
@pytest.mark.parametrize("start", [0, 1])
def test_count_edges_known_answer(edges, start):
    t, v = square(edges, start)
    assert measure.count_edges(t, v, 0.24, 0.96) == (edges, start)


def test_count_edges_ignores_a_partial_swing():
    t = list(range(6))
    v = [0, 0, 0.5, 0, 0, 0]
    assert measure.count_edges(t, v, 0.24, 0.96) == (0, 0)
    v = [1.2, 1.2, 0.5, 1.2, 0.1, 1.2]
    assert measure.count_edges(t, v, 0.24, 0.96) == (2, 1)


def test_count_edges_refuses_an_undecided_start():
    with pytest.raises(MeasureError):
        measure.count_edges([0, 1], [0.6, 0.6], 0.24, 0.96)
    with pytest.raises(MeasureError):
        measure.count_edges([0, 1], [0, 0], 0.96, 0.24)


# DECODER LOG

def test_read_strobes(tmp_path):
    f = tmp_path / "strobes.txt"
    f.write_text("1000 card 1\n200000 0\n250000 1\n")
    assert measure.read_strobes(f) == [(pytest.approx(200e-6), 0), (pytest.approx(250e-6), 1)]


@pytest.mark.parametrize("text", ["200000 2\n", "abc 1\n", "100 card\n", "100 0 1\n"])
def test_read_strobes_refuses_garbled_lines(tmp_path, text):
    f = tmp_path / "strobes.txt"
    f.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_strobes(f)


def test_read_strobes_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_strobes(tmp_path / "strobes.txt")


def test_perfect_decode_scores_zero():
    assert measure.bit_errors(strobes_of(RECORD["bits"]), RECORD) == 0
    assert measure.bit_errors(strobes_of(RECORD["bits"], lead=+10e-6), RECORD) == 0


def test_silent_decoder_scores_eight():
    assert measure.bit_errors([], RECORD) == 8


def test_each_wrong_data_bit_counts_once():
    bits = list(RECORD["bits"])
    bits[4] = "0"
    assert measure.bit_errors(strobes_of("".join(bits)), RECORD) == 1
    bits[5] = "1"
    assert measure.bit_errors(strobes_of("".join(bits)), RECORD) == 2


def test_swapped_data_scores_every_bit():
    inverted = RECORD["bits"][:4] + "".join("1" if b == "0" else "0" for b in RECORD["bits"][4:12]) + "00"
    assert measure.bit_errors(strobes_of(inverted), RECORD) == 8


def test_strobes_that_match_no_bit_count():
    strobes = strobes_of(RECORD["bits"])
    assert measure.bit_errors(strobes + [(strobes[5][0] + 2e-6, 1)], RECORD) == 1
    assert measure.bit_errors(strobes + [(5e-6, 0)], RECORD) == 1
    wrong_sync = [(t, 1 - b) if i == 0 else (t, b) for i, (t, b) in enumerate(strobes)]
    assert measure.bit_errors(wrong_sync, RECORD) == 1


def test_a_missing_sync_strobe_is_no_error_but_a_missing_data_bit_is():
    strobes = strobes_of(RECORD["bits"])
    assert measure.bit_errors(strobes[1:], RECORD) == 0
    assert measure.bit_errors(strobes[:1] + strobes[2:], RECORD) == 1


def test_record_description_must_be_complete(tmp_path):
    f = tmp_path / "r.json"
    f.write_text('{"bits": "0101"}')
    with pytest.raises(MeasureError):
        measure.read_record(f)
