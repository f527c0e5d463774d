import json
import math
from pathlib import Path

import numpy as np

from analysis import budgets, decks, grid, study
from analysis.decks import CORNERS, Design
from analysis.runs import label as runs_label
from analysis.runs import worst_of

GENERATOR = "python -m analysis.sizing --study-inputs (analysis/sizing.py), from the runs of the sizing search"
INPUTS = ("generator", "design", "figures", "results", "run")


class ReportError(Exception):
    pass


def table(headings, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(w) for w in widths)}")
    lines.append("")
    for row in [headings, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def _f(value, places):
    if value is None:
        return "not read"
    return f"{value:.{places}f}".replace("-", "\u2212") if isinstance(value, float) else str(value)


def corner_rows(figures, columns):
    return [[corner.name] + [_f(figures[corner.name][key], places) for key, places in columns] for corner in CORNERS]


def budget_rows(design, figures, results):
    rows = []
    gain, gain_corner = worst_of(figures, "gain_db")
    rows.append(["Differential gain", f"{budgets.GAIN_TARGET_DB:g} dB at least", f"{gain:.2f} dB", gain_corner,
                 "met" if gain >= budgets.GAIN_TARGET_DB else "not met"])
    supply, supply_corner = worst_of(figures, "idd_ma", least=False)
    rows.append(["Supply current", f"{budgets.SUPPLY_PLANNED_MA:g} mA planned, {budgets.SPEC['supply_current']['max']:g} mA allowed", f"{supply:.3f} mA",
                 supply_corner, "met" if supply <= budgets.SUPPLY_PLANNED_MA else "not met"])
    for which in (1, 2):
        value = figures[budgets.HEADROOM_CORNER][f"headroom{which}_v"]
        rows.append([f"Tail {which} headroom, Vds less Vdsat", f"{1e3 * budgets.HEADROOM_V:.0f} mV at ss_cold",
                     f"{1e3 * value:.0f} mV", budgets.HEADROOM_CORNER, "met" if value >= budgets.HEADROOM_V else "not met"])
    margin, margin_corner = worst_of(figures, "a1_margin_v")
    rows.append(["A1 Vds less Vdsat at peak swing", f"{1e3 * budgets.A1_MARGIN_V:.0f} mV", f"{1e3 * margin:.0f} mV",
                 margin_corner, "met" if margin >= budgets.A1_MARGIN_V else "not met"])
    hot = max((figures[name]["load_kohm"], name) for name in budgets.HOT)
    bandwidth = 1e-6 / (2 * math.pi * hot[0] * 1e3 * budgets.BUDGET_CAPACITANCE_FF * 1e-15)
    rows.append(["R at 125 C with 160 fF", f"{budgets.BANDWIDTH_MHZ:g} MHz at least", f"{bandwidth:.0f} MHz "
                 f"({hot[0]:.3f} kOhm)", hot[1], "met" if bandwidth >= budgets.BANDWIDTH_MHZ else "not met"])
    bw, bw_corner = worst_of(figures, "bw_mhz")
    rows.append(["Bandwidth with 100 fF, schematic", f"{budgets.BANDWIDTH_MHZ:g} MHz at least", f"{bw:.0f} MHz",
                 bw_corner, "met" if bw >= budgets.BANDWIDTH_MHZ else "not met"])
    improvement, improvement_corner = worst_of(figures, "improvement_db")
    rows.append(["Improvement", f"{budgets.IMPROVEMENT_BUDGET_DB:g} dB at least", f"{improvement:.1f} dB",
                 improvement_corner, "met" if improvement >= budgets.IMPROVEMENT_BUDGET_DB else "not met"])
    imd3, imd3_corner = worst_of(figures, "imd3_dbc", least=False)
    rows.append(["Composite IMD3", f"{budgets.IMD3_BUDGET_DBC:g} dBc at most", f"{imd3:.1f} dBc", imd3_corner,
                 "met" if imd3 <= budgets.IMD3_BUDGET_DBC else "not met"])
    fit_error, fit_corner = worst_of(figures, "fit_error_db", least=False)
    rows.append(["Composite 3:1 fit error", f"{budgets.FIT_BUDGET_DB:g} dB at most", f"{fit_error:.2f} dB", fit_corner,
                 "met" if fit_error <= budgets.FIT_BUDGET_DB else "not met"])
    over = [name for name, row in figures.items() if not row["undercancels"]]
    rows.append(["A2 undercancels", "at every corner", f"not at {len(over)} corners" if over else "at every corner",
                 ", ".join(over) or "", "not met" if over else "met"])
    error = figures["tt"]["prediction_error_db"]
    rows.append(["Prediction error", f"{budgets.PREDICTION_DB:g} dB at most at tt", f"{error:.2f} dB", "tt",
                 "met" if error <= budgets.PREDICTION_DB else "not met"])
    typical = figures["tt"]["improvement_db"]
    stretch = budgets.SPEC["improvement_typical"]["min"]
    rows.append(["Improvement at tt, stretch", f"{stretch:g} dB at least", f"{typical:.1f} dB", "tt",
                 "met" if typical >= stretch else "not met"])
    offset = results["offset"]
    worst = max(abs(offset["low_mv"]), abs(offset["high_mv"]))
    limit = budgets.SPEC["offset_3sigma"]["max"]
    rows.append(["Offset, mean and three sigma, stretch", f"within {limit:g} mV", f"{worst:.1f} mV", "tt",
                 "met" if worst <= limit else "not met"])
    return rows


def depth_summary(rows):
    """What the depth table shows, worked from its rows."""
    read = [row for row in rows if row["error_db"] is not None]
    if len(read) < 2:
        return "Too few of its runs could be read to describe the error against depth."
    predicted = None
    for low, high in zip(read, read[1:]):
        if low["residual_db"] * high["residual_db"] < 0:
            x = low["residual_db"] / (low["residual_db"] - high["residual_db"])
            predicted = low["share"] + x * (high["share"] - low["share"])
    deepest = max(read, key=lambda row: row["improvement_db"])
    chosen = min(read, key=lambda row: abs(row["share"] - 1.0))
    others = [row["error_db"] for row in read if row is not chosen]
    text = (f"The composite is deepest at {deepest['share']:.2f} times the chosen current, with "
            f"{deepest['improvement_db']:.1f} dB of improvement")
    if predicted is not None:
        text += f", while the one-pair runs put the null at {predicted:.2f} times it"
    text += (f". The prediction error is {chosen['error_db']:.2f} dB at the chosen current and from "
             f"{min(others):.2f} to {max(others):.2f} dB at the other currents of the ladder. ")
    if chosen["error_db"] <= budgets.PREDICTION_DB and min(others) > budgets.PREDICTION_DB:
        text += ("The 2 dB budget therefore holds only where the predicted and simulated curves cross, and a shift of "
                 "the composite by a few percent of A2 current, from extraction for example, takes the error past it.")
    return text


def stage_table(search):
    return table(["Stage", "Candidates in", "Candidates out", "Runs"],
                 [[name, str(count_in), str(count_out), str(runs)] for name, count_in, count_out, runs in search])


def method_text():
    return (
        "The search runs in three stages, each bounded by a count of candidates. "
        "First, DC transfers at tt_cold, tt and tt_hot, with A1 alone and with the composite at "
        f"{len(grid.NULL_SHARES)} A2 currents from {grid.NULL_SHARES[0]:g} to {grid.NULL_SHARES[-1]:g} times the A1 "
        "current, give the A2 current of the null at -40, 27 and 125 C. The null is where the composite's third-order "
        "product, read from a memoryless two-tone through the transfer, turns from A2's sign to A1's going up in "
        "current. A candidate whose A2 still overcancels at the top of the ladder at one of the three is dropped, and one "
        "whose A2 undercancels at every current of the ladder at a temperature has no null there and is kept. "
        "Second, each candidate runs DC transfers at the corners and crossings that bound the budgets, at "
        f"{len(grid.ABOVE_NULL)} A2 currents from {grid.ABOVE_NULL[0]:g} to {grid.ABOVE_NULL[-1]:g} times its hottest "
        "null, with A2 alone at tt for the prediction. At each current the memoryless two-tone at the slope bench's "
        "five steps gives the improvement, the composite IMD3, the sign of the residual and the fixed 3:1 fit error, "
        "and the tails' headroom at ss_cold is read from an operating point before each transfer. A candidate "
        "that holds every budget ranks by its least margin over the budgets. One that breaks a budget ranks below, "
        "by its least margin over the specification's rows in their own units, and one that meets every row ranks "
        "above one that misses a row. The current of the highest rank is kept. "
        f"Third, the best {grid.VERIFIED_CANDIDATES} run transient two-tones at every corner and crossing, at the five "
        "steps of the slope bench for A1 and the composite and at the top step for A2 alone, and the sign and fit "
        "error are read from those runs. The finalists rank as in the second stage, with the bandwidth, the supply "
        "current, the A1 margin and the crossings' other rows added, and the highest is chosen. The corner tables "
        "below are those runs.\n")


def grid_section(search):
    text = [method_text()]
    text.append(table(["Variable", "Values"], [
        ["A1 channel length", f"{grid.LENGTH:g} um"],
        ["A2 channel length", ", ".join(f"{v:g}" for v in grid.A2_LENGTHS) + " um"],
        ["A1 and A2 fingers of 2 um", ", ".join(f"{a} and {b}" for a, b in grid.PAIRS)],
        ["A1 tail current", ", ".join(f"{v * 1e3:g}" for v in grid.TAIL_CURRENTS) + " mA"],
        ["Load drop at the expected A2 current", ", ".join(f"{v:g}" for v in grid.LOAD_DROPS)
         + f" V, with A2 at {grid.EXPECTED_A2_SHARE:g} times the A1 current, res_high_po 1.41 um wide"],
        ["Input common mode", ", ".join(f"{v:g}" for v in grid.INPUT_COMMON_MODES) + " V"],
        ["Mirror", f"N = {grid.RATIO}, fingers of {grid.TAIL_FINGER_W:g} by {grid.TAIL_FINGER_L:g} um at "
                   f"{grid.TAIL_FINGER_CURRENT * 1e6:g} uA each"],
    ]))
    text.append("\n" + stage_table(search))
    return text


def _null(value_ua):
    return "undercancels throughout" if value_ua == 0 else f"{value_ua:.1f}"


def candidates_section(results, design):
    """The nulls and ranks of the screened candidates, the finalists, and the budgets the chosen design breaks."""
    text = ["\nThe A2 current of the null at -40, 27 and 125 C (tt), from the first stage, and the rank of each "
            "screened candidate at the A2 current the second stage kept. A candidate with no null at a temperature, "
            "where A2 undercancels at every current of the ladder, shows so. The margin is over the budgets for a "
            "candidate that holds them all, and over the specification's rows otherwise.\n"]
    text.append(table(["Candidate", "Null -40 C (uA)", "Null 27 C (uA)", "Null 125 C (uA)", "A2 kept (uA)", "Rank",
                       "Least margin", "Set by"],
                      [[item["label"]] + [_null(item["nulls_ua"][name]) for name in ("tt_cold", "tt", "tt_hot")]
                       + [_f(item["i2_ua"], 1), item["tier"], _f(item["least"], 2), item["text"]]
                       for item in results["screened"]]))
    text.append("\nThe finalists from the transient runs at every corner and crossing:\n")
    text.append(table(["Candidate", "A2 (uA)", "Rank", "Least margin", "Set by", "Budgets broken"],
                      [[item["label"], _f(item["i2_ua"], 1), item["tier"], _f(item["least"], 2), item["text"],
                        str(len(item["broken"]))] for item in results["verified"]]))
    chosen = [item for item in results["verified"] if item["label"] == runs_label(design)]
    if chosen and chosen[0]["broken"]:
        text.append("\nNo finalist holds every budget. The chosen design breaks these budgets, each with its figure:\n")
        text += [f"- {item}" for item in chosen[0]["broken"]]
        text.append("")
    elif chosen:
        text.append("\nThe chosen design holds every budget at every corner and crossing.\n")
    return text


def resizing_section(resizing, search):
    text = [f"The pairs, the mirror and the load width are those of the recorded design {resizing['base']}. "
            "This bounded re-sizing chooses the A1 tail current, the load and the input common mode again. "
            + method_text()]
    text.append(table(["Variable", "Values"], [
        ["A1 tail current against the recorded", ", ".join(f"{v:g}" for v in grid.RESIZE_TAIL_SHARES)],
        ["Load at 27 C against the recorded", ", ".join(f"{v:g}" for v in grid.RESIZE_LOAD_SHARES)],
        ["Input common mode above the recorded", ", ".join(f"{v:g}" for v in grid.RESIZE_INPUT_STEPS) + " V"],
    ]))
    text.append("\n" + stage_table(search))
    return text


def crossing_section(crossings):
    text = ["\nCrossings\n---------\n",
            "At the crossings the chosen design is held to the specification's rows and to the budgets of the "
            "cancellation.\n"]
    text.append(table(["Crossing", "Gain (dB)", "Bandwidth (MHz)", "Output (V)", "Supply (mA)", "Composite (dBc)",
                       "Improvement (dB)", "Fit error (dB)", "A2 undercancels"],
                      [[c.name] + [_f(crossings[c.name][key], places) for key, places in
                                   (("gain_db", 2), ("bw_mhz", 0), ("out_v", 3), ("idd_ma", 3), ("imd3_dbc", 1),
                                    ("improvement_db", 1), ("fit_error_db", 2))]
                       + ["yes" if crossings[c.name]["undercancels"] else "no"] for c in decks.CROSSINGS]))
    return text


def write(path, design, figures, results, run):
    depth = results["depth"]
    common = results["common_mode"]
    loads = results["load"]
    window_rows = results["input"]
    offset = results["offset"]
    checks = results["hand"]
    search = results["search"]
    worst, worst_corner = worst_of(figures, "improvement_db")
    inside = results["window"]
    text = []

    text.append("Sizing study\n============\n")
    text.append(
        "The transconductor is two nfet_01v8 differential pairs on one pair of res_high_po loads. "
        "A1 runs at the higher overdrive, and A2, with its drains crossed onto the loads, cancels A1's "
        "third-order product. Each tail is a mirror of N times a reference unit fed from ``ibias1`` or ``ibias2``. "
        "The study chooses the sizes of both pairs, the tail currents, the mirror, the load and the input common mode "
        "from schematic-level ngspice runs with the kit models, 1.8 V and 100 fF on each output. "
        f"The worst-case improvement of the chosen design is {worst:.1f} dB, at {worst_corner}.\n")
    text.append(
        f"This page and ``design/sizing.toml`` are written by ``python -m analysis.sizing`` at commit {run['commit']}, "
        f"with ngspice {run['ngspice']} and {run['jobs']} runs in parallel, one thread each. "
        "Every figure on this page comes from that run.\n")

    text.append("Chosen design\n-------------\n")
    text.append(table(["Device", "Role", "W (um)", "L (um)", "Fingers", "Dummies"], [
        ["M1, M2", "A1 pair", _f(design.w1, 2), _f(design.l, 2), f"{design.fingers1} each",
         f"{design.dummies} on each drain net"],
        ["M3, M4", "A2 pair, drains crossed", _f(design.w2, 2), _f(design.l, 2), f"{design.fingers2} each",
         f"{design.dummies} on each drain net"],
        ["M5, M7", "A1 tail and reference", _f(design.tail_w, 2), _f(design.tail_l, 2),
         f"{design.tail_fingers1 * design.ratio} and {design.tail_fingers1}",
         f"{design.tail_dummies1} on ``ibias1``"],
        ["M6, M8", "A2 tail and reference", _f(design.tail_w, 2), _f(design.tail_l, 2),
         f"{design.tail_fingers2 * design.ratio} and {design.tail_fingers2}",
         f"{design.tail_dummies2} on ``ibias2``"],
        ["RP, RN", "loads, res_high_po", _f(design.load_w, 2), _f(design.load_l, 2),
         f"{design.load_segments} in series each", f"{design.load_dummies} on ``vss``"],
    ]))
    text.append("\nEvery finger is one kit device with the diffusion of an unshared finger, as the kit's symbols give it, "
                "and a dummy has its gate and far side on ``vss``. "
                "Each load is a series chain of equal segments, since its array is common-centroid, and the load's "
                "length in the table is that of one segment.\n")
    text.append(table(["Operating condition", "Value"], [
        ["Supply", f"{decks.VDD:g} V"],
        ["Input common mode", f"{design.vcm:.2f} V"],
        ["ibias1, ibias2", f"{design.i1 / design.ratio * 1e6:.2f} and {design.i2 / design.ratio * 1e6:.2f} uA"],
        ["Tail currents at N = 4", f"{design.i1 * 1e6:.1f} and {design.i2 * 1e6:.1f} uA"],
        ["Load at tt", f"{figures['tt']['load_kohm']:.3f} kOhm"],
        ["Tones", "100 and 110 MHz, 50 mV peak each, differential"],
    ]))

    text.append("\nSearch\n------\n")
    if results.get("resizing"):
        text += resizing_section(results["resizing"], search)
    else:
        text += grid_section(search)
    text += candidates_section(results, design)

    text.append("\nCorners\n-------\n")
    text.append("Tail currents are given against N times their reference.\n")
    text.append(table(["Corner", "Gain (dB)", "A1 alone (dB)", "Bandwidth (MHz)", "Output (V)", "Supply (mA)",
                       "Tail 1", "Tail 2", "Load (kOhm)"],
                      corner_rows(figures, [("gain_db", 2), ("a1_gain_db", 2), ("bw_mhz", 0), ("out_v", 3),
                                            ("idd_ma", 3), ("tail1_ratio", 3), ("tail2_ratio", 3),
                                            ("load_kohm", 3)])))
    text.append("\nThe headroom of a tail is its Vds less its Vdsat at the operating point. "
                "The A1 margin is Vds less Vdsat of an A1 device at the peak of the two-tone swing.\n")
    text.append(table(["Corner", "Tail 1 (V)", "Tail 1 Vdsat (V)", "Tail 1 headroom (mV)", "Tail 2 (V)",
                       "Tail 2 headroom (mV)", "A1 margin (mV)"],
                      [[c.name, _f(figures[c.name]["tail1_v"], 3), _f(figures[c.name]["tail1_vdsat_v"], 3),
                        _f(1e3 * figures[c.name]["headroom1_v"], 0), _f(figures[c.name]["tail2_v"], 3),
                        _f(1e3 * figures[c.name]["headroom2_v"], 0), _f(1e3 * figures[c.name]["a1_margin_v"], 0)]
                       for c in CORNERS]))
    text.append("\nIMD3 is the worse of the 90 and 120 MHz products against the mean of the two tones. "
                "The improvement is A1-only IMD3 less composite IMD3, the smaller over the two products. "
                "The residual is A1's third-order level less A2's from the one-pair runs, so a positive residual "
                "leaves A2 short of A1.\n")
    text.append(table(["Corner", "A1 alone (dBc)", "A2 alone (dBc)", "Composite (dBc)", "Improvement (dB)",
                       "Residual (dB)", "A1-only output (V)"],
                      corner_rows(figures, [("imd3_a1_dbc", 1), ("imd3_a2_dbc", 1), ("imd3_dbc", 1),
                                            ("improvement_db", 1), ("residual_db", 2), ("a1_out_v", 3)])))

    text.append("\nThe fit error is the composite's fixed 3:1 fit at the top step against its reading there, over the "
                "slope bench's five steps. The residual keeps A1's sign where A2 undercancels at every step.\n")
    text.append(table(["Corner", "Fit error (dB)", "A2 undercancels"],
                      [[c.name, _f(figures[c.name]["fit_error_db"], 2),
                        "yes" if figures[c.name]["undercancels"] else "no"] for c in CORNERS]))
    text += crossing_section(results["crossings"])

    text.append("\nBudgets\n-------\n")
    text.append(table(["Budget", "Value", "Worst figure", "Corner", "Status"], budget_rows(design, figures, results)))

    text.append("\nPrediction against depth\n------------------------\n")
    text.append(
        "At tt the A2 current is stepped across the null with the rest of the design fixed. "
        "The prediction applies the two-tone relation and the cancellation condition to the A1-only and A2-only "
        "runs at each current, subtracts the two products as amplitudes, and is compared with the composite. "
        + depth_summary(depth) + "\n")
    text.append(table(["A2 current (uA)", "Share of chosen", "Residual (dB)", "Improvement (dB)", "Composite (dBc)",
                       "Predicted (dBc)", "Error (dB)"],
                      [[_f(r["i2_ua"], 1), _f(r["share"], 2), _f(r["residual_db"], 2), _f(r["improvement_db"], 1),
                        _f(r["imd3_dbc"], 1), _f(r["predicted_dbc"], 1), _f(r["error_db"], 2)] for r in depth]))

    text.append("\nOutput common mode at the hot corners\n-------------------------------------\n")
    text.append(
        "The loads are returned to a source of their own, moved from 1.8 V, so that the output common mode "
        "changes with the currents and the load value fixed. A1 alone is run at the same load voltage.\n")
    text.append(table(["Corner", "Load voltage (V)", "Output (V)", "A1 margin (mV)", "Gain (dB)", "Composite (dBc)",
                       "Improvement (dB)"],
                      [[r["corner"], _f(decks.VDD + r["shift_v"], 2), _f(r["out_v"], 3), _f(None if r["a1_margin_v"] is None else 1e3 * r["a1_margin_v"], 0),
                        _f(r["gain_db"], 2), _f(r["imd3_dbc"], 1), _f(r["improvement_db"], 1)] for r in common]))

    text.append("\nLoad at the hot corners\n-----------------------\n")
    text.append(table(["Load share", "Corner", "Load (kOhm)", "Gain (dB)", "Bandwidth (MHz)", "Output (V)",
                       "Improvement (dB)"],
                      [[_f(r["share"], 3), r["corner"], _f(r["load_kohm"], 3), _f(r["gain_db"], 2), _f(r["bw_mhz"], 0),
                        _f(r["out_v"], 3), _f(r["improvement_db"], 1)] for r in loads]))

    text.append("\nInput common-mode window\n------------------------\n")
    if inside:
        low = f"{min(inside):.2f} V" + (", the lowest value swept," if min(inside) == study.INPUT_COMMON_MODES[0] else "")
        high = f"{max(inside):.2f} V" + (", the highest value swept" if max(inside) == study.INPUT_COMMON_MODES[-1] else "")
        text.append(f"Every corner meets the gain, bandwidth, IMD3 and improvement rows of the specification "
                    f"from {low} to {high} of input common mode. "
                    "The table gives the worst corner's figure at each value, and the tail 1 headroom at ss_cold.\n")
    else:
        text.append("No input common mode of the grid meets the gain, bandwidth, IMD3 and improvement rows at "
                    "every corner. The table gives the worst corner's figure at each value.\n")
    text.append(table(["Input (V)", "Gain (dB)", "Bandwidth (MHz)", "Composite (dBc)", "Improvement (dB)",
                       "Tail 1 headroom (mV)", "A1 margin (mV)"], window_rows))

    text.append("\nOffset\n------\n")
    text.append(
        f"The mismatch samples at tt with seeds 1 to {offset['samples'] + offset['unread']}"
        + (f", of which {offset['unread']} could not be read," if offset["unread"] else "")
        + " give an input-referred offset of "
        f"{offset['mean_mv']:.2f} mV mean and {offset['sigma_mv']:.2f} mV sigma, so mean less and plus three sigma is "
        f"{offset['low_mv']:.1f} to {offset['high_mv']:.1f} mV against the stretch row's {budgets.SPEC['offset_3sigma']['max']:g} mV. "
        f"The kit's threshold and sheet-resistance mismatch, referred through gm1 - gm2, give {offset['hand_mv']:.2f} mV "
        "sigma by hand. "
        + ("The stretch row is met at these areas." if offset["area_factor"] <= 1 else
           f"Since sigma falls as the square root of the area, the pairs and loads would need {offset['area_factor']:.1f} "
           "times their area to meet it, and the stretch row stays unmet.") + "\n")

    text.append("\nHand calculations\n-----------------\n")
    text.append("Each kind of figure above is compared once, at tt, with a hand calculation from the operating point "
                "or with a second simulation.\n")
    text.append(table(["Figure", "Hand", "Simulated", "Difference", "Method"],
                      [[name, f"{hand:.4g} {unit}", f"{simulated:.4g} {unit}", f"{difference}", method]
                       for name, unit, hand, simulated, difference, method in checks]))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(text))


def _number(value):
    # numpy scalars of the readings and fits are saved as the Python numbers they equal
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"a {type(value).__name__} cannot be saved as a study input")


def save_inputs(path, design, figures, results, run):
    """The arguments of write, as JSON, so that the page can be written again without the runs."""
    inputs = {"generator": GENERATOR, "design": design.record(), "figures": figures, "results": results, "run": run}
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(inputs, indent=1, default=_number) + "\n")


def read_inputs(path):
    try:
        inputs = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ReportError(f"{path}: {error}") from None
    if not isinstance(inputs, dict) or any(key not in inputs for key in INPUTS):
        raise ReportError(f"{path}: the study inputs need the keys {', '.join(INPUTS)}")
    try:
        design = Design(**inputs["design"])
    except TypeError as error:
        raise ReportError(f"{path}: design: {error}") from None
    return design, inputs["figures"], inputs["results"], inputs["run"]


def write_saved(inputs, path):
    """The study page written from study inputs saved by save_inputs."""
    write(path, *read_inputs(inputs))
