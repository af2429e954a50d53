import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
PATCHES = sorted(FAULTS.glob("*.patch"))
COPIED = ("src", "signoff", "benches", "netlists", "lef", "Makefile")



def planted(patch: Path, folder: Path) -> Path:
    """A copy of the project with the patch applied."""
    target = folder / "copy"
    for part in COPIED:
        source = ROOT / part
        if source.is_dir():
            shutil.copytree(source, target / part, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            target.mkdir(parents=True, exist_ok=True)
            shutil.copy(source, target / part)
    result = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)], cwd=target,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return target


def run_in(target: Path, *arguments: str) -> subprocess.CompletedProcess:
    environment = dict(os.environ, PYTHONPATH=str(target / "src"))
    return subprocess.run([sys.executable, *arguments], cwd=target, env=environment, capture_output=True, text=True,
                          timeout=600)


def bound_verdict(target: Path) -> str:
    """What the fault entry's command, `tats bound`, says of the copy's design."""
    result = run_in(target, "-m", "tats.cli", "bound")
    if result.returncode == 0:
        return "accepted\n"
    assert result.returncode == 1 and result.stderr.startswith("tats: "), result.stderr
    return "refused: " + result.stderr[len("tats: "):]


def test_every_fault_is_listed_and_says_what_it_is():
    config = tomllib.loads((ROOT / "signoff" / "ldd.toml").read_text())
    # shrunk_cascode is planted three times: against the breakdown row, the headroom row and the tool's own bound
    listed = {Path(fault["patch"]).name for fault in config.get("fault", [])}
    assert listed == {patch.name for patch in PATCHES}
    for fault in config["fault"]:
        assert fault["build"] == "make views"
    for patch in PATCHES:
        assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()


@pytest.mark.parametrize("patch", PATCHES, ids=lambda patch: patch.stem)
def test_patch_applies_to_a_copy(patch, tmp_path):
    planted(patch, tmp_path)


def test_clean_design_keeps_the_bound():
    assert bound_verdict(ROOT) == "accepted\n"


def test_shrunk_cascode_is_refused_by_the_bound(tmp_path):
    target = planted(FAULTS / "shrunk_cascode.patch", tmp_path)
    verdict = bound_verdict(target)
    assert verdict.startswith("refused:")
    config = tomllib.loads((ROOT / "signoff" / "ldd.toml").read_text())
    entry = next(fault for fault in config["fault"] if fault["name"] == "shrunk_cascode_bound")
    assert "1 x npn13G2 Nx=1" in verdict and entry["says"] in verdict


def test_no_snubber_is_refused_by_the_bound(tmp_path):
    target = planted(FAULTS / "no_snubber.patch", tmp_path)
    verdict = bound_verdict(target)
    assert verdict.startswith("refused:") and "0 snubbers" in verdict


@pytest.mark.parametrize("name", ["shrunk_cascode", "no_snubber"])
def test_planted_netlist_is_written_for_signoff(name, tmp_path):
    """The patch also skips the sizing step's guard, so that the design reaches signoff's benches."""
    target = planted(FAULTS / f"{name}.patch", tmp_path)
    result = run_in(target, "-m", "tats.cli", "--out", str(tmp_path / "out"), "netlist")
    assert result.returncode == 0, result.stderr
    netlist = (tmp_path / "out" / "netlists" / "ldd_out.spice").read_text()
    if name == "shrunk_cascode":
        assert [line.split()[-1] for line in netlist.splitlines() if line.startswith("XQcas_")] == ["Nx=1", "Nx=1"]
    else:
        assert "snub" not in netlist
