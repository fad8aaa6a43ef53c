import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402


# FIGURES

def test_figures_reads_name_value_lines():
    log = "Doing analysis\nwindow_mv = 61.1351\n trip_up_mv = 30.6\nnote: x = y\n"
    assert model_bench.figures(log) == {"window_mv": 61.1351, "trip_up_mv": 30.6}


def test_figures_rejects_nan():
    with pytest.raises(BenchError):
        model_bench.figures("gain = nan\n")


def test_need_fails_on_a_missing_figure():
    with pytest.raises(BenchError, match="trip_down_mv"):
        model_bench.need({"trip_up_mv": 30.0}, ["trip_up_mv", "trip_down_mv"], "comparator")


# TABLES

def write(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    return path


def test_table_reads_named_columns(tmp_path):
    path = write(tmp_path, " time a b\n 0 1 2\n 1 3 4\n")
    scale, columns = model_bench.table(path, ["b"])
    assert list(scale) == [0, 1]
    assert list(columns["b"]) == [2, 4]


@pytest.mark.parametrize("text", ["", " time a\n", " time a\n 0 1\n 1 x\n", " time a\n 0 1\n 1 2 3\n"])
def test_table_rejects_short_or_garbled_files(tmp_path, text):
    with pytest.raises(BenchError):
        model_bench.table(write(tmp_path, text), ["a"])


def test_table_rejects_a_missing_column(tmp_path):
    with pytest.raises(BenchError, match="no column b"):
        model_bench.table(write(tmp_path, " time a\n 0 1\n 1 2\n"), ["b"])


def test_table_rejects_a_missing_file(tmp_path):
    with pytest.raises(BenchError):
        model_bench.table(tmp_path / "absent.txt", ["a"])


# RESPONSE FIT

def test_fit_recovers_gain_and_poles():
    frequency = np.logspace(0, 7, 141)
    head_hz = model_bench.head_pole_hz(22.5e3)
    measured = model_bench.response(frequency, 29.8, 8.0, 3.0e5, 1.5e6, head_hz)
    fit = model_bench.fit_response(frequency, measured, 22.5e3)
    assert fit["gain"] == pytest.approx(29.8, rel=1e-3)
    assert fit["highpass_hz"] == pytest.approx(8.0, rel=1e-2)
    assert fit["pole1_hz"] == pytest.approx(3.0e5, rel=1e-2)
    assert fit["pole2_hz"] == pytest.approx(1.5e6, rel=1e-2)


def test_input_resistance_at_10_khz():
    frequency = np.array([1e3, 1e4, 1e5])
    current = np.array([1e-5, 2e-5, 3e-5], dtype=complex)
    inputs = current * np.array([20e3, 22e3, 30e3])
    assert model_bench.input_resistance(frequency, inputs, current) == pytest.approx(22e3)


# EDGES

def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 2.0, 2.0, 0.0])
    level = np.full(4, 1.5)
    edges = model_bench.crossings(time, signal, level)
    assert edges == [(pytest.approx(0.75), 1), (pytest.approx(2.25), 0)]


def test_edge_error_is_the_largest_difference_in_percent_of_the_cell():
    transistors = [(10e-6, 1), (60e-6, 0), (110e-6, 1)]
    model = [(10.2e-6, 1), (59.5e-6, 0), (110.1e-6, 1)]
    assert model_bench.edge_error_pct(model, transistors, 50e-6) == pytest.approx(1.0)
    assert model_bench.edge_error_pct(transistors, model, 50e-6) == pytest.approx(1.0)


def test_edge_error_rejects_unequal_counts():
    with pytest.raises(BenchError, match="edges"):
        model_bench.edge_error_pct([(1e-6, 1)], [(1e-6, 1), (2e-6, 0)], 50e-6)


def test_edge_error_rejects_an_edge_the_other_way():
    with pytest.raises(BenchError, match="other way"):
        model_bench.edge_error_pct([(1e-6, 0)], [(1e-6, 1)], 50e-6)


def test_edge_error_rejects_no_edges():
    with pytest.raises(BenchError):
        model_bench.edge_error_pct([], [], 50e-6)


def test_model_edges_file_must_be_well_formed(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("36090.320 1\n87142.995 0\n")
    assert model_bench.read_model_edges(path) == [(pytest.approx(36.09032e-6), 1),
                                                 (pytest.approx(87.142995e-6), 0)]
    path.write_text("36090.320 1\n87142.995\n")
    with pytest.raises(BenchError):
        model_bench.read_model_edges(path)
