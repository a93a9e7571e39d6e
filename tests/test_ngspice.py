import re
from pathlib import Path

import pytest

from cases.hung_runs import HUNG, running_in
from sahmir import ngspice
from sahmir.ngspice import SimulationError

DIVIDER = """divider
v1 top 0 1.2
r1 top mid 1k
r2 mid 0 2k
.control
op
print v(mid)
.endc
.end
"""


def test_a_deck_runs_in_its_folder(tmp_path):
    text = ngspice.run(DIVIDER, tmp_path / "divider")
    assert ngspice.values(text, ["v(mid)"])["v(mid)"] == pytest.approx(0.8)
    assert "num_threads=1" in (tmp_path / "divider" / ".spiceinit").read_text()


def test_an_unknown_model_raises(tmp_path):
    deck = DIVIDER.replace("r2 mid 0 2k", "x2 mid 0 nosuchcell")
    with pytest.raises(SimulationError):
        ngspice.run(deck, tmp_path)


def test_a_missing_vector_raises(tmp_path):
    with pytest.raises(SimulationError):
        ngspice.run(DIVIDER.replace("print v(mid)", "print v(nowhere)"), tmp_path)


def test_a_missing_compact_model_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "kit_root", lambda: tmp_path)
    with pytest.raises(SimulationError, match="psp103.osdi"):
        ngspice.spiceinit()


def test_a_missing_simulator_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="not on PATH"):
        ngspice.run(DIVIDER, tmp_path)


@pytest.mark.parametrize("text, message", [
    ("a = 1\n", "no value for b"),
    ("a = 1\nb = nan\n", "b was printed as nan"),
    ("a = 1\nb = 2x\n", "not a number"),
    ("a = 1\nb = 2\nb = 3\n", "twice"),
])
def test_values_refuse_missing_or_garbled(text, message):
    with pytest.raises(SimulationError, match=message):
        ngspice.values(text, ["a", "b"])


def test_values_ignore_other_lines():
    text = "Circuit: x\nA = 1.5e-06\nc = 7\n"
    assert ngspice.values(text, ["a"]) == {"a": 1.5e-6}


def test_a_hung_deck_ends_at_its_limit(tmp_path):
    folder = tmp_path / "hung"
    with pytest.raises(SimulationError, match=re.escape(f"limit of 3 s on {folder / 'hung'}.sp")):
        ngspice.run(HUNG, folder, "hung", limit=3)
    assert (folder / "hung.log").is_file()
    assert running_in(folder) == []


def test_a_deck_within_the_limit_runs(tmp_path):
    text = ngspice.run(DIVIDER, tmp_path, limit=3)
    assert ngspice.values(text, ["v(mid)"])["v(mid)"] == pytest.approx(0.8)


DYNAMIC_FAILED = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
TRUE_FAILED = "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
TRUE_DONE = "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n"
SOURCE_FAILED = "Note: Starting source stepping\nWarning: source stepping failed\n"
SOURCE_DONE = "Note: Starting source stepping\nNote: Source stepping completed\n"
DYNAMIC_DONE = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
FIXTURES = Path(__file__).parent / "fixtures" / "ngspice"
CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("text", [
    DYNAMIC_DONE,
    DYNAMIC_FAILED + TRUE_DONE,
    DYNAMIC_FAILED + TRUE_FAILED + SOURCE_DONE,
    DYNAMIC_DONE + DYNAMIC_FAILED + TRUE_FAILED + SOURCE_DONE + DYNAMIC_DONE,
    DYNAMIC_FAILED + TRUE_DONE + DYNAMIC_FAILED + TRUE_FAILED + SOURCE_DONE,
    "Warning: spice3 gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n",
    "Warning: Last gmin step failed\nNote: Dynamic gmin stepping completed\n",
])
def test_a_point_that_a_later_stepping_completes_is_valid(text):
    assert ngspice.failure(text) is None


@pytest.mark.parametrize("text, line", [
    (DYNAMIC_FAILED + TRUE_FAILED + SOURCE_FAILED, "Warning: source stepping failed"),
    (SOURCE_FAILED, "Warning: source stepping failed"),
    (DYNAMIC_FAILED, "Warning: Dynamic gmin stepping failed"),
    (DYNAMIC_FAILED + TRUE_FAILED, "Warning: True gmin stepping failed"),
    ("Warning: spice3 gmin stepping failed\n", "Warning: spice3 gmin stepping failed"),
    (DYNAMIC_FAILED + TRUE_FAILED + SOURCE_FAILED + "Note: Transient op started\n"
     "Note: Transient op finished successfully\n", "Note: Transient op started"),
    ("Note: Transient op started\nNote: Transient op finished successfully\n", "Note: Transient op started"),
    (DYNAMIC_FAILED + TRUE_FAILED + SOURCE_DONE + "Error: no such vector v(nowhere)\n",
     "Error: no such vector v(nowhere)"),
    (DYNAMIC_DONE + "Error: measure  iout_mid  (AT) : out of interval\n", "Error: measure  iout_mid  (AT) : out of interval"),
])
def test_a_failed_last_stepping_a_transient_point_or_an_error_voids_the_run(text, line):
    assert ngspice.failure(text) == line


def test_a_failed_point_is_not_answered_by_the_next_point():
    # the second dynamic gmin stepping starts a new point, so the true gmin stepping before it was the last of its own
    text = DYNAMIC_FAILED + TRUE_FAILED + DYNAMIC_DONE + SOURCE_DONE
    assert ngspice.failure(text) == "Warning: True gmin stepping failed"


def test_the_sample_that_needed_source_stepping_is_valid():
    # the log of mismatch sample 28 of dc_out at tt on one extraction, which an earlier rule voided
    text = (FIXTURES / "source_stepping_sample.log").read_text()
    assert "True gmin stepping failed" in text and "Source stepping completed" in text
    assert ngspice.failure(text) is None
    assert ngspice.values(text, ["iout_a"])["iout_a"] == pytest.approx(9.98384803e-6, rel=1e-8)


def test_a_deck_that_only_source_stepping_solves_matches_its_nodeset(tmp_path):
    deck = (CASES / "source_stepping.sp").read_text()
    stepped = ngspice.run(deck, tmp_path / "stepped")
    assert "True gmin stepping failed" in stepped and "Source stepping completed" in stepped

    # the same deck started at the stepped solution needs no stepping
    found = ngspice.values(stepped, ["v(x)", "v(y)", "v(z)"])
    nodeset = ".nodeset " + " ".join(f"{name}={value:.10g}" for name, value in found.items())
    direct = ngspice.run(deck.replace(".control", nodeset + "\n.control"), tmp_path / "direct")
    assert "Starting" not in direct
    again = ngspice.values(direct, ["v(x)", "v(y)", "v(z)"])
    for name, value in found.items():
        assert again[name] == pytest.approx(value, rel=1e-4)
