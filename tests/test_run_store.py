# ============================================================================
# test_run_store.py: runs shared between benches by the hash of their inputs
# ============================================================================

import pytest

from rawcurrent import run_store
from rawcurrent.linearity import MeasurementError

DECK = """Block run
.include {header}
.include {cells}
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/adc_digital.vvp"]
.control
wrdata {stem}.data v(out)
.endc
.end
"""


def corner(folder, header="* tt\n.param vdd=1.8\n", cells="* The cells of bench one\n.subckt a\n.ends\n",
           stem="block"):
    """A run folder holding a corner header, a cells file and a deck that includes both."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cells)
    deck = folder / f"{stem}.sp"
    deck.write_text(DECK.format(header=folder / "header.spice", cells=folder / "cells.spice", stem=stem))
    return deck


class Simulator:
    """Stand-in for ngspice that writes a record and a log and counts its runs."""

    def __init__(self, value="1.0"):
        self.runs = 0
        self.value = value

    def __call__(self, deck):
        self.runs += 1
        deck.with_suffix(".data").write_text(f"time v(out)\n0 {self.value}\n")
        text = f"run {self.runs}\nTotal analysis time (seconds) = 3.5\n"
        deck.with_suffix(".log").write_text(text)
        return text


@pytest.fixture
def logic(tmp_path, monkeypatch):
    root = tmp_path / "root"
    image = root / "build" / "cosim" / "adc_digital.vvp"
    image.parent.mkdir(parents=True)
    image.write_bytes(b"logic image 1")
    monkeypatch.setattr(run_store, "ROOT", root)
    return image


def test_a_second_bench_reads_the_run_instead_of_simulating_it(tmp_path, logic):
    simulate = Simulator()
    first = corner(tmp_path / "staircase")
    second = corner(tmp_path / "calibration", cells="* The cells of bench two\n.subckt a\n.ends\n")

    text, origin = run_store.shared_run(first, simulate)
    assert origin is None and simulate.runs == 1
    (tmp_path / "staircase" / "command.log").write_text("the bench's own log")

    text_again, origin = run_store.shared_run(second, simulate)
    assert simulate.runs == 1
    assert origin == str(first.parent.resolve())
    assert text_again == text
    assert (second.parent / "block.data").read_text() == "time v(out)\n0 1.0\n"
    assert not (second.parent / "command.log").exists()


@pytest.mark.parametrize("change", ["header", "cells", "logic", "deck name", "spiceinit"])
def test_any_changed_input_simulates_again(tmp_path, logic, change):
    simulate = Simulator()
    run_store.shared_run(corner(tmp_path / "first"), simulate)

    folder = tmp_path / "second"
    if change == "header":
        deck = corner(folder, header="* tt\n.param vdd=1.71\n")
    elif change == "cells":
        deck = corner(folder, cells="* The cells of bench one\n.subckt b\n.ends\n")
    elif change == "deck name":
        deck = corner(folder, stem="other")
    else:
        deck = corner(folder)
        if change == "logic":
            logic.write_bytes(b"logic image 2")
        else:
            (folder / ".spiceinit").write_text("set num_threads=1\n")
    run_store.shared_run(deck, simulate)
    assert simulate.runs == 2


def test_kit_files_are_keyed_by_path(tmp_path, logic, monkeypatch):
    kit = tmp_path / "kit"
    kit.mkdir()
    models = kit / "models.spice"
    models.write_text(".model n nmos\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    header = f"* tt\n.include {models}\n"

    simulate = Simulator()
    run_store.shared_run(corner(tmp_path / "first", header=header), simulate)
    models.write_text(".model n nmos level=54\n")
    run_store.shared_run(corner(tmp_path / "second", header=header), simulate)
    assert simulate.runs == 1


def test_a_failed_run_is_not_kept(tmp_path, logic):
    def failing(deck):
        raise MeasurementError("ngspice exited with 1")

    with pytest.raises(MeasurementError):
        run_store.shared_run(corner(tmp_path / "first"), failing)
    simulate = Simulator()
    run_store.shared_run(corner(tmp_path / "second"), simulate)
    assert simulate.runs == 1


def test_comments_and_blank_lines_do_not_change_the_key(tmp_path, logic):
    first = corner(tmp_path / "first")
    second = corner(tmp_path / "second", header="* ss\n\n.param vdd=1.8\n   \n")
    assert run_store.run_key(first) == run_store.run_key(second)
    third = corner(tmp_path / "third", header="* tt\n.param vdd=1.80001\n")
    assert run_store.run_key(first) != run_store.run_key(third)


def test_a_missing_include_gives_its_own_key(tmp_path, logic):
    first = corner(tmp_path / "first")
    second = corner(tmp_path / "second")
    (tmp_path / "second" / "cells.spice").unlink()
    assert run_store.run_key(first) != run_store.run_key(second)


def test_rewriting_a_record_leaves_the_kept_run_alone(tmp_path, logic):
    simulate = Simulator()
    first = corner(tmp_path / "first")
    run_store.shared_run(first, simulate)
    (first.parent / "block.data").write_text("rewritten\n")
    second = corner(tmp_path / "second")
    run_store.shared_run(second, simulate)
    assert (second.parent / "block.data").read_text() == "time v(out)\n0 1.0\n"
