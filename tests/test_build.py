"""Build writes only under build/"""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VENV = ROOT / ".venv"
STALE_LEF = "lef/adbank_out_std.lef"


def git(folder, *args):
    return subprocess.run(["git", *args], cwd=folder, check=True, capture_output=True, text=True).stdout


def fresh_clone(folder):
    """Commit the work tree as it stands into a new repository, as CI would clone it"""
    files = git(ROOT, "ls-files", "--cached", "--others", "--exclude-standard", "-z").split("\0")
    for name in filter(None, files):
        source = ROOT / name
        if not source.is_file():
            continue
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, target)
    git(folder, "init", "-q")
    git(folder, "add", "-A")
    git(folder, "-c", "user.name=adbank", "-c", "user.email=adbank@localhost", "commit", "-q", "-m", "clone")
    return folder


def build(folder):
    if not (VENV / ".requirements").is_file():
        pytest.fail("the project environment .venv is missing; run the tests with make test")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(
        ["make", f"VENV={VENV}"], cwd=folder, env=environment, capture_output=True, text=True)
    print(result.stdout[-2000:])
    assert result.returncode == 0, result.stderr[-2000:]
    assert (folder / "build/lef/adbank_out_std.lef").is_file()


def changed_files(folder):
    return sorted(line[3:] for line in git(folder, "status", "--porcelain", "--untracked-files=all").splitlines())


def test_untouched_views_stay_clean(tmp_path):
    print("build in a fresh clone with the views untouched")
    folder = fresh_clone(tmp_path / "clean")
    build(folder)
    assert changed_files(folder) == []


def test_changed_view_is_left_in_place(tmp_path):
    print("build in a fresh clone with a stale committed LEF")
    folder = fresh_clone(tmp_path / "stale")
    lef = folder / STALE_LEF
    text = lef.read_text()
    stale = text.replace("RECT 17.200 238.000", "RECT 17.000 238.000", 1)
    assert stale != text
    lef.write_text(stale)
    build(folder)
    assert lef.read_text() == stale
    assert (folder / "build/lef/adbank_out_std.lef").read_text() != stale
    assert changed_files(folder) == [STALE_LEF]
