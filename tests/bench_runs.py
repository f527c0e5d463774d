import os
import re
import subprocess

from analysis.decks import CORNERS, SPICEINIT, models

TT = next(corner for corner in CORNERS if corner.name == "tt")
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


def run_bench(folder, netlist, body, probes=()):
    """A bench deck on a netlist at tt, with the models and supply that sign-off would add.

    Each probe is an ngspice expression printed as "probe = value" before the control block
    ends. Returns the figures, the probed values in order, and whether the run failed.
    """
    title, rest = body.split("\n", 1)
    for probe in probes:
        rest = rest.replace("\n.endc", f"\nlet probe = {probe}\necho \"probe = $&probe\"\n.endc", 1)
    include = f".include {netlist}\n" if netlist else ""
    deck = f"{title}\n{models(TT)}\n.param vdd=1.8\n.temp 27\n{include}{rest}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=300, env=environment)
    log = result.stdout + result.stderr
    figures, probed = {}, []
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            if match[1] == "probe":
                probed.append(float(match[2]))
            else:
                figures[match[1]] = float(match[2])
    failed = result.returncode != 0 or re.search(r"^\s*error\b|could not find", log, re.I | re.M)
    return figures, probed, bool(failed)
