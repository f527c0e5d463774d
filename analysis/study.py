import math

import numpy as np

from analysis import decks, fit, intercept
from analysis.budgets import HOT, SPEC
from analysis.decks import CORNERS, Case
from analysis.runs import Job, a1_margin, improvement, label, prediction, residual

DEPTH_SHARES = (0.80, 0.85, 0.90, 0.95, 1.00, 1.05, 1.10, 1.15, 1.20, 1.25, 1.30)
COMMON_MODE_SHIFTS = (-0.15, -0.10, -0.05, 0.0, 0.05, 0.10)
COMMON_MODE_CORNERS = ("ff_hot", "sf_hot")
LOAD_SHARES = (0.85, 0.925, 1.0, 1.075, 1.15)
INPUT_COMMON_MODES = (1.00, 1.05, 1.10, 1.15, 1.20, 1.25, 1.30, 1.35, 1.40)
OFFSET_SAMPLES = 40
OFFSET_LIMIT_MV = float(SPEC["offset_3sigma"]["max"])


def _read(readings, *names):
    """The entries named, or None where the run or any of them could not be read."""
    if "refused" in readings or any("refused" in readings[name] for name in names):
        return None
    return [readings[name] for name in names]


def depth(design, pool, work):
    """Prediction error against the depth of cancellation at tt, over a ladder of A2 currents."""
    currents = [design.i2 * share for share in DEPTH_SHARES]
    cases = [Case("a1", design.i1, 0.0, op=False, ac=False)]
    cases += [Case(f"c{k}", design.i1, current, op=False, ac=False) for k, current in enumerate(currents)]
    cases += [Case(f"a2_{k}", 0.0, current, op=False, ac=False) for k, current in enumerate(currents)]
    readings = pool.map([Job(str(work / "depth"), design, "tt", tuple(cases))])[0]
    rows = []
    for k, (share, current) in enumerate(zip(DEPTH_SHARES, currents)):
        entries = _read(readings, "a1", f"a2_{k}", f"c{k}")
        if entries is None:
            rows.append({"share": share, "i2_ua": current * 1e6, "residual_db": None, "improvement_db": None,
                         "imd3_dbc": None, "predicted_dbc": None, "error_db": None})
            continue
        a1, a2, composite = entries
        error, predicted = prediction(a1, a2, composite)
        rows.append({"share": share, "i2_ua": current * 1e6, "residual_db": residual(a1, a2),
                     "improvement_db": improvement(a1, composite), "imd3_dbc": composite["imd3_dbc"],
                     "predicted_dbc": max(predicted.values()), "error_db": error})
    return rows


def common_mode(design, pool, work):
    """Improvement against the output common mode at the hot corners, moved by the voltage on the loads."""
    jobs = []
    for name in COMMON_MODE_CORNERS:
        cases = []
        for k, shift in enumerate(COMMON_MODE_SHIFTS):
            top = decks.VDD + shift
            cases.append(Case(f"c{k}", design.i1, design.i2, ac=True, load_top=top))
            cases.append(Case(f"a{k}", design.i1, 0.0, ac=False, load_top=top))
        jobs.append(Job(str(work / "common_mode" / name), design, name, tuple(cases), load_top=True))
    rows = []
    for name, readings in zip(COMMON_MODE_CORNERS, pool.map(jobs)):
        for k, shift in enumerate(COMMON_MODE_SHIFTS):
            entries = _read(readings, f"c{k}", f"a{k}")
            if entries is None:
                rows.append({"corner": name, "shift_v": shift, "out_v": None, "a1_margin_v": None, "gain_db": None,
                             "imd3_dbc": None, "improvement_db": None})
                continue
            composite, a1 = entries
            rows.append({"corner": name, "shift_v": shift, "out_v": composite["op"]["outp"],
                         "a1_margin_v": a1_margin(composite), "gain_db": composite["gain_db"],
                         "imd3_dbc": composite["imd3_dbc"], "improvement_db": improvement(a1, composite)})
    return rows


def load(design, pool, work):
    """Gain, bandwidth, common mode and improvement at the hot corners against the load resistance."""
    jobs = []
    for share in LOAD_SHARES:
        variant = design.with_(load_l=round(design.load_l * share, 2))
        for name in HOT:
            cases = (Case("c", design.i1, design.i2), Case("a", design.i1, 0.0, ac=False))
            jobs.append(Job(str(work / "load" / f"{label(variant)}_{name}"), variant, name, cases))
    readings = pool.map(jobs)
    rows = []
    index = 0
    for share in LOAD_SHARES:
        for name in HOT:
            entries = _read(readings[index], "c", "a")
            index += 1
            if entries is None:
                rows.append({"share": share, "corner": name, "load_kohm": None, "gain_db": None, "bw_mhz": None,
                             "out_v": None, "improvement_db": None, "imd3_dbc": None})
                continue
            composite, a1 = entries
            rows.append({"share": share, "corner": name, "load_kohm": composite["op"]["load_r"] / 1e3,
                         "gain_db": composite["gain_db"], "bw_mhz": composite["bw_mhz"],
                         "out_v": composite["op"]["outp"], "improvement_db": improvement(a1, composite),
                         "imd3_dbc": composite["imd3_dbc"]})
    return rows


def input_window(design, pool, work):
    """The binding figures at every corner over a sweep of the input common mode."""
    jobs = []
    for corner in CORNERS:
        cases = []
        for k, vcm in enumerate(INPUT_COMMON_MODES):
            cases.append(Case(f"c{k}", design.i1, design.i2, vcm=vcm))
            cases.append(Case(f"a{k}", design.i1, 0.0, ac=False, vcm=vcm))
        jobs.append(Job(str(work / "input" / corner.name), design, corner.name, tuple(cases)))
    rows = []
    for corner, readings in zip(CORNERS, pool.map(jobs)):
        for k, vcm in enumerate(INPUT_COMMON_MODES):
            entries = _read(readings, f"c{k}", f"a{k}")
            if entries is None:
                rows.append({"corner": corner.name, "vcm_v": vcm, "gain_db": None, "bw_mhz": None, "imd3_dbc": None,
                             "improvement_db": None, "headroom1_v": None, "headroom2_v": None, "a1_margin_v": None})
                continue
            composite, a1 = entries
            op = composite["op"]
            rows.append({"corner": corner.name, "vcm_v": vcm, "gain_db": composite["gain_db"],
                         "bw_mhz": composite["bw_mhz"], "imd3_dbc": composite["imd3_dbc"],
                         "improvement_db": improvement(a1, composite),
                         "headroom1_v": op["tail1.vds"] - op["tail1.vdsat"],
                         "headroom2_v": op["tail2.vds"] - op["tail2.vdsat"], "a1_margin_v": a1_margin(composite)})
    return rows


def window(rows, gain_db, bw_mhz, imd3_dbc, improvement_db):
    """The input common modes at which every corner meets the four binding limits given."""
    corners = sorted(corner.name for corner in CORNERS)
    passing = []
    for vcm in INPUT_COMMON_MODES:
        at = [row for row in rows if row["vcm_v"] == vcm]
        if sorted(row["corner"] for row in at) != corners:
            continue
        if all(None not in (row["gain_db"], row["bw_mhz"], row["imd3_dbc"], row["improvement_db"])
               and row["gain_db"] >= gain_db and row["bw_mhz"] >= bw_mhz and row["imd3_dbc"] <= imd3_dbc
               and row["improvement_db"] >= improvement_db for row in at):
            passing.append(vcm)
    return passing


def window_table(rows):
    """For each input common mode, the worst corner's figure of each kind, formatted for the study."""
    table = []
    for vcm in INPUT_COMMON_MODES:
        at = [row for row in rows if row["vcm_v"] == vcm]
        cold = [row for row in at if row["corner"] == "ss_cold"]
        if not at or len(cold) != 1:
            raise ValueError(f"the input sweep has no single ss_cold row at {vcm} V")
        def worst(key, pick, scale=1.0, places=1):
            values = [r[key] for r in at]
            return "not read" if None in values else f"{scale * pick(values):.{places}f}"

        headroom = cold[0]["headroom1_v"]
        table.append([f"{vcm:.2f}", worst("gain_db", min, places=2), worst("bw_mhz", min, places=0),
                      worst("imd3_dbc", max), worst("improvement_db", min),
                      "not read" if headroom is None else f"{1e3 * headroom:.0f}",
                      worst("a1_margin_v", min, 1e3, 0)])
    return table


def offset(design, pool, work, gain_db):
    """Input-referred offset of mismatch samples at tt, each an operating point of its own seed."""
    jobs = [Job(str(work / "offset" / f"seed{seed}"), design, "tt",
                (Case("c", design.i1, design.i2, ac=False, tran=False),), seed=seed)
            for seed in range(1, OFFSET_SAMPLES + 1)]
    gain = 10 ** (gain_db / 20)
    values = []
    unread = 0
    for readings in pool.map(jobs):
        if _read(readings, "c") is None:
            unread += 1
            continue
        op = readings["c"]["op"]
        values.append(1e3 * (op["outp"] - op["outn"]) / gain)
    if len(values) < 2:
        raise ValueError(f"{len(values)} of {OFFSET_SAMPLES} offset samples could be read")
    values = np.array(values)
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    worst = max(abs(mean - 3 * sigma), abs(mean + 3 * sigma))
    return {"samples": len(values), "unread": unread, "mean_mv": mean, "sigma_mv": sigma, "low_mv": mean - 3 * sigma,
            "high_mv": mean + 3 * sigma, "area_factor": (worst / OFFSET_LIMIT_MV) ** 2}


def transfer(design, pool, work):
    """A1-only DC transfer at tt and its odd polynomial fit over the two-tone peak."""
    table = pool.map([Job(str(work / "transfer"), design, "tt", transfer=(design.i1, 0.0))])[0]
    if isinstance(table, dict):
        raise ValueError(f"the DC transfer run failed: {table['refused']}")
    peak = 2 * decks.TONE_PEAK
    inside = np.abs(table[:, 0]) <= peak + 1e-9
    coefficients = fit.odd_fit(table[inside, 0], table[inside, 1], order=5)
    return coefficients


def pelgrom(design):
    """Input-referred offset sigma in mV from the kit's threshold and load mismatch coefficients.

    Each finger draws its own threshold, with the kit's size terms, and the loads draw their
    sheet resistance; the pair errors are referred through gm1 - gm2.
    """
    vth = 3.356e-3
    resistor = 2.060e-2

    def finger_sigma(w, l):
        return vth / math.sqrt(w * l) * (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)

    return {"finger_a1": finger_sigma(design.w1, design.l), "finger_a2": finger_sigma(design.w2, design.l),
            "resistor": resistor / math.sqrt(design.load_w * design.load_l * design.load_segments)}


def offset_by_hand(design, tt):
    """Pelgrom estimate of the offset sigma in mV at the tt operating point."""
    op = tt["op"]
    sigma = pelgrom(design)
    gm1 = op["a1.gm"] * design.fingers1
    gm2 = op["a2.gm"] * design.fingers2
    pair1 = math.sqrt(2) * sigma["finger_a1"] / math.sqrt(design.fingers1)
    pair2 = math.sqrt(2) * sigma["finger_a2"] / math.sqrt(design.fingers2)
    side_current = op["a1.id"] * design.fingers1 + op["a2.id"] * design.fingers2
    load = math.sqrt(2) * sigma["resistor"] * side_current / (gm1 - gm2)
    total = math.sqrt((gm1 * pair1) ** 2 + (gm2 * pair2) ** 2) / (gm1 - gm2)
    return 1e3 * math.sqrt(total ** 2 + load ** 2)


def hand_checks(design, tt, coefficients, a1_reading):
    """One hand calculation for each kind of figure, at tt, against the simulated figure."""
    op = tt["op"]
    r = op["load_r"]
    gm1, gm2 = op["a1.gm"] * design.fingers1, op["a2.gm"] * design.fingers2
    gds = (op["a1.gds"] * design.fingers1 + op["a2.gds"] * design.fingers2 + 2 * op["dummy.gds"] * design.dummies)
    conductance = 1 / r + gds
    gain = (gm1 - gm2) / conductance

    def drain_capacitance(device, count):
        return count * (op[f"{device}.cdd"] + op[f"{device}.capbd"])

    load_cap = 0.5 * (design.load_l + 2.08) * (design.load_w - 0.001) * 1.06e-16
    capacitance = (decks.LOAD_FF * 1e-15 + drain_capacitance("a1", design.fingers1)
                   + drain_capacitance("a2", design.fingers2) + drain_capacitance("dummy", 2 * design.dummies)
                   + load_cap)
    bandwidth = conductance / (2 * math.pi * capacitance) / 1e6
    side = op["a1.id"] * design.fingers1 + op["a2.id"] * design.fingers2
    c1, c3 = coefficients[1], coefficients[3]
    _, a_oip3 = intercept.intercept_amplitudes(c1, c3)
    imd3_hand = 20 * math.log10(0.75 * abs(c3 / c1) * decks.TONE_PEAK ** 2)
    oip3_tones = intercept.oip3_from_tones(a1_reading["pout_db"], a1_reading["p3_db"])
    tail_hand = 1 + (op["tail1.vds"] - op["bias1"]) * op["tail1.gds"] / op["tail1.id"]
    checks = [
        ("gain", "dB", 20 * math.log10(gain), tt["gain_db"], "(gm1 - gm2) over 1/R plus the drain conductances"),
        ("bandwidth", "MHz", bandwidth, tt["bw_mhz"], "1/(2 pi R C) with the drain capacitances and 100 fF"),
        ("output common mode", "V", decks.VDD - r * side, op["outp"], "vdd less R times the drain currents of one side"),
        ("A1-only OIP3", "dBV", intercept.level_db(a_oip3), oip3_tones,
         "DC transfer fit, thesis equation 3.25, against the two-tone relation on the tones"),
        ("A1-only IMD3", "dBc", imd3_hand, a1_reading["imd3_dbc"], "3/4 c3/c1 A^2 from the DC transfer fit"),
        ("tail1 against N times its reference", "", tail_hand, tt["tail1_ratio"],
         "1 + (Vds5 - Vds7) gds/Id of the output device"),
        ("supply current", "mA", 1e3 * (design.i1 + design.i2) * (1 + 1 / design.ratio), 1e3 * op["vdd_current"],
         "tails at N times the references, plus the references"),
    ]
    return [(name, unit, hand, simulated, difference(unit, hand, simulated), method)
            for name, unit, hand, simulated, method in checks]


def difference(unit, hand, simulated):
    if unit in ("dB", "dBV", "dBc"):
        return f"{hand - simulated:+.2f} dB"
    if simulated == 0:
        raise ValueError("a simulated figure of zero has no relative difference")
    return f"{100 * (hand - simulated) / abs(simulated):+.1f}%"
