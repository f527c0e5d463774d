import shutil

import numpy as np

F1 = 100e6
F2 = 110e6
PERIOD = 100e-9
POINTS = 2048


def two_tone_record(lower_dbc=-60.0, upper_dbc=None, floor_dbc=-120.0, f1=F1, f2=F2,
                    period=PERIOD, points=POINTS, endpoint=True, lines=None, periods=2, phases=None):
    """Unit cosines at f1 and f2, products at 2 f1 - f2 and 2 f2 - f1, and every other bin at floor_dbc.

    lines maps a bin to an amplitude that replaces the one above, and phases maps a bin to a
    phase in radians that replaces the drawn one. The record spans `periods` periods, and with
    endpoint it also holds the sample at its end, as a transient written from 0 to the stop
    time does.
    """
    upper_dbc = lower_dbc if upper_dbc is None else upper_dbc
    k1, k2 = round(f1 * period), round(f2 * period)
    amplitudes = {k1: 1.0, k2: 1.0, 2 * k1 - k2: 10 ** (lower_dbc / 20), 2 * k2 - k1: 10 ** (upper_dbc / 20)}
    amplitudes.update(lines or {})
    floor = 10 ** (floor_dbc / 20)

    t = np.arange(periods * points + (1 if endpoint else 0)) * (period / points)
    drawn = np.random.default_rng(7).uniform(0.0, 2 * np.pi, points // 2)
    for k, phase in (phases or {}).items():
        drawn[k] = phase
    v = np.zeros_like(t)
    for k in range(1, points // 2):
        v += amplitudes.get(k, floor) * np.cos(2 * np.pi * k * t / period + drawn[k])
    return t, v


def write_record(path, t, v):
    np.savetxt(path, np.column_stack([t, v]), fmt="% .15e")
    return path


def damaged(clean_folder, tmp_path):
    """A copy of a clean run folder, for a test to damage."""
    folder = tmp_path / "run"
    shutil.copytree(clean_folder, folder)
    return folder
