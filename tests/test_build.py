"""Build rules and the committed views"""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MAKEFILE = ROOT / "Makefile"
VIEW_FOLDERS = {"lef", "lib", "verilog", "doc"}

# a committed view folder named on its own or as the start of a path, never build/lef and the like
VIEW_PATH = re.compile(r"(?<![\w./-])(?:\./)?(lef|lib|verilog|doc)(?=/|[\s\"']|$)")


def dry_run(target, makefile=MAKEFILE):
    """Commands that make would run for target with every file out of date, and the files it considers"""
    # Drop the flags of an outer make, so that its jobserver and directory messages stay out of the output.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment["LC_ALL"] = "C"
    command = ["make", "-f", str(makefile), "--dry-run", "--always-make"]
    commands = subprocess.run(command + [target], cwd=ROOT, env=environment,
                              capture_output=True, text=True, check=True).stdout
    debug = subprocess.run(command + ["--debug=v", target], cwd=ROOT, env=environment,
                           capture_output=True, text=True, check=True).stdout
    considered = re.findall(r"Considering target file '([^']*)'", debug)
    return commands.splitlines(), considered


def view_folders_named(lines):
    return {match for line in lines for match in VIEW_PATH.findall(line)}


def committed_views_touched(target, makefile=MAKEFILE):
    """Commands and files of target that reach into lef/, lib/, verilog/ or doc/"""
    commands, considered = dry_run(target, makefile)
    named = [line for line in commands if VIEW_PATH.search(line)]
    files = [name for name in considered if VIEW_PATH.match(name) and "/" in name]
    return commands, named + files


def test_build_leaves_the_committed_views_alone():
    print("dry run of make with every target out of date")
    commands, touched = committed_views_touched("all")
    print(f"{len(commands)} command lines")
    for folder in sorted(VIEW_FOLDERS):
        assert any(f"build/{folder}" in line for line in commands), f"nothing written to build/{folder}"
    assert touched == []


def test_views_copies_every_folder_from_build():
    print("dry run of make views")
    commands, _ = dry_run("views")
    copies = [line.split() for line in commands if line.startswith("cp ")]
    assert {words[-1].rstrip("/") for words in copies} == VIEW_FOLDERS
    for words in copies:
        assert all(source.startswith("build/") for source in words[1:-1]), " ".join(words)
    assert view_folders_named(commands) == VIEW_FOLDERS


def test_views_is_no_part_of_the_build():
    print("targets that make all considers")
    _, considered = dry_run("all")
    assert "views" not in considered
    assert "build/lef/adbank_out_std.lef" in considered


# Makefile changes that would let the build overwrite a committed view or read one in place of a rebuilt one
FAULTS = {
    "all_runs_views": ("all: layout abut lef extract coupling lib verilog datasheet",
                       "all: layout abut lef extract coupling lib verilog datasheet views"),
    "lef_copied_out": ('$(PYTHON) -m adbank.lef $< $* "$(PORTS_$*)" $@',
                       '$(PYTHON) -m adbank.lef $< $* "$(PORTS_$*)" $@ && cp $@ lef/'),
    "lef_taken_from_the_committed_view": ('$(PYTHON) -m adbank.lef $< $* "$(PORTS_$*)" $@',
                                          "cp lef/$*.lef $@"),
    "committed_lef_as_input": ("build/lef/%.lef: build/gds/%.gds adbank/lef.py",
                               "build/lef/%.lef: build/gds/%.gds adbank/lef.py lef/%.lef"),
    "liberty_written_in_place": ("$(PYTHON) -m adbank.liberty build/lib", "$(PYTHON) -m adbank.liberty lib"),
    "verilog_written_in_place": ("$(PYTHON) -m adbank.verilog build/verilog $*", "$(PYTHON) -m adbank.verilog verilog $*"),
    "datasheet_written_in_place": ("$(PYTHON) -m adbank.datasheet $* build/doc", "$(PYTHON) -m adbank.datasheet $* doc"),
}


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_planted_fault_is_caught(tmp_path, fault):
    print(f"dry run of a Makefile with {fault}")
    good, planted = FAULTS[fault]
    text = MAKEFILE.read_text()
    assert good in text
    makefile = tmp_path / "Makefile"
    makefile.write_text(text.replace(good, planted))
    _, touched = committed_views_touched("all", makefile)
    print("\n".join(touched))
    assert touched
