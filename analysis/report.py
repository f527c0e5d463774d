import json
import math
from pathlib import Path

import numpy as np

from analysis import budgets, decks, grid, study
from analysis.decks import CORNERS, Design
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
    rows.append(["Improvement", f"{budgets.IMPROVEMENT_DB:g} dB at least", f"{improvement:.1f} dB", improvement_corner,
                 "met" if improvement >= budgets.IMPROVEMENT_DB else "not met"])
    imd3, imd3_corner = worst_of(figures, "imd3_dbc", least=False)
    rows.append(["Composite IMD3", f"{budgets.IMD3_DBC:g} dBc at most", f"{imd3:.1f} dBc", imd3_corner,
                 "met" if imd3 <= budgets.IMD3_DBC else "not met"])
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


def grid_section(search):
    text = []
    text.append(
        "The search runs in four steps, each bounded by a count of candidates. "
        "First, every candidate of the grid below runs at tt with A1 alone and with A2 alone, the latter at "
        f"{len(grid.LADDER)} A2 currents from {grid.LADDER[0]:g} to {grid.LADDER[-1]:g} times the A1 current. "
        "Gain and OIP3 of each run give the residual of the cancellation condition 3(G1 - G2) = 2(OIP3_1 - OIP3_2), "
        "and the A2 current where it crosses zero is interpolated. "
        "A candidate whose residual does not cross zero on the ladder is dropped. "
        "The operating point and gain of each composite are then screened at ss_cold, ss_hot and fs_hot for gain, "
        "tail headroom and A1 margin. "
        f"Up to {grid.CORNER_CANDIDATES} survivors, those of greatest screened gain first, run the composite at every corner "
        f"at {len(grid.SPREAD)} A2 currents from {grid.SPREAD[0]:g} to {grid.SPREAD[-1]:g} times the cancelling one, "
        "with A1 alone at each corner. "
        "Tone and product phasors are fitted as quadratics in the A2 current, and the current with the greatest "
        "worst-case improvement that meets every budget is taken. "
        f"The best {grid.VERIFIED_CANDIDATES} are run again at that current, and the corner tables below are those runs.\n")
    text.append(table(["Variable", "Values"], [
        ["Channel length of both pairs", ", ".join(f"{v:g}" for v in grid.LENGTHS) + " um"],
        ["A1 fingers of 2 um", ", ".join(str(v) for v in grid.FINGERS1)],
        ["A2 fingers against A1", ", ".join(f"{v:g}" for v in grid.A2_SHARE)],
        ["A1 tail current", ", ".join(f"{v * 1e3:g}" for v in grid.TAIL_CURRENTS) + " mA"],
        ["Load at 27 C", ", ".join(f"{v:g}" for v in grid.LOADS_KOHM) + " kOhm, res_high_po 1.41 um wide"],
        ["Input common mode", ", ".join(f"{v:g}" for v in grid.INPUT_COMMON_MODES) + " V"],
        ["Mirror", f"N = {grid.RATIO}, fingers of {grid.TAIL_FINGER_W:g} by {grid.TAIL_FINGER_L:g} um at "
                   f"{grid.TAIL_FINGER_CURRENT * 1e6:g} uA each"],
    ]))
    text.append("\n" + stage_table(search))
    return text


def resizing_section(resizing, search):
    text = [
        f"The pairs, the mirror and the load width are those of the recorded design {resizing['base']}, which the grid "
        "search chose over the 11 corners. This bounded re-sizing chooses the A1 tail current, the load and the input "
        "common mode again, so that the output common mode and the load are chosen together, over the 11 corners and "
        f"over the {len(decks.CROSSINGS)} crossings where the resistors and capacitors sit at the kit's high or low set. "
        "Each candidate first runs at tt with A1 alone and with A2 alone, and the A2 current where the cancellation "
        "condition 3(G1 - G2) = 2(OIP3_1 - OIP3_2) holds is interpolated, as in the grid search. "
        f"The composite's operating point and gain are then screened at {', '.join(resizing['screen'])}, for the gain "
        "budget at the corners and the specification's gain row at the crossings, the tail headroom at ss_cold and the "
        f"A1 margin at the corners. Up to {grid.RESIZE_CANDIDATES} survivors, those with the greatest A1 margin at "
        f"{' and '.join(resizing['ranked'])} first, run the composite at every corner and crossing at {len(grid.SPREAD)} A2 "
        f"currents from {grid.SPREAD[0]:g} to {grid.SPREAD[-1]:g} times the cancelling one. "
        "The A2 current with the greatest worst-case improvement over corners and crossings that meets every budget at "
        "the corners and every binding row of the specification at the crossings is taken, and the best "
        f"{grid.VERIFIED_CANDIDATES} are run again at that current. The corner tables below are those runs, and so "
        "are the crossings' figures that follow them.\n"]
    text.append(table(["Variable", "Values"], [
        ["A1 tail current", ", ".join(f"{v * 1e3:g}" for v in grid.RESIZE_TAIL_CURRENTS) + " mA"],
        ["Load at 27 C", ", ".join(f"{v:g}" for v in grid.RESIZE_LOADS_KOHM) + " kOhm"],
        ["Input common mode", ", ".join(f"{v:g}" for v in grid.RESIZE_INPUT_COMMON_MODES) + " V"],
    ]))
    text.append("\n" + stage_table(search))
    return text


def crossing_section(crossings):
    text = ["\nCrossings\n---------\n",
            "At the crossings the chosen design is held to the specification's rows, not to the sizing budgets.\n"]
    text.append(table(["Crossing", "Gain (dB)", "Bandwidth (MHz)", "Output (V)", "Supply (mA)", "Composite (dBc)",
                       "Improvement (dB)"],
                      [[c.name] + [_f(crossings[c.name][key], places) for key, places in
                                   (("gain_db", 2), ("bw_mhz", 0), ("out_v", 3), ("idd_ma", 3), ("imd3_dbc", 1),
                                    ("improvement_db", 1))] for c in decks.CROSSINGS]))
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

    if results.get("resizing"):
        text += crossing_section(results["resizing"]["crossings"])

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
