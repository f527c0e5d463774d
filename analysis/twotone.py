import math
import os
import sys
from pathlib import Path

from analysis import decks, runs

CASES = ("composite", "a1", "a2")


class TwoToneError(Exception):
    pass


def floor_from(environment):
    """The improvement floor that sign-off sets for the run, or None where it sets none."""
    text = environment.get("SIGNOFF_FLOOR_DB")
    if text is None:
        return None
    try:
        value = float(text)
    except ValueError:
        raise TwoToneError(f"floor_db {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TwoToneError(f"floor_db {text!r} is not a finite number")
    return value


def readings(folder):
    """Each case's two-tone reading from its record in the run folder."""
    found = {}
    for name in CASES:
        entry = runs.reading(folder, decks.Case(name, 0.0, 0.0, op=False, ac=False), {})
        if "refused" in entry:
            raise TwoToneError(entry["refused"])
        found[name] = entry
    return found


def figures(folder, floor_db=None):
    """The bench's figures from the three records; improvement_ok only where a floor is given."""
    found = readings(Path(folder))
    composite, a1, a2 = (found[name] for name in CASES)
    try:
        error, _ = runs.prediction(a1, a2, composite)
    except ValueError as problem:
        raise TwoToneError(f"no prediction: {problem}") from None
    improvement = runs.improvement(a1, composite)
    result = {
        "imd3_dbc": composite["imd3_dbc"],
        "imd3_a1_dbc": a1["imd3_dbc"],
        "imd3_a2_dbc": a2["imd3_dbc"],
        "improvement_db": improvement,
        "prediction_error_db": error,
    }
    if floor_db is not None:
        result["improvement_ok"] = 1 if improvement >= floor_db else 0
    return result


def lines(result):
    return [f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.4f}"
            for name, value in result.items()]


def main(environment=None):
    environment = os.environ if environment is None else environment
    try:
        floor_db = floor_from(environment)
        folder = environment.get("SIGNOFF_DIR")
        if not folder:
            raise TwoToneError("SIGNOFF_DIR is not set")
        result = figures(folder, floor_db)
    except TwoToneError as error:
        print(f"twotone: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(result)))
    return 0
