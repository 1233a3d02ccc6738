#!/usr/bin/env python3
# ============================================================================
# sine.py: SNDR, power and trim of the converter on a sine
# ============================================================================
# A command bench: one converter run through the start-up calibration into the
# sine. Given a folder, the script reads the record and log already in it.

import argparse
import os
import sys
from pathlib import Path
from string import Template

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from rawcurrent.conversion import (TRIM_BITS, codes_after_edges, last_valid, read_record,  # noqa: E402
                                   sine_amplitude, sndr_db, word)
from rawcurrent.converter_run import corner_files, environment, link_logic, measured, run_ngspice  # noqa: E402
from rawcurrent.linearity import MeasurementError  # noqa: E402

DECK        = ROOT / "benches" / "sine.sp"
SINE_CYCLES = 3
RECORD      = 64
# 30 uA peak on each pin is 60 uA differential, 30 codes of 2 uA
AMPLITUDE_CODES = 30.0
# codes change a few ns after the rising edge, so read them mid-period
READ_DELAY  = 25e-9


def main():
    parser = argparse.ArgumentParser(description="SNDR, power and trim of the converter on a sine")
    parser.add_argument("folder", nargs="?", type=Path, help="read the record and log already in this folder")
    arguments = parser.parse_args()

    try:
        if arguments.folder:
            folder, vdd = arguments.folder, float(os.environ.get("SIGNOFF_VDD", "1.8"))
        else:
            folder, vdd = environment()
            link_logic(folder)
            deck = folder / DECK.name
            deck.write_text(Template(DECK.read_text()).substitute(corner_files()))
            run_ngspice(deck)
        table = read_record(folder / "sine.data", TRIM_BITS + ["v(done)"])
        codes, valid = codes_after_edges(table, vdd, READ_DELAY)
        record = last_valid(codes, valid, RECORD)
        trim = word([[table[name][-1]] for name in TRIM_BITS], vdd / 2)[0]
        power = measured((folder / "sine.log").read_text(errors="replace"), "power_mw")
    except (MeasurementError, OSError) as error:
        sys.exit(f"sine: {error}")

    print("codes: " + " ".join(str(code) for code in record), file=sys.stderr)
    amplitude = sine_amplitude(record, SINE_CYCLES)
    print(f"sndr_db = {sndr_db(record, SINE_CYCLES):.3f}")
    print(f"power_mw = {power:.4f}")
    print(f"amplitude_codes = {amplitude:.3f}")
    print(f"full_scale_error_pct = {100 * (amplitude / AMPLITUDE_CODES - 1):.2f}")
    print(f"trim_code = {trim}")
    print(f"min_code = {record.min()}")
    print(f"max_code = {record.max()}")


if __name__ == "__main__":
    main()
