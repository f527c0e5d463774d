import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from analysis import cancellation, decks, intercept, spectrum
from analysis.decks import CORNER, Design

PIN_DB = 20 * math.log10(decks.TONE_PEAK)
PRODUCTS = (90e6, 120e6)


def label(design):
    return (f"l{design.l:g}_m{design.l2:g}_a{design.fingers1}_b{design.fingers2}_i{design.i1 * 1e6:.0f}"
            f"_r{design.load_l:g}_v{design.vcm:g}_t{design.tail_w:g}").replace(".", "p")


# one run of the pool

@dataclass
class Job:
    folder: str
    design: Design
    corner: str
    cases: tuple = ()
    load_top: bool = False
    seed: int = None
    transfer: tuple = None
    transfers: tuple = None


def reading(folder, case, figures):
    """The figures of one case; a record that cannot be read leaves its reason under "refused"."""
    entry = {"op": figures.get(case.name, {})}
    try:
        if case.op and not entry["op"]:
            raise decks.RunError(f"{folder}: no operating point of case {case.name}")
        if case.ac:
            entry["gain_db"], entry["bw_mhz"] = decks.ac_figures(Path(folder, f"ac_{case.name}.txt"))
        if case.tran:
            tone = spectrum.measure(Path(folder, f"tran_{case.name}.txt"), *decks.TONES, decks.PERIOD, decks.POINTS,
                                    start=decks.SETTLE)
            entry.update(pout_db=tone.fundamental_db, p3_db=tone.mean_product_db, imd3=dict(tone.imd3_dbc),
                         imd3_dbc=tone.worst_imd3_dbc, floor_dbc=tone.floor_dbc, phasors=dict(tone.phasors),
                         products_db=dict(tone.products_db))
    except (decks.RunError, spectrum.SpectrumError, spectrum.RecordError) as error:
        entry["refused"] = f"case {case.name}: {error}"
    return entry


def execute(job):
    corner = CORNER[job.corner]
    try:
        if job.transfer is not None:
            decks.run(decks.transfer_bench(job.design, corner, *job.transfer), job.folder)
            return np.loadtxt(Path(job.folder, "transfer.txt"))
        if job.transfers is not None:
            figures = decks.run(decks.transfers_bench(job.design, corner, job.transfers), job.folder)
            return {"tables": [np.loadtxt(Path(job.folder, f"transfer_{k}.txt")) for k in range(len(job.transfers))],
                    "headroom": [transfer_headroom(figures, k) for k in range(len(job.transfers))]}
        deck = decks.bench(job.design, corner, job.cases, load_top=job.load_top, seed=job.seed)
        figures = decks.run(deck, job.folder)
    except decks.RunError as error:
        return {"refused": str(error)}
    return {case.name: reading(job.folder, case, figures) for case in job.cases}


def problems(readings):
    """Reasons why a job's readings, or any of its cases, cannot be used."""
    if "refused" in readings:
        return [readings["refused"]]
    return [entry["refused"] for entry in readings.values() if "refused" in entry]


class Pool:
    def __init__(self, jobs):
        self.jobs = jobs

    def map(self, work):
        work = list(work)
        if self.jobs == 1:
            return [execute(job) for job in work]
        with ProcessPoolExecutor(max_workers=self.jobs) as pool:
            return list(pool.map(execute, work))


def by_design(designs, names, readings):
    """Each design's runs, keyed by corner, from a pool's readings in job order, with any reasons they cannot be used."""
    for index, design in enumerate(designs):
        block = readings[index * len(names):(index + 1) * len(names)]
        yield design, dict(zip(names, block)), [text for entry in block for text in problems(entry)]


# figures of one composite reading

def improvement(a1, composite):
    return min(a1["imd3"][f] - composite["imd3"][f] for f in PRODUCTS)


def tail_ratio(entry, design, which):
    fingers = design.tail_fingers1 if which == 1 else design.tail_fingers2
    reference = (design.i1 if which == 1 else design.i2) / design.ratio
    current = entry["op"][f"tail{which}.id"] * fingers * design.ratio
    return current / (design.ratio * reference)


def a1_margin(entry):
    """Vds less Vdsat of an A1 device at the peak of the two-tone swing.

    At the peak its gate is up by half the differential input and its drain down by half the
    differential output, and Vdsat follows the gate.
    """
    op = entry["op"]
    gain = 10 ** (entry["gain_db"] / 20)
    gate = decks.TONE_PEAK
    return op["a1.vds"] - op["a1.vdsat"] - gain * gate - gate


def headroom(entry, which):
    op = entry["op"]
    return op[f"tail{which}.vds"] - op[f"tail{which}.vdsat"]


def transfer_headroom(figures, k):
    """Vds less Vdsat of tail 1 and tail 2 at the operating point before transfer k."""
    try:
        return tuple(headroom({"op": figures.get(f"op_{k}", {})}, which) for which in (1, 2))
    except KeyError:
        raise decks.RunError(f"no operating point of the tails before transfer {k}") from None


def prediction(a1, a2, composite):
    """Prediction error of the one-pair figures against the composite, the larger over both products."""
    g1 = a1["pout_db"] - PIN_DB
    g2 = a2["pout_db"] - PIN_DB
    errors = []
    predicted = {}
    for f in PRODUCTS:
        oip3_1 = intercept.oip3_from_tones(a1["pout_db"], a1["products_db"][f])
        oip3_2 = intercept.oip3_from_tones(a2["pout_db"], a2["products_db"][f])
        result = cancellation.predict(g1, oip3_1, g2, oip3_2, PIN_DB)
        predicted[f] = result["imd3_dbc"]
        errors.append(abs(result["imd3_dbc"] - composite["imd3"][f]))
    return max(errors), predicted


def residual(a1, a2):
    g1 = a1["pout_db"] - PIN_DB
    g2 = a2["pout_db"] - PIN_DB
    return cancellation.residual(g1, intercept.oip3_from_tones(a1["pout_db"], a1["p3_db"]),
                                 g2, intercept.oip3_from_tones(a2["pout_db"], a2["p3_db"]))


def worst_of(figures, key, least=True):
    pick = min if least else max
    corner = pick(figures, key=lambda name: figures[name][key])
    return figures[corner][key], corner
