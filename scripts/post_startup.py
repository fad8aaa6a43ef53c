#!/usr/bin/env python3
"""Settling of the bias after the analog rail reaches 95%, and the order in which START falls."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (MeasureError, first_crossing, last_crossing, mean_after,  # noqa: E402
                     read_wrdata, settle_time)

LADDER_TOLERANCE = 0.02      # share of the final ladder current
# START may fall once the window is within 3 mV of its final 60 mV.
RELEASE_TOLERANCE = 0.05     # share of the final ladder current, when START falls
VREF_TOLERANCE = 2e-3        # V from its final value
# The divider's share of the rail moves by up to 14 mV over the ramp (rppd voltage coefficient,
# ff_hot), so a lagging or displaced VREF is told apart from that by 20 mV.
TRACK_TOLERANCE = 20e-3      # V from its final share of the present rail, when START falls
ALIVE = 1.0                  # V of rail below which START means nothing


def main(argv):
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        w = read_wrdata(run / "startup.txt", ["vdda", "iladder", "vref", "start"])
        t = w["time"]
        tail = t[-1] - 0.05 * (t[-1] - t[0])
        vdd = mean_after(t, w["vdda"], tail)
        ladder = mean_after(t, w["iladder"], tail)
        vref = mean_after(t, w["vref"], tail)
        t95 = first_crossing(t, w["vdda"], 0.95 * vdd)
        if t95 is None:
            raise MeasureError("the rail never reaches 95%")
        if ladder <= 0:
            raise MeasureError("no ladder current")
        t_ladder = settle_time(t, w["iladder"], ladder, LADDER_TOLERANCE * ladder)
        t_vref = settle_time(t, w["vref"], vref, VREF_TOLERANCE)
        if w["start"][-1] > 0.1 * vdd:
            raise MeasureError("START never falls")
        t_start = last_crossing(t, w["start"], 0.5 * vdd, rising=False)
        if t_start is None:
            raise MeasureError("START is low from the first sample")
        t_release = next(time for time, rail, start in zip(t, w["vdda"], w["start"])
                         if rail > ALIVE and start < 0.5 * rail)
        t_usable = settle_time(t, w["iladder"], ladder, RELEASE_TOLERANCE * ladder)
        share = vref / vdd
        t_track = settle_time(t, w["vref"], [share * v for v in w["vdda"]], TRACK_TOLERANCE)
    except MeasureError as error:
        print(f"post_startup: {error}", file=sys.stderr)
        return 1
    errors = int(t_release < t_usable) + int(t_release < t_track)
    print(f"ladder_ua = {ladder * 1e6:.4f}")
    print(f"ladder_settle_us = {(t_ladder - t95) * 1e6:.3f}")
    print(f"vref_settle_us = {(t_vref - t95) * 1e6:.3f}")
    print(f"start_fall_us = {(t_start - t95) * 1e6:.3f}")
    print(f"settle_us = {(max(t_ladder, t_vref, t_start) - t95) * 1e6:.3f}")
    print(f"release_errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
