"""The drawn core's build (layout/core.tcl through `make layout`, Magic): the well nets come from the saved cell.

A copy of the Makefile and layout/ in a temporary folder, so that the work tree's build/ is never touched:
  - the committed layout builds, and recava_wells carries the deep n-well on x and every island on a port;
  - with tests/faults/dnwell_tie_removed.patch (the deep n-well's tie contact removed) the build stops with the
    well-net message and writes no recava_wells (design review D9).
Each build is one Magic run of a few seconds.
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PORTS = "vdd vss d x vc s0 s1 s2 s3 s4".split()

pytestmark = pytest.mark.skipif(shutil.which("magic") is None or not os.environ.get("PDK_ROOT"),
                                reason="needs Magic and the SKY130 kit ($PDK_ROOT)")


def build(tmp_path, patch=None):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    if patch:
        subprocess.run(["patch", "-p1", "--batch", "--quiet", "-i", str(ROOT / "tests/faults" / patch)],
                       cwd=tmp_path, check=True)
    return subprocess.run(["make", "--no-print-directory", "layout"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300)


def test_committed_layout_builds(tmp_path):
    r = build(tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    wells = (tmp_path / "build/recava_wells.spice").read_text()
    assert re.search(r"^\.subckt recava_wells " + " ".join(PORTS) + r"$", wells, re.M)
    assert "deep n-well on x." in wells
    diodes = re.findall(r"^xd[wl]_\w+ (\S+) (\S+) recava_pw2dn", wells, re.M)
    assert diodes and all(a in PORTS and k == "x" for a, k in diodes)
    assert {a for a, _ in diodes} == {"vc", "vss", "s0", "s1", "s2", "s3", "s4"}
    assert (tmp_path / "build/layout/recava_core.gds").stat().st_size > 0


def test_missing_deep_nwell_tie_stops_the_build(tmp_path):
    r = build(tmp_path, "dnwell_tie_removed.patch")
    out = r.stdout + r.stderr
    assert r.returncode != 0, out
    assert "well net not a port of recava_core" in out
    assert "the deep n-well is on" in out
    assert not (tmp_path / "build/recava_wells.spice").exists()
