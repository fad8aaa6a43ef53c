#!/usr/bin/env python3
"""Baseline of OUT - VREF when the comparator is released during a card, and its return after the card."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, first_crossing, mean_after, read_record, read_wrdata  # noqa: E402
from post_startup import (READY_BAND, band_entry, edges_after, last_fall,  # noqa: E402
                          read_operating_point)

# Two zero cells hold one pulse of each sign, so OUT - VREF averaged over them is the baseline.
# Windows keep two cells clear of the ends of the zeros, where another pulse's tail is under 1 mV.
MARGIN_CELLS = 2
FADE_S = 200e-6


def read_card(path):
    record = read_record(path)
    try:
        cell = float(record["cell_s"])
        start = float(record["start_s"])
        pulses = [float(t) for t in record.get("pulses_s", [])]
    except (ValueError, TypeError) as error:
        raise MeasureError(f"{path}: unreadable record ({error})") from None
    if not pulses or cell <= 0:
        raise MeasureError(f"{path}: no reversals")
    bits = record["bits"]
    zeros = len(bits) - len(bits.lstrip("0"))
    return cell, start, start + zeros * cell, max(pulses), pulses


def main(argv):
    if len(argv) != 2:
        print("usage: post_powerup_card.py RECORD.json", file=sys.stderr)
        return 2
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        cell, zeros_start, zeros_end, last, pulses = read_card(argv[1])
        settled, full_rail = read_operating_point(run / "powerup_card_op.txt")
        w = read_wrdata(run / "powerup_card.txt", ["vdda", "offset", "acq", "rx", "vddl"])
        t = w["time"]
        t95 = first_crossing(t, w["vdda"], 0.95 * full_rail)
        if t95 is None:
            raise MeasureError("the rail never reaches 95%")
        t_acq = last_fall(t, w["acq"], w["vdda"], "ACQ")

        # RELEASE
        # One window ends as ACQ falls and the other starts once the fast mode has faded out.
        before = (t_acq - 2 * cell, t_acq)
        faded = (t_acq + FADE_S, t_acq + FADE_S + 2 * cell)
        for window in (before, faded):
            if window[0] < zeros_start + MARGIN_CELLS * cell or window[1] > zeros_end - MARGIN_CELLS * cell:
                raise MeasureError("the release does not fall among the card's leading zeros")
        at_release = mean_after(t, w["offset"], *before) - settled
        after_fade = mean_after(t, w["offset"], *faded) - settled

        # QUIET HEAD
        quiet = last + MARGIN_CELLS * cell
        if quiet >= t[-1]:
            raise MeasureError("the run ends before the card has passed")
        residuals = [v - settled for time, v in zip(t, w["offset"]) if time >= quiet]
        after_card = max(residuals, key=abs)
        t_band = band_entry(t, w["offset"], settled, READY_BAND)

        # EDGES
        vddl = min(w["vddl"])
        edges = edges_after(t, w["rx"], vddl, t_acq)
        quiet_edges = edges_after(t, w["rx"], vddl, quiet, low_at_start=False)
    except MeasureError as error:
        print(f"post_powerup_card: {error}", file=sys.stderr)
        return 1
    print(f"settled_offset_mv = {settled * 1e3:.4f}")
    print(f"acq_fall_us = {(t_acq - t95) * 1e6:.3f}")
    print(f"release_residual_mv = {at_release * 1e3:.3f}")
    print(f"faded_residual_mv = {after_fade * 1e3:.3f}")
    print(f"card_residual_mv = {after_card * 1e3:.3f}")
    print(f"quiet_head_us = {(t_band - last) * 1e6:.1f}")
    print(f"card_reversals = {sum(1 for time in pulses if time > t_acq)}")
    print(f"card_edges = {edges}")
    print(f"quiet_edges = {quiet_edges}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
