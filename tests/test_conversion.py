# ============================================================================
# test_conversion.py: codes and SNDR of converter records
# ============================================================================

import numpy as np
import pytest

from rawcurrent.conversion import (codes_after_edges, last_valid, read_record, rising_edges, sndr_db, word)
from rawcurrent.linearity import MeasurementError

VDD = 1.8


# ----------------------------------------------------------------------------
# SNDR
# ----------------------------------------------------------------------------

def test_sndr_of_two_tones_is_their_power_ratio():
    n = np.arange(64)
    record = 30 * np.sin(2 * np.pi * 3 * n / 64) + 3 * np.sin(2 * np.pi * 7 * n / 64) + 32
    assert sndr_db(record, 3) == pytest.approx(20.0, abs=1e-9)


def test_sndr_catches_a_factor_of_two_in_the_error():
    n = np.arange(64)
    signal = 30 * np.sin(2 * np.pi * 3 * n / 64)
    small = sndr_db(signal + 1.5 * np.cos(2 * np.pi * 11 * n / 64), 3)
    large = sndr_db(signal + 3.0 * np.cos(2 * np.pi * 11 * n / 64), 3)
    assert small - large == pytest.approx(6.0206, abs=1e-3)


def test_sndr_of_an_ideal_6_bit_quantizer():
    n = np.arange(64)
    codes = np.floor(31.999 * np.sin(2 * np.pi * 3 * n / 64 + 0.1) + 32)
    assert 35.0 < sndr_db(codes, 3) < 41.0


def test_sndr_does_not_depend_on_the_sign_of_the_record():
    n = np.arange(64)
    record = np.round(20 * np.sin(2 * np.pi * 3 * n / 64) + 32)
    assert sndr_db(record, 3) == pytest.approx(sndr_db(64 - record, 3))


def test_sndr_refuses_a_wrong_bin():
    with pytest.raises(MeasurementError):
        sndr_db(np.zeros(64), 40)


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

def test_word_reads_the_first_column_as_the_top_bit():
    high_first = word([[VDD], [0.0], [0.0]], VDD / 2)
    high_last = word([[0.0], [0.0], [VDD]], VDD / 2)
    assert (high_first[0], high_last[0]) == (4, 1)


def test_word_refuses_a_level_between_the_rails():
    with pytest.raises(MeasurementError):
        word([[0.9], [0.0]], VDD / 2)


def test_only_rising_edges_count():
    time = np.linspace(0, 99e-9, 991)
    clock = np.where((time % 50e-9) < 25e-9, VDD, 0.0)
    edges = rising_edges(time, clock, VDD / 2)
    assert np.allclose(edges, [50e-9], atol=0.2e-9)


def test_last_valid_needs_enough_valid_codes():
    with pytest.raises(MeasurementError):
        last_valid(np.arange(10), np.array([False] + [True] * 9), 10)
    assert list(last_valid(np.arange(10), np.array([False] + [True] * 9), 9)) == list(range(1, 10))


def write_record(path, codes):
    times, rows = [], []
    for period, code in enumerate(codes):
        for phase, clock in ((0.0, VDD), (24e-9, VDD), (25e-9, 0.0), (49e-9, 0.0)):
            bits = [VDD * ((code >> shift) & 1) for shift in range(5, -1, -1)]
            rows.append([period * 50e-9 + phase, clock, VDD, *bits])
    header = "time v(clkl) v(valid) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)"
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def test_codes_are_read_after_each_rising_edge(tmp_path):
    write_record(tmp_path / "record.data", [5, 40, 63, 0])
    table = read_record(tmp_path / "record.data")
    codes, valid = codes_after_edges(table, VDD, 10e-9)
    assert list(codes) == [40, 63, 0]
    assert valid.all()


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_record(tmp_path / "absent.data")


def test_a_garbled_record_fails(tmp_path):
    (tmp_path / "record.data").write_text("time v(clkl)\n0 1.8\nbroken line here\n")
    with pytest.raises(MeasurementError):
        read_record(tmp_path / "record.data")
