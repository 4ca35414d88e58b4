"""Each patch under tests/cases/ plants a slip in the figure code; the rest of the suite must fail on it."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "cases").glob("*.patch"))


def copy_project(target):
    shutil.copytree(ROOT / "benches", target / "benches")
    shutil.copytree(ROOT / "benchlib", target / "benchlib", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "spice", target / "spice", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "tests", target / "tests", ignore=shutil.ignore_patterns("__pycache__"))


def suite(folder):
    command = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests",
               "--ignore", "tests/test_planted.py"]
    return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)


def test_the_copied_suite_passes(tmp_path):
    copy_project(tmp_path)
    run = suite(tmp_path)
    assert run.returncode == 0, run.stdout[-2000:]


def test_there_are_four_planted_slips():
    assert len(PATCHES) == 4


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_planted_slip_fails_the_suite(tmp_path, patch):
    assert patch.read_text().startswith("Deliberate test bug")
    copy_project(tmp_path)
    applied = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=tmp_path,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    run = suite(tmp_path)
    assert run.returncode == 1, run.stdout[-2000:]
    assert "failed" in run.stdout
