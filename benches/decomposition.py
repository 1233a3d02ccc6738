#!/usr/bin/env python3
# ============================================================================
# decomposition.py: the mismatch terms of four stages and the flash, one draw
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from rawcurrent.converter_run import setting  # noqa: E402
from rawcurrent.decomposition import simulate  # noqa: E402
from rawcurrent.linearity import MeasurementError  # noqa: E402
from rawcurrent.prediction import setup  # noqa: E402


def main():
    try:
        run = setup(Path(setting("SIGNOFF_DIR")) / "blocks", setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"))
        figures, seconds = simulate(run)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"decomposition.cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
