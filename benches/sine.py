#!/usr/bin/env python3
# ============================================================================
# sine.py: SNDR and trim from the sine bench record
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from rawcurrent.conversion import (TRIM_BITS, codes_after_edges, last_valid, read_record, sine_amplitude, sndr_db,
                                   word)
from rawcurrent.linearity import MeasurementError

SINE_CYCLES = 3
RECORD = 64
# 30 uA peak on each pin is 60 uA differential, 30 codes of 2 uA
AMPLITUDE_CODES = 30.0
# codes change a few ns after the rising edge, so read them mid-period
READ_DELAY = 25e-9


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        table = read_record(folder / "sine.data", TRIM_BITS + ["v(done)"])
        codes, valid = codes_after_edges(table, vdd, READ_DELAY)
        record = last_valid(codes, valid, RECORD)
        trim = word([[table[name][-1]] for name in TRIM_BITS], vdd / 2)[0]
    except MeasurementError as error:
        sys.exit(f"sine: {error}")

    print("codes: " + " ".join(str(code) for code in record), file=sys.stderr)
    amplitude = sine_amplitude(record, SINE_CYCLES)
    print(f"sndr_db = {sndr_db(record, SINE_CYCLES):.3f}")
    print(f"amplitude_codes = {amplitude:.3f}")
    print(f"full_scale_error_pct = {100 * (amplitude / AMPLITUDE_CODES - 1):.2f}")
    print(f"trim_code = {trim}")
    print(f"min_code = {record.min()}")
    print(f"max_code = {record.max()}")


if __name__ == "__main__":
    main()
