import shutil
import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / ".ci" / "run"


def run(tmp_path, pdk_root):
    # a copy in a folder of its own, so that a script that went past the kit check finds no Makefile
    (tmp_path / ".ci").mkdir()
    shutil.copy(SCRIPT, tmp_path / ".ci" / "run")
    env = {"PATH": "/usr/bin:/bin", "HOME": str(tmp_path)}
    if pdk_root is not None:
        env["PDK_ROOT"] = pdk_root
    return subprocess.run(["bash", str(tmp_path / ".ci" / "run")], env=env, cwd=tmp_path,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("pdk_root", [None, ""])
def test_an_unset_kit_stops_the_run(tmp_path, pdk_root):
    result = run(tmp_path, pdk_root)
    assert result.returncode == 1
    assert result.stderr == "PDK_ROOT is unset: set it to the folder that holds the sky130A kit\n"
    assert result.stdout == ""


def test_a_kit_folder_without_sky130a_stops_the_run(tmp_path):
    kits = tmp_path / "kits"
    kits.mkdir()
    (kits / "nokit").mkdir()
    result = run(tmp_path, str(kits))
    assert result.returncode == 1
    assert result.stderr == f"PDK_ROOT={kits} holds no sky130A\n"
    assert result.stdout == ""


def test_a_kit_folder_with_sky130a_passes_the_check(tmp_path):
    kits = tmp_path / "kits"
    (kits / "sky130A").mkdir(parents=True)
    result = run(tmp_path, str(kits))

    # the run goes on to the tool check, which fails on the short PATH given here
    assert result.returncode == 1
    assert "PDK_ROOT" not in result.stderr
    assert "missing tool: signoff" in result.stdout

