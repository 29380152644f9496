import subprocess
import tomllib
from pathlib import Path


def test_committed_library_holds_no_trace_or_summary():
    kept = [path.name for path in Path("lib").rglob("*") if path.suffix == ".json"]
    assert kept == []


def test_every_fault_patch_says_it_is_deliberate():
    patches = sorted(Path("tests/faults").glob("*.patch"))
    faults = tomllib.loads(Path("signoff/umpire.toml").read_text())["fault"]
    # every patch is planted by exactly one [[fault]] entry
    assert sorted(Path(fault["patch"]) for fault in faults) == patches
    assert len(patches) == 8
    for patch in patches:
        assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()


def test_every_fault_patch_applies_to_the_tree():
    # a patch whose context has moved fails only inside signoff's fault run, long after the tests
    for patch in sorted(Path("tests/faults").glob("*.patch")):
        done = subprocess.run(["git", "apply", "--check", str(patch)], capture_output=True, text=True)
        assert done.returncode == 0, f"{patch}: {done.stderr.strip()}"
