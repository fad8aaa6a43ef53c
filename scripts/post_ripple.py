#!/usr/bin/env python3
"""Count comparator edges of a ripple run from both starting states."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, count_edges, read_wrdata  # noqa: E402

# Each copy of the channel is named by the state its comparator starts in.
STATES = {"low": 0, "high": 1}
WINDOW_S = 570e-6   # start of the 200 us window, after the ripple has run for 20 us


def main(argv):
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    total = 0
    try:
        columns = read_wrdata(run / "ripple.txt", ["vdda_low", "rx_low", "vdda_high", "rx_high", "vddl"])
        window = [i for i, t in enumerate(columns["time"]) if t >= WINDOW_S]
        if not window:
            raise MeasureError("the run ends before the window")
        vddl = min(columns["vddl"][i] for i in window)
        times = [columns["time"][i] for i in window]
        for name, expected in STATES.items():
            rx = [columns[f"rx_{name}"][i] for i in window]
            edges, start = count_edges(times, rx, 0.2 * vddl, 0.8 * vddl)
            if start != expected:
                raise MeasureError(f"the {name} copy started in state {start}")
            print(f"edges_from_{name} = {edges}")
            total += edges
    except MeasureError as error:
        print(f"post_ripple: {error}", file=sys.stderr)
        return 1
    print(f"edges = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
