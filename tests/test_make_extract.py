"""Every make target that simulates pll_ring builds its layout and extraction first, on a tree without build/."""
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RING_TARGETS = ["loop", "loop-whole", "loop-cost", "swaps", "ring", "div", "gate", "model", "jitter", "logic", "ring-settled"]
EXTRACT = "signoff extract signoff/ring.toml pll_ring"


@pytest.fixture(scope="module")
def clean_tree(tmp_path_factory):
    tree = tmp_path_factory.mktemp("clone") / "jampll"
    shutil.copytree(ROOT, tree, ignore=shutil.ignore_patterns("build", ".venv", ".git", "__pycache__"))
    return tree


def dry_run(tree, target):
    done = subprocess.run(["make", "-n", target], cwd=tree, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, f"make -n {target}: {done.stderr}"
    return done.stdout


@pytest.mark.parametrize("target", RING_TARGETS)
def test_ring_target_builds_the_extraction_first(clean_tree, target):
    lines = dry_run(clean_tree, target).splitlines()
    layout = [k for k, line in enumerate(lines) if "magic " in line and "layout/ring.tcl" in line]
    extract = [k for k, line in enumerate(lines) if EXTRACT in line]
    merge = [k for k, line in enumerate(lines) if "layout/merge_parallel.py" in line]
    simulate = [k for k, line in enumerate(lines) if "signoff sim " in line]
    assert layout and extract and merge and simulate, f"make -n {target} lacks a step:\n" + "\n".join(lines)
    assert layout[0] < extract[0] < merge[0] < simulate[0]


def test_tree_has_no_extraction(clean_tree):
    assert not (clean_tree / "build").exists()
