import argparse
import math
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from analysis import crossings, grid, record, report, screen, slope, study
from analysis import residual as residual_reader
from analysis.budgets import (A1_MARGIN_V, BANDWIDTH_MHZ, BUDGET_CAPACITANCE_FF, HEADROOM_CORNER, HOT,
                              IMD3_DBC, IMPROVEMENT_DB, SPEC, SUPPLY_PLANNED_MA)
from analysis.decks import CORNER, CORNERS, CROSSINGS, Case, Design
from analysis.grid import ABOVE_NULL, NULL_SHARES, SCREENED_CANDIDATES, VERIFIED_CANDIDATES, tail_fingers
from analysis.runs import (Job, Pool, a1_margin, by_design, headroom, improvement, label, prediction, problems,
                           residual, tail_ratio)


# stage 1: the A2 current of the null at -40, 27 and 125 C

NULL_CORNERS = ("tt_cold", "tt", "tt_hot")


def _transfers(readings):
    """The transfers of one job and their tails' headroom, or the reason they are refused."""
    if "refused" in readings or "tables" not in readings:
        return None, None, [readings.get("refused", "no transfer")]
    return readings["tables"], readings["headroom"], []


def nulls(designs, pool, work):
    """The A2 current above which A2 undercancels, at each temperature of NULL_CORNERS.

    It is 0 where A2 undercancels at every current of the ladder, and None where it overcancels at its top.
    """
    jobs = []
    for design in designs:
        currents = ((design.i1, 0.0),) + tuple((design.i1, share * design.i1) for share in NULL_SHARES)
        jobs += [Job(str(work / name / label(design)), design, name, transfers=currents) for name in NULL_CORNERS]
    readings = pool.map(jobs)
    results = []
    for index, design in enumerate(designs):
        found = {}
        reasons = []
        for offset, name in enumerate(NULL_CORNERS):
            tables, _, problems_ = _transfers(readings[index * len(NULL_CORNERS) + offset])
            reasons += problems_
            if tables is not None:
                found[name] = screen.null([share * design.i1 for share in NULL_SHARES], tables[0], tables[1:])
                # no turn, and undercancelled at the top of the ladder, is undercancelled at every current of it
                if found[name] is None and screen.undercancels(tables[0], tables[-1]):
                    found[name] = 0.0
        results.append((design, found, reasons))
    return results


# what a candidate's least margin is taken over, by its tier
TIERS = {screen.HOLDS_BUDGETS: "holds every budget", screen.MEETS_ROWS: "meets every row, a budget broken",
         screen.MISSES_A_ROW: "misses a row"}


# stage 2: DC transfers at the corners and crossings that bound the budgets, above the hottest null

SCREEN_CORNERS = ("tt", "tt_cold", "ff_cold", "ss_cold", "ss_hot", "fs_hot", "ff_hot", "ff_hot_1v62", "ss_hot_low",
                  "sf_hot_high")


@dataclass
class Screened:
    design: Design
    nulls: dict
    least: float
    text: str
    figures: dict = field(default_factory=dict)
    tier: int = screen.MISSES_A_ROW


def transfer_screen(found, pool, work, names=SCREEN_CORNERS):
    """Each candidate at the A2 currents above its hottest null, with the A2 current of the greatest least margin."""
    jobs, kept = [], []
    for design, by_temperature, reasons in found:
        if reasons or any(value is None for value in by_temperature.values()) or not max(by_temperature.values()):
            continue
        top = max(by_temperature.values())
        currents = [top * step for step in ABOVE_NULL]
        for name in names:
            pairs = ((design.i1, 0.0),) + tuple((design.i1, current) for current in currents)
            if name == "tt":
                pairs += tuple((0.0, current) for current in currents)
            jobs.append(Job(str(work / name / label(design)), design, name, transfers=pairs))
        kept.append((design, by_temperature, currents))
    readings = pool.map(jobs)
    results = []
    for index, (design, by_temperature, currents) in enumerate(kept):
        block = [_transfers(entry) for entry in readings[index * len(names):(index + 1) * len(names)]]
        reasons = [text for _, _, problems_ in block for text in problems_]
        if reasons:
            results.append(Screened(design, by_temperature, -math.inf, reasons[0]))
            continue
        best = None
        for k, current in enumerate(currents):
            table = {}
            for name, (tables, headroom_, _) in zip(names, block):
                a2 = tables[1 + len(currents) + k] if name == "tt" else None
                tails = headroom_[1 + k] if name == HEADROOM_CORNER else None
                table[name] = screen.corner_figures(tables[0], tables[1 + k], a2, tails)
            tier, least, text = screen.rank(table)
            if best is None or (tier, least) > (best.tier, best.least):
                best = Screened(design.with_(i2=current, tail_fingers2=tail_fingers(current)), by_temperature,
                                least, text, table, tier)
        results.append(best)
    return results


def violations(figures, k, corner):
    """Budgets that a corner's figures at point k break, as text.

    A crossing is held to the specification's rows and to the budgets of the cancellation, since
    the other budgets are set for the specification's corners.
    """
    point = {key: value[k] for key, value in figures.items()}

    # the prediction is a budget at tt alone
    if corner != "tt":
        point.pop("prediction_db", None)
    broken = [text for margin, text in screen.margins(point, corner) if not margin >= 0]
    if CORNER[corner].crossing:
        return broken + crossing_violations(figures, k, corner)

    # each test is written so that a figure that is not a number breaks it
    if not figures["bw_mhz"][k] >= BANDWIDTH_MHZ:
        broken.append(f"bandwidth {figures['bw_mhz'][k]:.0f} MHz at {corner}")
    if not figures["idd_ma"][k] <= SUPPLY_PLANNED_MA:
        broken.append(f"supply {figures['idd_ma'][k]:.3f} mA at {corner}")
    if not figures["a1_margin_v"][k] >= A1_MARGIN_V:
        broken.append(f"A1 margin {figures['a1_margin_v'][k]:.3f} V at {corner}")
    if corner in HOT:
        hot_bandwidth = 1e-6 / (2 * math.pi * figures["load_kohm"][k] * 1e3 * BUDGET_CAPACITANCE_FF * 1e-15)
        if not (figures["load_kohm"][k] > 0 and hot_bandwidth >= BANDWIDTH_MHZ):
            broken.append(f"R x 160 fF {hot_bandwidth:.0f} MHz at {corner}")
    return broken


# figures whose budgets hold the specification's row or more at a crossing
BUDGETED = ("gain_db", "improvement_db", "imd3_dbc")


def crossing_violations(figures, k, corner):
    broken = []
    for row, figure, bound, limit in crossings.limits():
        if figure in BUDGETED:
            continue
        value = figures[figure][k]
        if not (value >= limit if bound == "min" else value <= limit):
            broken.append(f"{row} {value:.2f} at {corner}")
    return broken


# stage 3: the finalists at every corner and crossing, with the slope bench's five steps

def slope_cases(design):
    cases = [Case("composite", design.i1, design.i2), Case("a1", design.i1, 0.0), Case("a2", 0.0, design.i2)]
    for step in range(1, slope.STEPS):
        peak = 10 ** (slope.level_db(step) / 20)
        cases += [Case(f"composite_{step}", design.i1, design.i2, op=False, ac=False, tone_peak=peak),
                  Case(f"a1_{step}", design.i1, 0.0, op=False, ac=False, tone_peak=peak)]
    return tuple(cases)


def verify(designs, pool, work, corners=CORNERS):
    jobs = []
    for design in designs:
        for corner in corners:
            jobs.append(Job(str(work / corner.name / label(design)), design, corner.name, slope_cases(design)))
    results = []
    for design, runs, reasons in by_design(designs, [c.name for c in corners], pool.map(jobs)):
        if reasons:
            results.append((design, None, reasons))
            continue
        results.append((design, {name: corner_figures(design, entry) for name, entry in runs.items()}, []))
    return results


def _reading(entry):
    return screen.Reading(entry["pout_db"], entry["products_db"], entry["imd3"], entry["phasors"])


def residual_of(entry):
    """The composite's residual over the five steps, or None where it cannot be read."""
    a1 = {slope.level_db(0): _reading(entry["a1"])}
    composite = {slope.level_db(0): _reading(entry["composite"])}
    for step in range(1, slope.STEPS):
        a1[slope.level_db(step)] = _reading(entry[f"a1_{step}"])
        composite[slope.level_db(step)] = _reading(entry[f"composite_{step}"])
    try:
        return residual_reader.read(a1, composite)
    except residual_reader.ResidualError:
        return None


def corner_figures(design, entry):
    composite, a1, a2 = entry["composite"], entry["a1"], entry["a2"]
    error, _ = prediction(a1, a2, composite)
    found = residual_of(entry)
    return {
        "gain_db": composite["gain_db"],
        "bw_mhz": composite["bw_mhz"],
        "a1_gain_db": a1["gain_db"],
        "a2_gain_db": a2["gain_db"],
        "out_v": composite["op"]["outp"],
        "a1_out_v": a1["op"]["outp"],
        "a2_out_v": a2["op"]["outp"],
        "idd_ma": 1e3 * composite["op"]["vdd_current"],
        "tail1_v": composite["op"]["tail1"],
        "tail2_v": composite["op"]["tail2"],
        "tail1_vdsat_v": composite["op"]["tail1.vdsat"],
        "tail2_vdsat_v": composite["op"]["tail2.vdsat"],
        "headroom1_v": headroom(composite, 1),
        "headroom2_v": headroom(composite, 2),
        "tail1_ratio": tail_ratio(composite, design, 1),
        "tail2_ratio": tail_ratio(composite, design, 2),
        "a1_margin_v": a1_margin(composite),
        "load_kohm": composite["op"]["load_r"] / 1e3,
        "imd3_dbc": composite["imd3_dbc"],
        "imd3_a1_dbc": a1["imd3_dbc"],
        "imd3_a2_dbc": a2["imd3_dbc"],
        "improvement_db": improvement(a1, composite),
        "residual_db": residual(a1, a2),
        "prediction_error_db": error,
        "fit_error_db": math.inf if found is None else found.fit_error_db,
        "undercancels": found is not None and found.undercancels,
        "floor_dbc": max(composite["floor_dbc"], a1["floor_dbc"], a2["floor_dbc"]),
        "op": composite["op"],
        "a1_op": a1["op"],
    }


def verified_violations(figures):
    broken = []
    for name, row in figures.items():
        arrays = {key: np.array([value]) for key, value in row.items() if not isinstance(value, dict)}
        if name == "tt":
            arrays["prediction_db"] = np.array([row["prediction_error_db"]])
        broken += violations(arrays, 0, name)
    return broken


def least_margin(figures, broken):
    """The rank of a verified candidate at every corner and crossing: (tier, margin, text), as screen.rank.

    broken is the list of budgets it breaks, from verified_violations, which also reads the budgets
    that the screen's table does not carry.
    """
    table = {}
    for name, row in figures.items():
        table[name] = {key: row[key] for key in ("improvement_db", "imd3_dbc", "gain_db", "fit_error_db",
                                                 "undercancels", "bw_mhz", "idd_ma")}
        if name == "tt":
            table[name]["prediction_db"] = row["prediction_error_db"]
    return screen.rank(table, budgets_held=not broken)


def screened_and_verified(designs, pool, work, corners, log=print):
    """Stages 1 to 3 over the given candidates; the pick is the finalist of the highest rank, as screen.rank gives it."""
    found = nulls(designs, pool, work / "nulls")
    cancelling = [item for item in found if not item[2] and all(v is not None for v in item[1].values())]
    log(f"stage 1: {len(cancelling)} of {len(designs)} candidates undercancel above a null at "
        f"{', '.join(NULL_CORNERS)}")
    screened = [item for item in transfer_screen(cancelling, pool, work / "screen") if math.isfinite(item.least)]
    screened.sort(key=lambda item: (-item.tier, -item.least))
    log(f"stage 2: {len(screened)} candidates screened at {', '.join(SCREEN_CORNERS)}; best "
        + (f"{TIERS[screened[0].tier]}, least margin {screened[0].least:.2f} ({screened[0].text})" if screened else "none"))
    if not screened:
        raise SizingError("no candidate could be screened")
    finalists = [quantised(item.design) for item in screened[:VERIFIED_CANDIDATES]]
    third = verify(finalists, pool, work / "verify", corners)
    verified = []
    for design, figures, reasons in third:
        if figures is None:
            verified.append((design, None, reasons, -math.inf, "", screen.MISSES_A_ROW))
            continue
        broken = verified_violations(figures)
        tier, least, text = least_margin(figures, broken)
        verified.append((design, figures, broken, least, text, tier))
    readable = [item for item in verified if item[1] is not None]
    if not readable:
        raise SizingError("no verified candidate could be read: " + "; ".join(verified[0][2][:3]))
    pick = max(readable, key=lambda item: (item[5], item[3]))
    counts = [
        (f"Null at {', '.join(NULL_CORNERS)}", len(designs), len(cancelling), len(designs) * len(NULL_CORNERS)),
        (f"DC screen at {', '.join(SCREEN_CORNERS)}", len(cancelling), len(screened),
         len(cancelling) * len(SCREEN_CORNERS)),
        ("Five steps at every corner and crossing", len(finalists), sum(1 for item in verified if not item[2]),
         len(finalists) * len(corners)),
    ]
    return counts, verified, pick, screened


def search(pool, work, log=print):
    designs = list(grid.designs())[:SCREENED_CANDIDATES]
    return screened_and_verified(designs, pool, work, CORNERS + CROSSINGS, log)


def resize(base, pool, work, log=print):
    """The recorded pairs with each tail current, load and input common mode of the re-sizing grid."""
    designs = list(grid.resizing_designs(base))[:SCREENED_CANDIDATES]
    return screened_and_verified(designs, pool, work, CORNERS + CROSSINGS, log)


class SizingError(Exception):
    pass


def quantised(design):
    """The chosen A2 current on a 0.1 uA grid, as it is recorded."""
    return design.with_(i2=round(design.i2 * 1e7) / 1e7)


def git_commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + ("+changes" if dirty else "")


def ngspice_version():
    try:
        text = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60).stdout
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"
    for word in text.split():
        if word.startswith("ngspice-"):
            return word.split("-", 1)[1]
    return "unknown"


def study_of(design, figures, pool, work):
    results = {"depth": study.depth(design, pool, work), "common_mode": study.common_mode(design, pool, work),
               "load": study.load(design, pool, work)}
    rows = study.input_window(design, pool, work)
    results["window"] = study.window(rows, gain_db=float(SPEC["gain"]["min"]), bw_mhz=BANDWIDTH_MHZ, imd3_dbc=IMD3_DBC,
                                     improvement_db=IMPROVEMENT_DB)
    results["input"] = study.window_table(rows)
    results["offset"] = study.offset(design, pool, work, figures["tt"]["gain_db"])
    coefficients = study.transfer(design, pool, work)
    tt = pool.map([Job(str(work / "hand"), design, "tt",
                       (Case("composite", design.i1, design.i2), Case("a1", design.i1, 0.0)))])[0]
    if problems(tt):
        raise SizingError("the hand-calculation run could not be read: " + "; ".join(problems(tt)))
    composite = dict(tt["composite"], tail1_ratio=tail_ratio(tt["composite"], design, 1))
    results["offset"]["hand_mv"] = study.offset_by_hand(design, tt["composite"])
    results["hand"] = study.hand_checks(design, composite, coefficients, tt["a1"])
    results["coefficients"] = coefficients
    return results


def verify_record(path, pool, work):
    design, recorded = record.read(path)
    (_, figures, reasons), = verify([design], pool, work)
    if figures is None:
        for line in reasons:
            print(f"sizing: {line}")
        print(f"sizing: the repeated run of {path} could not be read")
        return 1
    differences = record.compare(recorded, figures)
    for line in differences:
        print(f"sizing: {line}")
    print(f"sizing: {path} {'does not agree' if differences else 'agrees'} with a repeated run at "
          f"{len(CORNERS)} corners ({len(record.FIGURES)} figures each)")
    return 1 if differences else 0


def candidate_lists(screened, verified):
    """The screened candidates and the finalists as the study's inputs keep them."""
    return {"screened": [{"label": label(item.design), "i2_ua": item.design.i2 * 1e6, "least": item.least,
                          "text": item.text, "tier": TIERS[item.tier],
                          "nulls_ua": {name: value * 1e6 for name, value in item.nulls.items()}}
                         for item in screened],
            "verified": [{"label": label(candidate), "i2_ua": candidate.i2 * 1e6, "least": least, "text": text,
                          "tier": TIERS[tier], "broken": broken}
                         for candidate, _, broken, least, text, tier in verified]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m analysis.sizing")
    parser.add_argument("--jobs", type=int, default=min(8, os.cpu_count() or 1))
    parser.add_argument("--work", default="build/sizing")
    parser.add_argument("--record", default="design/sizing.toml")
    parser.add_argument("--study", default="doc/sizing.rst")
    parser.add_argument("--verify", action="store_true", help="run the recorded design again and compare")
    parser.add_argument("--crossings", action="store_true",
                        help="re-size the recorded pairs over the corners and the crossings of the passive sets")
    parser.add_argument("--study-inputs", metavar="FILE", help="also save the study writer's inputs as JSON")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs takes 1 or more")
    work = Path(arguments.work)
    if work.exists():
        shutil.rmtree(work)
    pool = Pool(arguments.jobs)
    if arguments.verify:
        return verify_record(arguments.record, pool, work)

    # the commit is taken before the search, so that a commit made during a long run is not named
    commit = git_commit()
    if arguments.crossings:
        try:
            base, _ = record.read(arguments.record)
        except record.RecordError as error:
            print(f"sizing: {error}")
            return 1
    try:
        if arguments.crossings:
            counts, verified, pick, screened = resize(base, pool, work)
        else:
            counts, verified, pick, screened = search(pool, work)
    except SizingError as error:
        print(f"sizing: {error}")
        return 1
    design, figures, broken, least, text, tier = pick
    for candidate, _, candidate_broken, candidate_least, candidate_text, candidate_tier in verified:
        print(f"sizing: verified {label(candidate)}, A2 current {candidate.i2 * 1e6:.1f} uA, "
              f"{TIERS[candidate_tier]}, least margin {candidate_least:.2f} ({candidate_text})"
              + (f", breaks {'; '.join(candidate_broken)}" if candidate_broken else ""))
    crossing_figures = {name: {key: value for key, value in row.items() if not isinstance(value, dict)}
                        for name, row in figures.items() if CORNER[name].crossing}
    figures = {c.name: figures[c.name] for c in CORNERS}
    run = {"commit": commit, "ngspice": ngspice_version(), "jobs": arguments.jobs}
    results = {"search": counts, "crossings": crossing_figures, **candidate_lists(screened, verified)}
    if arguments.crossings:
        results["resizing"] = {"base": label(base)}
    if arguments.study_inputs:
        report.save_inputs(arguments.study_inputs, design, figures, results, run)
    results.update(study_of(design, figures, pool, work / "study"))
    notes = {"over_crossings": bool(arguments.crossings), "candidates": counts[0][1], "undercancelling": counts[0][2],
             "screened": counts[1][2], "verified": counts[2][1], "budgets_broken": len(broken)}
    record.write(arguments.record, design, figures, notes)
    if arguments.study_inputs:
        report.save_inputs(arguments.study_inputs, design, figures, results, run)
    report.write(arguments.study, design, figures, results, run)
    print(f"sizing: chose {label(design)}, A2 current {design.i2 * 1e6:.1f} uA, {TIERS[tier]}, least margin {least:.2f} ({text}); "
          f"wrote {arguments.record} and {arguments.study}")
    if broken:
        print("sizing: budgets not met: " + "; ".join(broken))
    return 0


if __name__ == "__main__":
    sys.exit(main())
