#!/usr/bin/env python3
"""Write a magnetic-stripe head record as an ngspice PWL subcircuit and a JSON description."""

import argparse
import json
import math
import sys
from pathlib import Path

SYNC_ZEROS = "0000"
DATA = "10110010"
TRAILING_ZEROS = "00"
LEAD_CELLS = 4


def transitions(bits, rate, start_s):
    """Flux reversal times of an F-2F record: every cell boundary, and mid-cell for a one."""
    cell = 1.0 / rate
    times = [start_s]
    for index, bit in enumerate(bits):
        if bit == "1":
            times.append(start_s + (index + 0.5) * cell)
        times.append(start_s + (index + 1) * cell)
    return times


def emf(time, pulses, amplitude, pw50):
    """Alternating Lorentzian pulses, the first one positive."""
    total = 0.0
    for index, centre in enumerate(pulses):
        sign = 1.0 if index % 2 == 0 else -1.0
        x = 2.0 * (time - centre) / pw50
        total += sign * amplitude / (1.0 + x * x)
    return total


def build(bits, amplitude, rate, pw50_cells, start_s, tail_s, step_s):
    if not set(bits) <= {"0", "1"} or not bits:
        raise ValueError(f"bits must be a string of 0 and 1, got {bits!r}")
    for name, value in (("amplitude", amplitude), ("rate", rate), ("pw50_cells", pw50_cells),
                        ("step_s", step_s)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive, got {value!r}")
    if start_s < 0 or tail_s < 0:
        raise ValueError("start and tail times must not be negative")
    cell = 1.0 / rate
    pw50 = pw50_cells * cell
    pulses = transitions(bits, rate, start_s)
    stop = start_s + len(bits) * cell + tail_s
    # The source is zero until LEAD_CELLS before the first reversal, and the pulse tails fade in over
    # the first half of that lead-in, so the head starts quiet and without a step. A long quiet
    # lead-in then costs one PWL point, not one each step_s.
    begin = max(0.0, start_s - LEAD_CELLS * cell)
    fade = (start_s - begin) / 2.0
    first = int(math.ceil(begin / step_s - 1e-9))
    count = int(round(stop / step_s))
    samples = [(0.0, 0.0)] if first > 0 else []
    for k in range(first, count + 1):
        t = k * step_s
        age = t - begin
        weight = 0.5 * (1.0 - math.cos(math.pi * age / fade)) if age < fade else 1.0
        samples.append((t, weight * emf(t, pulses, amplitude, pw50)))
    description = {
        "bits": bits,
        "sync_zeros": len(SYNC_ZEROS),
        "data_first": len(SYNC_ZEROS),
        "data_bits": len(DATA),
        "rate": rate,
        "cell_s": cell,
        "start_s": start_s,
        "stop_s": stop,
        "amplitude": amplitude,
        "pw50_s": pw50,
        "pulses_s": pulses,
    }
    return samples, description


def write_spice(path, samples, name):
    lines = [f".subckt {name} P N", "VEMF P N PWL("]
    lines += [f"+ {t:.9e} {v:.9e}" for t, v in samples]
    lines += ["+ )", f".ends {name}", ""]
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--amplitude", type=float, default=1.0, help="peak EMF of a lone pulse, V")
    parser.add_argument("--rate", type=float, default=20e3, help="bit rate, bit/s")
    parser.add_argument("--pw50", type=float, default=0.15, help="PW50 as a share of the bit cell")
    parser.add_argument("--bits", default=SYNC_ZEROS + DATA + TRAILING_ZEROS)
    parser.add_argument("--start-us", type=float, default=50.0, help="first flux reversal")
    parser.add_argument("--tail-us", type=float, default=50.0, help="quiet head after the last cell")
    parser.add_argument("--step-us", type=float, default=0.25, help="PWL time step")
    parser.add_argument("--name", default="head_record", help="subcircuit name")
    parser.add_argument("--out", required=True, help="SPICE file to write; a .json is written beside it")
    args = parser.parse_args(argv)
    try:
        samples, description = build(args.bits, args.amplitude, args.rate, args.pw50,
                                     args.start_us * 1e-6, args.tail_us * 1e-6, args.step_us * 1e-6)
    except ValueError as error:
        parser.error(str(error))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    write_spice(out, samples, args.name)
    out.with_suffix(".json").write_text(json.dumps(description, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
