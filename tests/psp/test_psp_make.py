# ---------------------------------------------------------------------------
# test_psp_make.py    failures of the limited PSP build target
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
PATCH = ROOT / "models" / "psp103_limit" / "psp103_limit.patch"


def run_make(tmp_path, environment=None, **variables):
    """psp-limited with its build folder under tmp_path, so the project's build is left alone."""
    settings = {"PSP_BUILD": str(tmp_path / "build"), **variables}
    command = ["make", "-s", "-f", "mk/psp.mk", "psp-limited"] + [f"{key}={value}" for key, value in settings.items()]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False,
                          env=environment or os.environ.copy())


def test_missing_kit_source_fails(tmp_path):
    done = run_make(tmp_path, PDK_ROOT=str(tmp_path / "nokit"))
    assert done.returncode != 0
    assert "kit source missing" in done.stdout + done.stderr
    assert not (tmp_path / "build" / "psp103.osdi").exists()


def test_patch_that_does_not_apply_fails(tmp_path):
    text = PATCH.read_text()
    marker = "+// Newton limiting"
    assert marker in text
    # a context line that the kit's source does not hold
    broken = tmp_path / "broken.patch"
    broken.write_text(text.replace(" real ABS_i, LSS_i", " real ABS_x, LSS_i", 1))
    assert broken.read_text() != text
    done = run_make(tmp_path, PSP_PATCH=str(broken))
    assert done.returncode != 0
    assert "does not apply cleanly" in done.stdout + done.stderr
    assert not (tmp_path / "build" / "psp103.osdi").exists()


def test_missing_openvaf_fails(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    for name in ("make", "patch", "cp", "rm", "mkdir", "mv", "grep", "cat", "sh", "test"):
        found = shutil.which(name)
        if found:
            (tools / name).symlink_to(found)
    environment = os.environ.copy()
    environment["PATH"] = str(tools)
    done = run_make(tmp_path, environment)
    assert done.returncode != 0
    assert "openvaf not found" in done.stdout + done.stderr
