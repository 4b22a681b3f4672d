"""Parameters of the real-number model, taken from the block benches' run logs."""
import math
import re

import numpy as np

from corlex.figures import parse_figures

CLOCK_S = 200e-9          # one comparator LSB is the de-integration ramp over one clock
IREF_A = 63e-9
MIN_POINTS = 20
TAIL_SPREAD = 0.01     # the tail copies one bias current, whatever the input

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_curve(text, tag, columns):
    """Rows of 'tag v1 v2 ...' lines as an array; a garbled row, or too few rows, fails."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != columns + 1 or not all(re.fullmatch(NUMBER, w) for w in words[1:]):
            raise ValueError(f"garbled {tag} line: {line.strip()}")
        rows.append([float(w) for w in words[1:]])
    if len(rows) < MIN_POINTS:
        raise ValueError(f"{len(rows)} {tag} rows, at least {MIN_POINTS} needed")
    return np.array(rows)


def logpair_table(text):
    """Diode current against Vsg, sorted by current; Vsg must rise with the current."""
    curve = parse_curve(text, "logpair_curve", 2)
    curve = curve[np.argsort(curve[:, 0])]
    if np.any(curve[:, 0] <= 0) or np.any(np.diff(curve[:, 1]) <= 0):
        raise ValueError("log pair curve: Vsg does not rise with a positive current")
    return curve


def wlr_table(text):
    """Segments of vd with the incremental Gm across each, from the output current against vd.

    Every point must carry the same tail current, within TAIL_SPREAD of the median: a point
    whose bias cell sits on another operating point is not on the circuit's curve."""
    curve = parse_curve(text, "wlr_curve", 4)
    tail = curve[:, 3]
    middle = np.median(tail)
    if middle <= 0 or np.any(np.abs(tail / middle - 1) > TAIL_SPREAD):
        raise ValueError("WLR curve: the tail current differs between points")
    curve = curve[np.argsort(curve[:, 1])]
    vd, iout = curve[:, 1], curve[:, 2]
    if np.any(np.diff(vd) <= 0):
        raise ValueError("WLR curve: vd repeats")
    gm = np.diff(iout) / np.diff(vd)
    return np.column_stack([vd[:-1], vd[1:], gm])


def kick_table(logs):
    """Mean vin move over the window against the diode current, one kick run a level.

    logs maps the input level in nA to the run's text. The move is kick_lsb in volts."""
    rows = []
    for level, text in logs.items():
        figures = parse_figures(text)
        rows.append([level * 1e-9, figures["kick_lsb"] * figures["lsb_mv"] * 1e-3])
    if len(rows) < 2:
        raise ValueError("the kick needs at least two input levels")
    rows.sort()
    return np.array(rows)


def scalars(integrator, comparator, wlr):
    """Scalar parameters from the integrator, comparator and WLR figures (dicts of name: value).

    The comparator's trip error includes the ramp over its delay. Taking that ramp out leaves
    the level that the input crosses, read after a short and a full hold; the two give the
    offset and its drift."""
    i_p = integrator["ip_na"] * 1e-9
    i_d = integrator["id_na"] * 1e-9
    lsb = comparator["lsb_mv"] * 1e-3
    if i_p <= 0 or i_d <= 0 or lsb <= 0:
        raise ValueError("I_P, I_D and the comparator LSB must be positive")
    slope = lsb / CLOCK_S
    level_short = comparator["trip_error_ref_mv"] * 1e-3 + slope * comparator["delay_ref_ns"] * 1e-9
    level_full = comparator["trip_error_mv"] * 1e-3 + slope * comparator["delay_ns"] * 1e-9
    hold_short = comparator["hold_ref_us"] * 1e-6 - comparator["delay_ref_ns"] * 1e-9
    hold_full = comparator["hold_us"] * 1e-6 - comparator["delay_ns"] * 1e-9
    if hold_full <= hold_short:
        raise ValueError("the full hold must be longer than the short one")
    drift = (level_full - level_short) / (hold_full - hold_short)
    return {
        "iref": IREF_A,
        "c_int": i_d * CLOCK_S / lsb,
        "i_p": i_p,
        "i_d": i_d,
        "amp_gain": 10 ** (integrator["amp_gain_db"] / 20),
        "wlr_gout": wlr["gout_ns"] * 1e-9,
        "cmp_offset": level_short - drift * hold_short,
        "cmp_drift": drift,
        "cmp_delay": comparator["delay_ns"] * 1e-9,
    }


def write_parameters(path, corner, values, logpair, wlr, kick):
    """The model's parameter file: scalars, then the three tables."""
    for name, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is {value}")
    with open(path, "w") as handle:
        handle.write(f"# Corlex model parameters at {corner}, written by corlex.model_params from\n")
        handle.write("# the logpair, wlr, integrator, comparator and kick runs of the model bench.\n")
        for name, value in values.items():
            handle.write(f"{name} {value:.9e}\n")
        for name, rows in (("logpair", logpair), ("wlr", wlr), ("kick", kick)):
            handle.write(f"{name} {len(rows)}\n")
            for row in rows:
                handle.write(" ".join(f"{v:.9e}" for v in row) + "\n")
