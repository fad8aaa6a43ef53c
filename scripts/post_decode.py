#!/usr/bin/env python3
"""Score the decoder's strobes of a decode run against its head record."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, bit_errors, read_record, read_strobes  # noqa: E402


def main(argv):
    if len(argv) != 2:
        print("usage: post_decode.py RECORD.json", file=sys.stderr)
        return 2
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        record = read_record(argv[1])
        strobes = read_strobes(run / "strobes.txt")
    except MeasureError as error:
        print(f"post_decode: {error}", file=sys.stderr)
        return 1
    print(f"strobes = {len(strobes)}")
    print(f"bit_errors = {bit_errors(strobes, record)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
