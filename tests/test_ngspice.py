import re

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


@pytest.mark.parametrize("text, failed", [
    ("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\n",
     False),
    ("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\n"
     "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n", True),
    ("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\nNote: Source stepping completed\n",
     True),
    ("Warning: spice3 gmin stepping failed\n", True),
    ("Warning: True gmin stepping failed\nWarning: source stepping failed\n", True),
    ("Note: Transient op started\nNote: Transient op finished successfully\n", True),
    ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", False),
])
def test_only_a_dynamic_gmin_stepping_that_true_gmin_stepping_completes_is_taken(text, failed):
    assert (ngspice.failure(text) is not None) == failed
