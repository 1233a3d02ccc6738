# ============================================================================
# startup.py: start-up calibration run of the converter
# ============================================================================
# The calibration bench judges this run, and the staircase and sine benches
# load the trim that it settles to through trim_in with cal_skip high. All of
# them fill the same deck at a corner, so the run store simulates it once.

from pathlib import Path
from string import Template

from rawcurrent.conversion import CODE_BITS, TRIM_BITS, first_rise, read_record, word_at
from rawcurrent.converter_run import (PERIOD, TSTART, corner_files, cpu_seconds, link_logic, run_ngspice, simulate,
                                      trim_levels)

RECORD     = "calibration.data"
CAL_K_BITS = ["v(k2)", "v(k1)", "v(k0)"]
STAGE_BITS = ["v(s1a)", "v(s1b)"]
SIGNALS    = ["v(clkl)", "v(rst_n)", "v(done)", "v(valid)", *CODE_BITS, *STAGE_BITS, *TRIM_BITS,
              "v(force_en)", "v(force_hi)", *CAL_K_BITS]
# cal_done is due 101 periods after the clock starts, so stop 3 periods later
STOP       = TSTART + 104 * PERIOD
# the search starts from trim_in, held at mid-scale
MID_TRIM   = 16


def calibration_run(folder, input_ua=0.0):
    """Record and analysis time of the converter from reset until calibration is done, input at rest."""
    return simulate(folder, RECORD.removesuffix(".data"), SIGNALS, STOP, skip=0, trim=MID_TRIM,
                    input_points=((0.0, input_ua),))


def calibrated_trim(folder, vdd):
    """Trim that the start-up calibration settles to in the record in folder."""
    table = read_record(folder / RECORD, ["v(rst_n)", "v(done)", *TRIM_BITS])
    time = table["time"]
    release = first_rise(time, table["v(rst_n)"], vdd / 2, what="rst_n")
    first_rise(time, table["v(done)"], vdd / 2, after=release, what="cal_done")
    return int(word_at(table, TRIM_BITS, [time[-1]], vdd)[0])


def run_trimmed(folder, vdd, template):
    """Calibration run, then the converter deck template filled with the trim it settled to and run.

    Returns the trim and the analysis time of both runs in seconds.
    """
    _, seconds = calibration_run(folder)
    trim = calibrated_trim(folder, vdd)
    link_logic(folder)
    deck = Path(folder) / Path(template).name
    deck.write_text(Template(Path(template).read_text()).substitute(corner_files(), **trim_levels(trim)))
    return trim, seconds + cpu_seconds(run_ngspice(deck))
