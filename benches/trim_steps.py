#!/usr/bin/env python3
# ============================================================================
# trim_steps.py: worst trim step over the mismatch draws
# ============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from rawcurrent.linearity import MeasurementError  # noqa: E402
from rawcurrent.trim_steps import read_draw, step_sigma, worst_draws  # noqa: E402

RECORD = "trim_steps.data"


def between(code):
    return f"{code} to {code + 1}"


def draw_order(path):
    name = path.parent.name
    stem, _, number = name.rpartition("_")
    return (stem, int(number)) if number.isdigit() else (name, 0)


def main(argv):
    parser = argparse.ArgumentParser(description="worst trim step over the draws of a run")
    parser.add_argument("folder", type=Path, help="output folder of signoff sim")
    parser.add_argument("--draws", type=int, required=True, help="number of draws the run must hold")
    args = parser.parse_args(argv[1:])

    records = sorted(args.folder.glob(f"spec/trim_steps/*/{RECORD}"), key=draw_order)
    try:
        if len(records) != args.draws:
            raise MeasurementError(f"{args.folder} holds {len(records)} records, not {args.draws}")
        draws = [read_draw(path, path.parent.name) for path in records]
        low, high = worst_draws(draws)
        sigma = step_sigma(draws)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # ---- each draw
    for draw in draws:
        print(f"{draw.name}: smallest {draw.smallest:.3f} ({between(draw.smallest_code)}), "
              f"largest {draw.largest:.3f} ({between(draw.largest_code)})")

    # ---- over the draws
    widest = int(sigma.argmax())
    figures = [("smallest_step", low.smallest, f"{low.name}, {between(low.smallest_code)}"),
               ("largest_step", high.largest, f"{high.name}, {between(high.largest_code)}"),
               ("largest_step_sigma", sigma[widest], between(widest))]
    for name, value, where in figures:
        print(f"{name} = {value:.3f}  ({where})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
