import os
import re

import pytest

from cases.git_project import NETLIST, git, project, report
from sahmir import provenance
from sahmir.provenance import ProvenanceError


def test_a_clean_tree_names_its_commit(tmp_path):
    head = project(tmp_path)
    assert provenance.commit(tmp_path) == head


def test_a_changed_source_is_refused(tmp_path):
    project(tmp_path)
    (tmp_path / "netlist" / "bdrc.spice").write_text(NETLIST + "* edited\n")
    with pytest.raises(ProvenanceError, match="1 tracked sources differ .* netlist/bdrc.spice"):
        provenance.commit(tmp_path)


def test_an_untracked_file_does_not_count(tmp_path):
    head = project(tmp_path)
    (tmp_path / "netlist" / "other.spice").write_text("* untracked\n")
    assert provenance.commit(tmp_path) == head


def test_a_commit_of_documents_keeps_the_name(tmp_path):
    head = project(tmp_path)
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "plot.svg").write_text("<svg/>\n")
    git(tmp_path, "add", "doc/plot.svg")
    git(tmp_path, "commit", "-q", "-m", "plots")
    assert provenance.commit(tmp_path) == head
    assert provenance.run_commit(tmp_path, report(tmp_path / "report.json")) == head


def test_a_commit_of_a_source_takes_the_name(tmp_path):
    first = project(tmp_path)
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "plot.svg").write_text("<svg/>\n")
    (tmp_path / "Makefile").write_text("all:\n")
    git(tmp_path, "add", "doc/plot.svg", "Makefile")
    git(tmp_path, "commit", "-q", "-m", "make")
    second = git(tmp_path, "rev-parse", "--short=12", "HEAD").strip()
    assert second != first and provenance.commit(tmp_path) == second


def test_a_history_without_a_source_is_refused(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "notes.txt").write_text("notes\n")
    git(tmp_path, "add", "notes.txt")
    git(tmp_path, "commit", "-q", "-m", "notes")
    with pytest.raises(ProvenanceError, match="holds a tracked source"):
        provenance.commit(tmp_path)


def test_a_folder_outside_git_is_refused(tmp_path):
    with pytest.raises(ProvenanceError, match="rev-parse"):
        provenance.commit(tmp_path)


def test_a_run_of_the_committed_inputs_names_the_commit(tmp_path):
    head = project(tmp_path)
    assert provenance.run_commit(tmp_path, report(tmp_path / "report.json")) == head


def test_a_run_of_other_inputs_is_refused(tmp_path):
    head = project(tmp_path)
    path = report(tmp_path / "report.json", NETLIST + "* an older netlist\n")
    with pytest.raises(ProvenanceError, match=f"netlist/bdrc.spice with sha256 .* commit {head}"):
        provenance.run_commit(tmp_path, path)


def test_a_later_commit_does_not_own_an_earlier_run(tmp_path):
    project(tmp_path)
    path = report(tmp_path / "report.json")
    (tmp_path / "netlist" / "bdrc.spice").write_text(NETLIST + "* next design\n")
    git(tmp_path, "commit", "-q", "-am", "next design")
    with pytest.raises(ProvenanceError, match="holds sha256"):
        provenance.run_commit(tmp_path, path)


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("{", "no list of inputs"),
    ('{"verdict": "OPEN"}', "no list of inputs"),
    ('{"inputs": {}}', "lists no inputs"),
    ('{"inputs": []}', "lists no inputs"),
])
def test_a_missing_or_garbled_report_is_refused(tmp_path, text, message):
    project(tmp_path)
    path = tmp_path / "report.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ProvenanceError, match=message):
        provenance.run_commit(tmp_path, path)


def test_the_date_is_the_time_the_file_was_written(tmp_path):
    path = tmp_path / "report.json"
    path.write_text("{}")
    os.utime(path, (1798761600, 1798761600))
    assert provenance.date(path) == "2027-01-01 00:00 UTC"
    assert re.fullmatch(r"\d{4}-\d\d-\d\d \d\d:\d\d UTC", provenance.now())


def test_the_date_of_a_missing_file_is_refused(tmp_path):
    with pytest.raises(ProvenanceError, match="missing"):
        provenance.date(tmp_path / "report.json")


def test_a_study_stamp_reads_back(tmp_path):
    provenance.write_stamp(tmp_path, "0123456789ab", "2026-01-01 00:00 UTC")
    assert provenance.read_stamp(tmp_path / provenance.STUDY_STAMP) == ("0123456789ab", "2026-01-01 00:00 UTC")


def test_a_missing_study_stamp_is_refused(tmp_path):
    with pytest.raises(ProvenanceError, match="missing"):
        provenance.read_stamp(tmp_path / provenance.STUDY_STAMP)
