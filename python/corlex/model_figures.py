"""Linearity, monotonicity and span from the model's conversions."""
import numpy as np


def read_results(text, count):
    """Rows of 'current code under over valid'; a garbled line, an invalid code or a short list fails."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 5:
            raise ValueError(f"garbled result line: {line.strip()}")
        current = float(words[0])
        code, under, over, valid = (int(w) for w in words[1:])
        if not 0 <= code <= 255 or valid != 1 or current <= 0:
            raise ValueError(f"result out of range or not valid: {line.strip()}")
        rows.append((current, code, under, over))
    if len(rows) != count:
        raise ValueError(f"{len(rows)} conversions, {count} expected")
    array = np.array(rows)
    return array[:, 0], array[:, 1].astype(int)


def log_ramp(low, high, count):
    return np.exp(np.linspace(np.log(low), np.log(high), count))


def linearity_curves(currents, codes):
    """DNL and INL in LSB of every code inside a ramp that is uniform in ln(Iin).

    Each code's width is its number of ramp points, and its centre the mean ln(Iin) of those
    points. The first and last codes of the ramp are cut by its ends, so the ideal step is
    the distance between the centres of the next codes in, over their code difference, and the
    INL is each code's departure from the straight line through those two centres. A missing
    code has a DNL of -1 and no INL."""
    x = np.log(currents)
    step = np.diff(x)
    if np.any(step <= 0) or not np.allclose(step, step[0], rtol=1e-6):
        raise ValueError("the ramp must rise uniformly in ln(Iin)")
    first, last = codes[0] + 1, codes[-1] - 1
    if last - first < 2:
        raise ValueError("the ramp covers too few codes")
    inner = np.arange(first, last + 1)
    counts = np.array([np.count_nonzero(codes == c) for c in inner])
    if counts[0] == 0 or counts[-1] == 0:
        raise ValueError("the end codes of the line are missing")
    centres = np.array([x[codes == c].mean() if n else np.nan for c, n in zip(inner, counts)])
    ideal = (centres[-1] - centres[0]) / (last - first)
    dnl = counts * step[0] / ideal - 1.0
    inl = inner - (first + (centres - centres[0]) / ideal)
    return inner, dnl, inl


def linearity(currents, codes):
    """Largest |DNL| and |INL| in LSB over the ramp."""
    _, dnl, inl = linearity_curves(currents, codes)
    return float(np.max(np.abs(dnl))), float(np.nanmax(np.abs(inl)))


def monotonic(codes):
    return int(bool(np.all(np.diff(codes) > 0)))


def span(codes):
    return int(codes[-1] - codes[0])
