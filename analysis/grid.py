import itertools
import math

from analysis.decks import Design

LENGTH = 1.0
FINGER_WIDTH = 2.0
# A1 and A2 fingers, each pair of the A2 length
PAIRS = ((20, 9), (22, 10), (24, 11))
A2_LENGTHS = (1.0,)
TAIL_CURRENTS = (0.60e-3, 0.65e-3, 0.70e-3, 0.75e-3)
# the drop of each load at the expected A2 current, which sets the load
LOAD_DROPS = (0.9,)
EXPECTED_A2_SHARE = 0.35
INPUT_COMMON_MODES = (0.95, 0.97)

TAIL_FINGER_W = 4.0
TAIL_FINGER_L = 1.0
TAIL_FINGER_CURRENT = 12.5e-6
RATIO = 4
LOAD_W = 1.41
# a common-centroid load array needs at least two segments a load
LOAD_SEGMENTS = 2

# the re-sizing over the crossings, around the recorded design: shares of its A1 tail current and of its
# load, and steps of its input common mode
RESIZE_TAIL_SHARES = (0.9, 1.0, 1.1)
RESIZE_LOAD_SHARES = (0.94, 1.0, 1.06)
RESIZE_INPUT_STEPS = (0.0, 0.03)

# steps of the search
NULL_SHARES = (0.10, 0.125, 0.16, 0.2, 0.25, 0.315, 0.4, 0.5, 0.63, 0.8)
ABOVE_NULL = (1.0, 1.08, 1.17, 1.26, 1.36, 1.47, 1.6)
SCREENED_CANDIDATES = 24
VERIFIED_CANDIDATES = 4


def load_length(kohm, width=LOAD_W, segments=LOAD_SEGMENTS):
    """Segment length of a res_high_po load of the given value at 27 C, from the kit model's head and body terms.

    Each segment of the series chain carries a head of its own.
    """
    head = 345.8312 / (width - 0.001 + 0.1558)
    body = 325.0 / (width - 0.001)
    return round((kohm * 1e3 / segments - head) / body - 0.247, 2)


def load_kohm(length, width=LOAD_W, segments=LOAD_SEGMENTS):
    """The load at 27 C of segments of the given length, the inverse of load_length before its rounding."""
    head = 345.8312 / (width - 0.001 + 0.1558)
    body = 325.0 / (width - 0.001)
    return segments * (head + body * (length + 0.247)) / 1e3


def tail_fingers(current):
    return max(1, math.ceil(current / (RATIO * TAIL_FINGER_CURRENT)))


def designs():
    for (fingers1, fingers2), l2, i1, drop, vcm in itertools.product(
            PAIRS, A2_LENGTHS, TAIL_CURRENTS, LOAD_DROPS, INPUT_COMMON_MODES):
        i2 = EXPECTED_A2_SHARE * i1
        kohm = drop / ((i1 + i2) / 2) / 1e3
        yield Design(l=LENGTH, l2=l2, w1=FINGER_WIDTH, fingers1=fingers1, w2=FINGER_WIDTH, fingers2=fingers2,
                     tail_w=TAIL_FINGER_W, tail_l=TAIL_FINGER_L, tail_fingers1=tail_fingers(i1),
                     tail_fingers2=tail_fingers(i2), ratio=RATIO, i1=i1, i2=i2,
                     load_w=LOAD_W, load_l=load_length(kohm), vcm=vcm, load_segments=LOAD_SEGMENTS)


def resizing_designs(base):
    """The recorded design with each share of its A1 tail current and load and each step of its input common mode.

    A2's current keeps its share of A1's until the search finds its null again.
    """
    kohm = load_kohm(base.load_l, base.load_w, base.load_segments)
    for tail_share, load_share, step in itertools.product(RESIZE_TAIL_SHARES, RESIZE_LOAD_SHARES, RESIZE_INPUT_STEPS):
        i1, i2 = tail_share * base.i1, tail_share * base.i2
        yield base.with_(tail_fingers1=tail_fingers(i1), tail_fingers2=tail_fingers(i2), i1=i1, i2=i2,
                         load_l=load_length(load_share * kohm, base.load_w, base.load_segments),
                         vcm=round(base.vcm + step, 3))
