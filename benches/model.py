#!/usr/bin/env python3
# ============================================================================
# model.py: model linearity and SNDR from block fits at one corner
# ============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from rawcurrent.conversion import sndr_db  # noqa: E402
from rawcurrent.converter_run import setting  # noqa: E402
from rawcurrent.linearity import MeasurementError  # noqa: E402
from rawcurrent.model_fit import fit_corner, parameter_lines  # noqa: E402
from rawcurrent.model_run import (SINE_CYCLES, build, convert, ramp_levels, ramp_linearity,  # noqa: E402
                                  sine_levels)


def main():
    try:
        folder = Path(setting("SIGNOFF_DIR"))
        corner = setting("SIGNOFF_CORNER")
        fit = fit_corner(folder / "blocks", setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"))
        binary = build(folder / "model", fit, f"model block runs at {corner}")
        ramp = convert(binary, "ramp", ramp_levels())
        linearity = ramp_linearity(ramp.levels, ramp.codes)
        sine = convert(binary, "sine", sine_levels())
        sndr = sndr_db(sine.codes, SINE_CYCLES)
    except MeasurementError as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    for line in parameter_lines(fit):
        print(f"parameter {line}", file=sys.stderr)
    print(f"missing_codes = {linearity.missing}")
    print(f"dnl_lsb = {np.max(np.abs(linearity.dnl)):.4f}")
    print(f"inl_lsb = {np.max(np.abs(linearity.inl)):.4f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"trim_code = {ramp.trim}")
    print(f"cal_cycles = {ramp.cycles}")
    print(f"stage1_gain_trim16 = {fit.trims[16].gain:.5f}")
    print(f"stage2_gain = {fit.residue2.gain:.5f}")
    print(f"noise_held_ua = {fit.noise_held:.4f}")
    print(f"noise_comparator_ua = {fit.noise_comparator:.4f}")
    print(f"supply_tau_ns = {fit.supply_tau_ns:.1f}")
    print(f"simulation_cpu_s = {fit.cpu_seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
