# ==============================================================================
# test_stamp.py
# Tests of the figure caption and the limit reader
# ==============================================================================

import os
import shutil
import subprocess

import pytest

from taigate import stamp
from taigate.errors import MeasurementError


def git(folder, *words):
    subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@localhost", *words],
                   cwd=folder, check=True, capture_output=True)


@pytest.fixture
def repository(tmp_path):
    folder = tmp_path / "repo"
    folder.mkdir()
    git(folder, "init", "-q")
    (folder / "deck.sp").write_text("* deck\n")
    git(folder, "add", "deck.sp")
    git(folder, "commit", "-q", "-m", "Add the deck")
    return folder


def fake_signoff(folder, printed, status=0):
    """A folder holding a stand-in 'signoff' that prints one line, and git."""
    folder.mkdir(exist_ok=True)
    script = folder / "signoff"
    script.write_text(f"#!/bin/sh\necho '{printed}'\nexit {status}\n")
    script.chmod(0o755)
    os.symlink(shutil.which("git"), folder / "git")
    return folder


# ------------------------------------------------------------------------------
# Commit
# ------------------------------------------------------------------------------

def test_commit_of_a_clean_tree(repository):
    expected = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=repository,
                              capture_output=True, text=True, check=True).stdout.strip()

    assert stamp.commit(repository) == expected


def test_commit_marks_changed_tracked_files(repository):
    (repository / "deck.sp").write_text("* deck, changed\n")

    assert stamp.commit(repository).endswith("+changes")


def test_commit_ignores_changed_documents(repository):
    (repository / "doc").mkdir()
    (repository / "doc" / "figure.png").write_bytes(b"old")
    git(repository, "add", "doc/figure.png")
    git(repository, "commit", "-q", "-m", "Add the figure")
    (repository / "doc" / "figure.png").write_bytes(b"new")

    assert not stamp.commit(repository).endswith("+changes")
    (repository / "deck.sp").write_text("* changed deck\n")
    assert stamp.commit(repository).endswith("+changes")


def test_commit_ignores_untracked_files(repository):
    (repository / "notes.txt").write_text("scratch\n")

    assert "+" not in stamp.commit(repository)


def test_commit_outside_a_repository_fails(tmp_path):
    with pytest.raises(MeasurementError, match="'git rev-parse --short HEAD' exited with"):
        stamp.commit(tmp_path)


# ------------------------------------------------------------------------------
# Sign-off version
# ------------------------------------------------------------------------------

def test_signoff_version(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_signoff(tmp_path / "bin", "signoff 1.6c")))

    assert stamp.signoff_version(tmp_path) == "1.6c"


@pytest.mark.parametrize("printed, status, reason", [
    ("1.6c", 0, "not 'signoff VERSION'"),
    ("signoff 1.6c extra", 0, "not 'signoff VERSION'"),
    ("", 0, "not 'signoff VERSION'"),
    ("signoff 1.6c", 3, "exited with 3"),
])
def test_garbled_signoff_version_fails(tmp_path, monkeypatch, printed, status, reason):
    monkeypatch.setenv("PATH", str(fake_signoff(tmp_path / "bin", printed, status)))

    with pytest.raises(MeasurementError, match=reason):
        stamp.signoff_version(tmp_path)


def test_missing_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))

    with pytest.raises(MeasurementError, match="cannot run 'signoff --version'"):
        stamp.signoff_version(tmp_path)


def test_caption_names_commit_version_and_netlist(repository, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_signoff(tmp_path / "bin", "signoff 2.0a")))
    revision = stamp.commit(repository)

    text, metadata = stamp.caption("schematic", "build/rf", repository)

    assert text == f"taigate {revision}, signoff 2.0a, schematic, runs in build/rf"
    assert metadata["Commit"] == revision
    assert metadata["Signoff"] == "2.0a"
    assert metadata["Netlist"] == "schematic"


# ------------------------------------------------------------------------------
# Specification limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, bound, value", [
    ("s21", "min", 12.0),
    ("nf", "max", 5.5),
    ("nf_stretch", "max", 4.0),
    ("s11", "max", -10.0),
    ("s12", "max", -25.0),
    ("stability", "min", 1.0),
    ("stability_mu", "min", 1.0),
])
def test_limits_of_the_specification(name, bound, value):
    assert stamp.spec_limit(name, bound) == value


def test_rating_of_the_project():
    assert stamp.spec_limit("overstress", "max", stamp.PROJECT) == 1.98


def test_limit_from_a_file(cases):
    assert stamp.spec_limit("gain", "min", cases / "limits.toml") == 12.0


@pytest.mark.parametrize("name, bound, reason", [
    ("gain", "max", "row 'gain' has no max number"),
    ("twice", "max", "2 \\[\\[spec\\]\\] rows called 'twice'"),
    ("absent", "min", "0 \\[\\[spec\\]\\] rows called 'absent'"),
    ("worded", "max", "row 'worded' has no max number"),
    ("flagged", "max", "row 'flagged' has no max number"),
])
def test_unusable_limit_fails(cases, name, bound, reason):
    with pytest.raises(MeasurementError, match=reason):
        stamp.spec_limit(name, bound, cases / "limits.toml")


def test_unreadable_limits_fail(cases, tmp_path):
    with pytest.raises(MeasurementError, match="limits_broken.toml: "):
        stamp.spec_limit("broken", "min", cases / "limits_broken.toml")
    with pytest.raises(MeasurementError, match="file not found"):
        stamp.spec_limit("gain", "min", tmp_path / "none.toml")
