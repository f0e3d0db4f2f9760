"""Planted-fault tests."""
import subprocess
import sys

import pytest

from isophase.rules import ROOT

FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", FAULTS, ids=lambda p: p.name)
def test_patch_applies_and_says_what_it_is(patch):
    first = patch.read_text().splitlines()[0].lower()
    assert "deliberate test bug" in first
    p = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, f"{patch.name} does not apply to the committed tree: {p.stdout}{p.stderr}"


def test_lib_edit_patch_is_its_generators(tmp_path):
    gen = ROOT / "tests" / "faults" / "lib_edit_2pct.py"
    committed = (ROOT / "tests" / "faults" / "lib_edit_2pct.patch").read_text()
    import importlib.util
    spec = importlib.util.spec_from_file_location("gen", gen)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    mod.OUT = tmp_path / "p.patch"
    mod.main()
    assert mod.OUT.read_text() == committed, "tests/faults/lib_edit_2pct.patch is stale: run its generator"
