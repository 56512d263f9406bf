"""Every make target that the README names builds what it needs on a clean tree (make -n)."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LAYOUT = "layout/amplifier.tcl"


@pytest.fixture(scope="module")
def clean_tree(tmp_path_factory):
    listed = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    tree = tmp_path_factory.mktemp("clean")
    for name in listed.splitlines():
        target = tree / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    return tree


def dry_run(tree, target):
    result = subprocess.run(["make", "-n", target], cwd=tree, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def first(lines, text):
    return next((index for index, line in enumerate(lines) if text in line), None)


def readme_targets():
    text = (ROOT / "README.md").read_text()
    targets = {"all"}
    for line in text.splitlines():
        if line.startswith("| `make"):
            command = line.split("`")[1].split()
            targets.add(command[1] if len(command) > 1 else "all")
    return sorted(targets)


def test_readme_names_the_targets():
    assert {"all", "check", "layout", "plots", "datasheet", "crossings"} <= set(readme_targets())


@pytest.mark.parametrize("target", readme_targets())
def test_layout_is_drawn_before_any_sign_off_run(clean_tree, target):
    lines = dry_run(clean_tree, target)
    simulation = first(lines, "signoff ")
    if simulation is not None:
        layout = first(lines, LAYOUT)
        assert layout is not None and layout < simulation, f"make {target} runs signoff before drawing the amplifier"


def test_datasheet_makes_its_own_sign_off_run(clean_tree):
    lines = dry_run(clean_tree, "datasheet")
    run = first(lines, "signoff run signoff/video.toml")
    assert run is not None and run < first(lines, "doc/plot_datasheet.py")


def test_the_first_command_draws_the_layout_before_the_line(clean_tree):
    lines = dry_run(clean_tree, "all")
    assert first(lines, LAYOUT) < first(lines, "signoff sim signoff/video.toml line")
