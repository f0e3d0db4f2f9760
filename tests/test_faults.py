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


@pytest.mark.parametrize("name", ["lib_edit_2pct", "sr_swap_cell"])
def test_generated_patch_is_its_generators(tmp_path, name):
    gen = ROOT / "tests" / "faults" / f"{name}.py"
    committed = (ROOT / "tests" / "faults" / f"{name}.patch").read_text()
    import importlib.util
    spec = importlib.util.spec_from_file_location("gen", gen)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    mod.OUT = tmp_path / "p.patch"
    mod.main()
    print(f"{name}: the committed patch against a fresh one")
    assert mod.OUT.read_text() == committed, f"tests/faults/{name}.patch is stale: run its generator"
