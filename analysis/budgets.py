import tomllib
from pathlib import Path

SPECIFICATION = Path(__file__).resolve().parent.parent / "signoff/transconductor.limits.toml"


def specification(path=SPECIFICATION):
    """The specification's rows by name, from the project's copy of the locked limits."""
    rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text())["spec"]}
    for name, bound in (("gain", "min"), ("bandwidth", "min"), ("improvement", "min"), ("imd3", "max"),
                        ("supply_current", "max"), ("improvement_typical", "min"), ("offset_3sigma", "max"),
                        ("prediction", "max"), ("slope_composite", "max")):
        if not isinstance(rows.get(name, {}).get(bound), (int, float)):
            raise ValueError(f"{path}: no {bound} for row {name}")
    return rows


SPEC = specification()

BANDWIDTH_MHZ = float(SPEC["bandwidth"]["min"])
IMD3_DBC = float(SPEC["imd3"]["max"])
IMPROVEMENT_DB = float(SPEC["improvement"]["min"])
GAIN_DB = float(SPEC["gain"]["min"])
SUPPLY_MA = float(SPEC["supply_current"]["max"])
PREDICTION_ROW_DB = float(SPEC["prediction"]["max"])
SLOPE_DB = float(SPEC["slope_composite"]["max"])

# budgets of the sizing, where the architecture asks more than the specification
SUPPLY_PLANNED_MA = 1.2
HEADROOM_V = 0.05
HEADROOM_CORNER = "ss_cold"
A1_MARGIN_V = 0.1
GAIN_TARGET_DB = 6.5
CROSSING_GAIN_DB = 6.0
BUDGET_CAPACITANCE_FF = 160.0
PREDICTION_DB = 2.5
IMD3_BUDGET_DBC = -52.0
IMPROVEMENT_BUDGET_DB = 12.0
CROSSING_IMPROVEMENT_DB = 10.0
FIT_BUDGET_DB = 0.7
HOT = ("tt_hot", "ss_hot", "ff_hot", "sf_hot", "fs_hot")
