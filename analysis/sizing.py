import argparse
import math
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from analysis import crossings, decks, grid, record, report, study
from analysis.budgets import (A1_MARGIN_V, BANDWIDTH_MHZ, BUDGET_CAPACITANCE_FF, GAIN_TARGET_DB, HEADROOM_CORNER,
                              HEADROOM_V, HOT, IMD3_DBC, IMPROVEMENT_DB, PREDICTION_DB, SPEC, SUPPLY_PLANNED_MA)
from analysis.decks import CORNER, CORNERS, CROSSINGS, Case, Design
from analysis.grid import (CORNER_CANDIDATES, FINE_STEPS, LADDER, RESIZE_CANDIDATES, SPREAD, VERIFIED_CANDIDATES,
                           tail_fingers)
from analysis.runs import (PRODUCTS, Job, Pool, a1_margin, by_design, headroom, improvement, label, prediction,
                           problems, residual, tail_ratio, worst_of)


# stage 1: the a2 current that cancels at tt

def cancelling_current(design, a1, ladder):
    """The A2 current at which the cancellation condition holds, from A1-only and A2-only runs at tt."""
    points = [(current, residual(a1, a2)) for current, a2 in ladder]
    for current, value in points:
        if value == 0.0:
            return current, points
    for (low, r_low), (high, r_high) in zip(points, points[1:]):
        if r_low * r_high < 0.0:
            x = r_low / (r_low - r_high)
            return math.exp(math.log(low) + x * (math.log(high) - math.log(low))), points
    return None, points


def stage_one(designs, pool, work):
    jobs = []
    for design in designs:
        cases = [Case("a1", design.i1, 0.0, ac=False)]
        cases += [Case(f"a2_{k}", 0.0, share * design.i1, op=False, ac=False) for k, share in enumerate(LADDER)]
        jobs.append(Job(str(work / "tt" / label(design)), design, "tt", tuple(cases)))
    results = []
    for design, readings in zip(designs, pool.map(jobs)):
        if problems(readings):
            results.append((design, None, problems(readings)))
            continue
        ladder = [(share * design.i1, readings[f"a2_{k}"]) for k, share in enumerate(LADDER)]
        current, points = cancelling_current(design, readings["a1"], ladder)
        results.append((design, current, points))
    return results


# stage 2: the composite at every corner around that current

def composite_cases(design, currents, with_a2):
    cases = [Case("a1", design.i1, 0.0)]
    cases += [Case(f"c{k}", design.i1, current) for k, current in enumerate(currents)]
    if with_a2:
        cases += [Case(f"a2_{k}", 0.0, current, op=False, ac=False) for k, current in enumerate(currents)]
    return tuple(cases)


def stage_two(candidates, pool, work, corners=CORNERS):
    jobs = []
    for design in candidates:
        currents = [design.i2 * s for s in SPREAD]
        for corner in corners:
            jobs.append(Job(str(work / corner.name / label(design)), design, corner.name,
                            composite_cases(design, currents, corner.name == "tt")))
    return [(design, runs) for design, runs, _ in by_design(candidates, [c.name for c in corners], pool.map(jobs))]


def _fit(x, values):
    coefficients = np.polyfit(x, values, 2)
    return lambda u: np.polyval(coefficients, u)


def interpolate(design, corners):
    """Figures of each corner on a fine grid of A2 current, fitted through the five composite runs.

    Tone and product phasors are fitted as complex numbers, so that a product passing through
    its null is followed in sign as well as in size.
    """
    x = np.array(SPREAD)
    fine = np.linspace(SPREAD[0], SPREAD[-1], FINE_STEPS)
    table = {}
    for name, entry in corners.items():
        runs = [entry[f"c{k}"] for k in range(len(SPREAD))]
        rows = {}
        for f in (*decks.TONES, *PRODUCTS):
            values = np.array([run["phasors"][f] for run in runs])
            rows[f] = _fit(x, values)(fine)
        fundamental = 10 * np.log10((np.abs(rows[decks.TONES[0]]) ** 2 + np.abs(rows[decks.TONES[1]]) ** 2) / 2)
        a1 = entry["a1"]
        worst = np.full(FINE_STEPS, np.inf)
        imd3 = np.full(FINE_STEPS, -np.inf)
        for f in PRODUCTS:
            level = 20 * np.log10(np.maximum(np.abs(rows[f]), 1e-30)) - fundamental
            worst = np.minimum(worst, a1["imd3"][f] - level)
            imd3 = np.maximum(imd3, level)
        figures = {"improvement_db": worst, "imd3_dbc": imd3}
        for key, pick in (("gain_db", lambda r: r["gain_db"]), ("bw_mhz", lambda r: r["bw_mhz"]),
                          ("out_v", lambda r: r["op"]["outp"]), ("idd_ma", lambda r: 1e3 * r["op"]["vdd_current"]),
                          ("headroom1_v", lambda r: headroom(r, 1)), ("headroom2_v", lambda r: headroom(r, 2)),
                          ("a1_margin_v", a1_margin), ("load_kohm", lambda r: r["op"]["load_r"] / 1e3)):
            figures[key] = _fit(x, np.array([pick(run) for run in runs]))(fine)
        if name == "tt":
            errors = []
            for k in range(FINE_STEPS):
                a2 = {key: np.interp(fine[k], x, [entry[f"a2_{j}"][key] for j in range(len(SPREAD))])
                      for key in ("pout_db",)}
                a2["products_db"] = {f: float(np.interp(fine[k], x, [entry[f"a2_{j}"]["products_db"][f]
                                                                     for j in range(len(SPREAD))])) for f in PRODUCTS}
                composite = {"imd3": {f: 20 * math.log10(max(abs(rows[f][k]), 1e-30)) - fundamental[k]
                                      for f in PRODUCTS}}
                errors.append(prediction(a1, a2, composite)[0])
            figures["prediction_db"] = np.array(errors)
        table[name] = figures
    return fine, table


def violations(figures, k, corner):
    """Budgets that a corner's figures at grid point k break, as text.

    A crossing of the passive sets is held to the specification's rows alone, since the budgets
    are set for the specification's corners.
    """
    if CORNER[corner].passives != "typical":
        return crossing_violations(figures, k, corner)
    broken = []

    # each test is written so that a figure that is not a number breaks it
    if not figures["gain_db"][k] >= GAIN_TARGET_DB:
        broken.append(f"gain {figures['gain_db'][k]:.2f} dB at {corner}")
    if not figures["bw_mhz"][k] >= BANDWIDTH_MHZ:
        broken.append(f"bandwidth {figures['bw_mhz'][k]:.0f} MHz at {corner}")
    if not figures["imd3_dbc"][k] <= IMD3_DBC:
        broken.append(f"IMD3 {figures['imd3_dbc'][k]:.1f} dBc at {corner}")
    if not figures["idd_ma"][k] <= SUPPLY_PLANNED_MA:
        broken.append(f"supply {figures['idd_ma'][k]:.3f} mA at {corner}")
    if not figures["a1_margin_v"][k] >= A1_MARGIN_V:
        broken.append(f"A1 margin {figures['a1_margin_v'][k]:.3f} V at {corner}")
    if corner == HEADROOM_CORNER:
        for which in (1, 2):
            if not figures[f"headroom{which}_v"][k] >= HEADROOM_V:
                broken.append(f"tail{which} headroom {figures[f'headroom{which}_v'][k]:.3f} V at {corner}")
    if corner in HOT:
        hot_bandwidth = 1e-6 / (2 * math.pi * figures["load_kohm"][k] * 1e3 * BUDGET_CAPACITANCE_FF * 1e-15)
        if not (figures["load_kohm"][k] > 0 and hot_bandwidth >= BANDWIDTH_MHZ):
            broken.append(f"R x 160 fF {hot_bandwidth:.0f} MHz at {corner}")
    if corner == "tt" and not figures["prediction_db"][k] <= PREDICTION_DB:
        broken.append(f"prediction {figures['prediction_db'][k]:.2f} dB at tt")
    return broken


def crossing_violations(figures, k, corner):
    broken = []
    for row, figure, bound, limit in crossings.limits():
        value = figures[figure][k]
        if not (value >= limit if bound == "min" else value <= limit):
            broken.append(f"{row} {value:.2f} at {corner}")
    return broken


@dataclass
class Choice:
    design: Design
    share: float
    worst_improvement: float
    worst_corner: str
    broken: list = field(default_factory=list)


def choose(design, corners):
    """The A2 current with the greatest worst-case improvement that meets every budget."""
    fine, table = interpolate(design, corners)
    best = None
    least_broken = None
    for k in range(FINE_STEPS):
        broken = [text for name in table for text in violations(table[name], k, name)]
        worst_corner = min(table, key=lambda name: table[name]["improvement_db"][k])
        worst = float(table[worst_corner]["improvement_db"][k])
        broken += [f"improvement {table[name]['improvement_db'][k]} at {name}" for name in table
                   if not np.isfinite(table[name]["improvement_db"][k])]
        choice = Choice(design.with_(i2=design.i2 * float(fine[k])), float(fine[k]), worst, worst_corner, broken)
        if not broken and (best is None or worst > best.worst_improvement):
            best = choice
        if least_broken is None or (len(broken), -worst) < (len(least_broken.broken), -least_broken.worst_improvement):
            least_broken = choice
    return best, least_broken


# verification of a chosen design at every corner

def verify(designs, pool, work, corners=CORNERS):
    jobs = []
    for design in designs:
        cases = (Case("composite", design.i1, design.i2), Case("a1", design.i1, 0.0), Case("a2", 0.0, design.i2))
        for corner in corners:
            jobs.append(Job(str(work / corner.name / label(design)), design, corner.name, cases))
    results = []
    for design, runs, reasons in by_design(designs, [c.name for c in corners], pool.map(jobs)):
        if reasons:
            results.append((design, None, reasons))
            continue
        results.append((design, {name: corner_figures(design, entry) for name, entry in runs.items()}, []))
    return results


def corner_figures(design, entry):
    composite, a1, a2 = entry["composite"], entry["a1"], entry["a2"]
    error, _ = prediction(a1, a2, composite)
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
        "floor_dbc": max(composite["floor_dbc"], a1["floor_dbc"], a2["floor_dbc"]),
        "op": composite["op"],
        "a1_op": a1["op"],
    }


def verified_violations(figures):
    broken = []
    for name, row in figures.items():
        arrays = {key: np.array([value]) for key, value in row.items() if not isinstance(value, dict)}
        arrays["prediction_db"] = np.array([row["prediction_error_db"]])
        broken += violations(arrays, 0, name)
    return broken


SCREEN_CORNERS = ("ss_cold", "ss_hot", "fs_hot")


def composite_points(solved, pool, work, names):
    """Operating point and gain of each composite at its cancelling current, at the named corners."""
    jobs = [Job(str(work / name / label(design)), design, name, (Case("composite", design.i1, design.i2, tran=False),))
            for design in solved for name in names]
    for design, runs, reasons in by_design(solved, names, pool.map(jobs)):
        yield design, {name: entry.get("composite") for name, entry in runs.items()}, reasons


def screen(solved, pool, work):
    """The composites at the corners that bound gain and headroom, ranked by their gain there."""
    results = []
    for design, rows, reasons in composite_points(solved, pool, work, SCREEN_CORNERS):
        if reasons:
            results.append((design, -math.inf, reasons))
            continue
        gain = min(rows[name]["gain_db"] for name in ("ss_hot", "fs_hot"))
        broken = []
        if not gain >= GAIN_TARGET_DB:
            broken.append(f"gain {gain:.2f} dB")
        for which in (1, 2):
            if headroom(rows[HEADROOM_CORNER], which) < HEADROOM_V:
                broken.append(f"tail{which} headroom {headroom(rows[HEADROOM_CORNER], which):.3f} V")
        for name, row in rows.items():
            if a1_margin(row) < A1_MARGIN_V:
                broken.append(f"A1 margin {a1_margin(row):.3f} V at {name}")
        results.append((design, gain, broken))
    return results


def search(pool, work, log=print):
    designs = list(grid.designs())
    log(f"stage 1: {len(designs)} candidates, A1-only and A2-only two-tone runs at tt")
    first = stage_one(designs, pool, work / "stage1")
    solved = [design.with_(i2=current, tail_fingers2=tail_fingers(current)) for design, current, _ in first
              if current is not None]
    log(f"stage 1: {len(solved)} candidates cancel within the A2 current ladder")

    screened = screen(solved, pool, work / "screen")
    survivors = [(design, gain) for design, gain, broken in screened if not broken]
    log(f"screen: {len(survivors)} candidates keep gain, headroom and A1 margin at {', '.join(SCREEN_CORNERS)}")
    chosen = [design for design, _ in sorted(survivors, key=lambda item: -item[1])[:CORNER_CANDIDATES]]
    log(f"stage 2: {len(chosen)} candidates at {len(CORNERS)} corners, {len(SPREAD)} A2 currents each")
    feasible, finalists, verified, pick = corners_and_verification(chosen, pool, work, CORNERS, log)
    counts = [
        ("Cancellation at tt", len(designs), len(solved), len(designs)),
        ("Screen at ss_cold, ss_hot, fs_hot", len(solved), len(survivors), len(solved) * len(SCREEN_CORNERS)),
        ("Composite at every corner", len(chosen), len(feasible), len(chosen) * len(CORNERS)),
        ("Verification at every corner", len(finalists), sum(1 for item in verified if not item[2]),
         len(finalists) * len(CORNERS)),
    ]
    return counts, verified, pick


def corners_and_verification(chosen, pool, work, corners, log=print):
    """Stage 2 and the verification of the best candidates, over the given corners."""
    second = stage_two(chosen, pool, work / "stage2", corners)
    choices = []
    for design, runs in second:
        reasons = [text for entry in runs.values() for text in problems(entry)]
        if reasons:
            choices.append((design, None, Choice(design, 1.0, -math.inf, "", reasons)))
            continue
        best, least = choose(design, runs)
        choices.append((design, best, least))
    feasible = sorted((best for _, best, _ in choices if best is not None), key=lambda c: -c.worst_improvement)
    log(f"stage 2: {len(feasible)} candidates meet every budget on the fitted grid")
    if feasible:
        finalists = [choice.design for choice in feasible[:VERIFIED_CANDIDATES]]
    else:
        closest = sorted((least for _, _, least in choices), key=lambda c: (len(c.broken), -c.worst_improvement))
        finalists = [choice.design for choice in closest[:VERIFIED_CANDIDATES]]
    finalists = [quantised(design) for design in finalists]
    third = verify(finalists, pool, work / "verify", corners)
    verified = []
    for design, figures, reasons in third:
        if figures is None:
            verified.append((design, None, reasons, -math.inf, ""))
            continue
        broken = verified_violations(figures)
        worst, corner = worst_of(figures, "improvement_db")
        verified.append((design, figures, broken, worst, corner))
    readable = [item for item in verified if item[1] is not None]
    if not readable:
        raise SizingError("no verified candidate could be read: " + "; ".join(verified[0][2][:3]))
    pick = max(readable, key=lambda item: (not item[2], -len(item[2]), item[3]))
    return feasible, finalists, verified, pick


# the re-sizing over the crossings

RESIZE_SCREEN = ("ss_cold", "ss_hot", "fs_hot", "ss_hot_low", "fs_hot_low", "ff_hot_high", "sf_hot_high")
RESIZE_RANKED = ("ff_hot_high", "sf_hot_high")


def resize_screen(solved, pool, work):
    """Gain, headroom and A1 margin at the corners and crossings that bound them, and the A1 margin that ranks.

    The improvement at the hot corners with the high passive set falls with the A1 margin there, so
    the candidates of most margin at those crossings go on first.
    """
    results = []
    for design, rows, reasons in composite_points(solved, pool, work, RESIZE_SCREEN):
        if reasons:
            results.append((design, -math.inf, reasons))
            continue
        broken = []
        for name, row in rows.items():
            least = GAIN_TARGET_DB if CORNER[name].passives == "typical" else float(SPEC["gain"]["min"])
            if name not in RESIZE_RANKED and not row["gain_db"] >= least:
                broken.append(f"gain {row['gain_db']:.2f} dB at {name}")
            if CORNER[name].passives == "typical" and not a1_margin(row) >= A1_MARGIN_V:
                broken.append(f"A1 margin {a1_margin(row):.3f} V at {name}")
        for which in (1, 2):
            if headroom(rows[HEADROOM_CORNER], which) < HEADROOM_V:
                broken.append(f"tail{which} headroom {headroom(rows[HEADROOM_CORNER], which):.3f} V")
        results.append((design, min(a1_margin(rows[name]) for name in RESIZE_RANKED), broken))
    return results


def resize(base, pool, work, log=print):
    """The recorded pairs with each tail current, load and input common mode of the re-sizing grid, held over
    the 11 corners and the crossings of both passive sets."""
    designs = list(grid.resizing_designs(base))
    log(f"re-sizing: {len(designs)} candidates, A1-only and A2-only two-tone runs at tt")
    first = stage_one(designs, pool, work / "stage1")
    solved = [design.with_(i2=current, tail_fingers2=tail_fingers(current)) for design, current, _ in first
              if current is not None]
    screened = resize_screen(solved, pool, work / "screen")
    survivors = [(design, rank) for design, rank, broken in screened if not broken]
    log(f"re-sizing: {len(survivors)} of {len(solved)} candidates keep gain, headroom and A1 margin at "
        f"{', '.join(RESIZE_SCREEN)}")
    chosen = [design for design, _ in sorted(survivors, key=lambda item: -item[1])[:RESIZE_CANDIDATES]]
    corners = CORNERS + CROSSINGS
    log(f"re-sizing: {len(chosen)} candidates at {len(corners)} corners and crossings, {len(SPREAD)} A2 currents each")
    feasible, finalists, verified, pick = corners_and_verification(chosen, pool, work, corners, log)
    counts = [
        ("Cancellation at tt", len(designs), len(solved), len(designs)),
        (f"Screen at {', '.join(RESIZE_SCREEN)}", len(solved), len(survivors), len(solved) * len(RESIZE_SCREEN)),
        ("Composite at every corner and crossing", len(chosen), len(feasible), len(chosen) * len(corners)),
        ("Verification at every corner and crossing", len(finalists), sum(1 for item in verified if not item[2]),
         len(finalists) * len(corners)),
    ]
    return counts, verified, pick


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
        counts, verified, pick = resize(base, pool, work)
    else:
        counts, verified, pick = search(pool, work)
    design, figures, broken, worst, corner = pick
    for candidate, candidate_figures, candidate_broken, candidate_worst, candidate_corner in verified:
        print(f"sizing: verified {label(candidate)}, A2 current {candidate.i2 * 1e6:.1f} uA, "
              f"worst improvement {candidate_worst:.1f} dB at {candidate_corner}"
              + (f", breaks {'; '.join(candidate_broken)}" if candidate_broken else ""))
    crossing_figures = {name: {key: value for key, value in row.items() if not isinstance(value, dict)}
                        for name, row in figures.items() if CORNER[name].passives != "typical"}
    figures = {c.name: figures[c.name] for c in CORNERS}
    results = study_of(design, figures, pool, work / "study")
    results["search"] = counts
    if arguments.crossings:
        results["resizing"] = {"base": label(base), "screen": list(RESIZE_SCREEN), "ranked": list(RESIZE_RANKED),
                               "crossings": crossing_figures}
    run = {"commit": commit, "ngspice": ngspice_version(), "jobs": arguments.jobs}
    notes = {"over_crossings": bool(arguments.crossings), "candidates": counts[0][1], "cancelling": counts[0][2],
             "screened": counts[1][2], "corner_candidates": counts[2][1], "verified": counts[3][1],
             "budgets_broken": len(broken)}
    record.write(arguments.record, design, figures, notes)
    report.write(arguments.study, design, figures, results, run)
    if arguments.study_inputs:
        report.save_inputs(arguments.study_inputs, design, figures, results, run)
    print(f"sizing: chose {label(design)}, A2 current {design.i2 * 1e6:.1f} uA, worst improvement {worst:.1f} dB "
          f"at {corner}; wrote {arguments.record} and {arguments.study}")
    if broken:
        print("sizing: budgets not met: " + "; ".join(broken))
    return 0


if __name__ == "__main__":
    sys.exit(main())
