"""The planted faults under tests/faults/ must still apply to the cells they break.

A patch whose context no longer matches its cell stops the sign-off's fault runs
only at the end of a two-hour run; this finds it in a second. Each patch is
applied to a copy of the cells, never to the repository itself.
"""
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_faults():
    assert len(PATCHES) >= 2


@pytest.mark.parametrize("patch", PATCHES, ids=[p.stem for p in PATCHES])
def test_fault_says_it_is_deliberate(patch):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")


@pytest.mark.parametrize("patch", PATCHES, ids=[p.stem for p in PATCHES])
def test_fault_applies_to_a_copy(patch, tmp_path):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    before = {p.name: p.read_text() for p in (tmp_path / "cells").iterdir()}
    result = subprocess.run(
        ["patch", "-p1", "--batch", "--no-backup-if-mismatch", "-i", str(patch)],
        cwd=tmp_path, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    after = {p.name: p.read_text() for p in (tmp_path / "cells").iterdir()}
    assert after != before
