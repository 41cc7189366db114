"""The kit is asked for by name, and a wrong one is an error naming it and where it was
looked for (shtick/tech/kit.py); the parallel width is one setting, JOBS (shtick/cores.py)."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from shtick import cores
from shtick.errors import ShtickError
from shtick.tech import kit

ROOT = Path(__file__).resolve().parents[1]


def shtick(tmp_path, **env):
    out = tmp_path / "out"
    p = subprocess.run([sys.executable, "-m", "shtick.cli", "build", "cells/row.cdl", "--out",
                        str(out), "--no-verify"], cwd=ROOT, capture_output=True, text=True,
                       env=dict(os.environ, **env))
    return p, out


def test_a_kit_that_is_not_there_is_named(tmp_path):
    p, out = shtick(tmp_path, PDK="nokit")
    assert p.returncode == 2, p.stdout + p.stderr
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    for word in ("'nokit'", f"{root}/nokit", "not found", "ihp-sg13g2"):
        assert word in p.stderr, (word, p.stderr)
    assert "Traceback" not in p.stderr
    assert not out.exists()


def test_a_kit_root_without_the_kit_is_named(tmp_path):
    empty = tmp_path / "kits"
    empty.mkdir()
    p, out = shtick(tmp_path, PDK="ihp-sg13g2", PDK_ROOT=str(empty))
    assert p.returncode == 2, p.stdout + p.stderr
    assert f"{empty}/ihp-sg13g2" in p.stderr and "not found" in p.stderr, p.stderr
    assert not out.exists()


def test_the_kit_builds(tmp_path):
    """Just inside: the one kit, asked for by name, builds."""
    p, out = shtick(tmp_path, PDK="ihp-sg13g2")
    assert p.returncode == 0, p.stdout + p.stderr
    assert (out / "inv_x1.gds").exists()


def test_kit_dir_refuses_another_kit(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(ShtickError, match="nokit"):
        kit.kit_dir()
    monkeypatch.setenv("PDK", kit.KIT)
    assert kit.kit_dir().name == kit.KIT


@pytest.mark.gate("JOBS", ">= 1 process (shtick/cores.py)", "JOBS=0", "fail")
def test_jobs_zero_is_refused(monkeypatch):
    monkeypatch.setenv("JOBS", "0")
    with pytest.raises(ShtickError, match="JOBS"):
        cores.jobs()


@pytest.mark.gate("JOBS", ">= 1 process (shtick/cores.py)", "JOBS=1", "pass")
def test_jobs_one_is_taken(monkeypatch):
    monkeypatch.setenv("JOBS", "1")
    assert cores.jobs() == 1


def test_jobs_default_is_ci_width(monkeypatch):
    monkeypatch.delenv("JOBS", raising=False)
    assert cores.jobs() == 2
