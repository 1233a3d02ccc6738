#!/usr/bin/env python3
# ============================================================================
# residue_jump.py: stage-1 residue jumps against half the back-end span
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from rawcurrent.converter_run import setting  # noqa: E402
from rawcurrent.linearity import MeasurementError  # noqa: E402
from rawcurrent.prediction import jump_error_pct, predict  # noqa: E402

MID_TRIM = 16


def main():
    try:
        folder = setting("SIGNOFF_DIR")
        prediction = predict(folder, setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"))
        table, backend = prediction.table, prediction.backend
        half_span = backend.span / 2
        jumps = (table.jump_high(prediction.trim), table.jump_low(prediction.trim))
        raw_jumps = (table.jump_high(MID_TRIM), table.jump_low(MID_TRIM))
        error = jump_error_pct(jumps, half_span)
        raw_error = jump_error_pct(raw_jumps, half_span)
    except MeasurementError as failure:
        print(f"residue_jump: {failure}", file=sys.stderr)
        return 1

    print(f"error_pct = {error:.4f}")
    print(f"raw_error_pct = {raw_error:.4f}")
    print(f"trim_code = {prediction.trim}")
    print(f"span_ua = {backend.span:.4f}")
    print(f"first_transition_ua = {backend.first:.4f}")
    print(f"last_transition_ua = {backend.last:.4f}")
    print(f"jump_high_ua = {jumps[0]:.4f}")
    print(f"jump_low_ua = {jumps[1]:.4f}")
    print(f"raw_jump_high_ua = {raw_jumps[0]:.4f}")
    print(f"raw_jump_low_ua = {raw_jumps[1]:.4f}")
    for bit, trial, total in zip(range(4, -1, -1), prediction.trials, prediction.sums):
        print(f"trial_bit{bit} = {trial}")
        print(f"sum_bit{bit} = {total}")
    for index, current in sorted(backend.transitions.items()):
        print(f"transition_{index}_ua = {current:.4f}")
    print(f"simulation_cpu_s = {prediction.cpu_seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
