import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GATIL = ROOT / "target" / "release" / "gatil"


def dummies_on(spice, net):
    return sum(1 for line in spice.splitlines()
               if line.startswith("XD") and line.split()[1:4] == [net, "vss", "vss"])


def test_the_dropped_dummy_builds_and_leaves_one_dummy_fewer_on_outp(tmp_path):
    shutil.copytree(ROOT / "tiles", tmp_path / "tiles")
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(ROOT / "tests" / "faults" / "dummy_dropped.patch")],
                   cwd=tmp_path, check=True)
    run = subprocess.run([str(GATIL), "build", "--out", str(tmp_path / "build"), "tiles/pair_a1.tile",
                          "tiles/transconductor.tile"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr

    patched = (tmp_path / "build" / "spice" / "pair_a1.spice").read_text()
    built = (ROOT / "build" / "spice" / "pair_a1.spice").read_text()
    assert (dummies_on(built, "outp"), dummies_on(built, "outn")) == (2, 2)
    assert (dummies_on(patched, "outp"), dummies_on(patched, "outn")) == (1, 2)
