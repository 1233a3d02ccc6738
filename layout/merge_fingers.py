#!/usr/bin/env python3
# ============================================================================
# merge_fingers.py: writes the extracted sh_core with its fingers merged
# ============================================================================
# The reductions and their reasons are in python/rawcurrent/fingers.py.
#
# Usage: merge_fingers.py EXTRACTED.spice MERGED.spice
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from rawcurrent.fingers import ExtractionError, merge  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as source:
            text = source.read()
        merged = merge(text)
    except (OSError, ExtractionError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as target:
        target.write(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
