from pathlib import Path

import numpy as np


# READING


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with one x, y column pair per vector.

    One header line of names (``set wr_vecnames``) is accepted and skipped.  Files
    written with ``set wr_singlescale`` are not supported.  Returns the x axis
    and a dict from each of ``names`` to its y column.
    """
    names = list(names)
    if not names:
        raise ValueError("read_wrdata needs at least one vector name")
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    width = 2 * len(names)
    if rows and not any(_numeric(field) for field in rows[0]):
        if len(rows[0]) != width:
            raise ValueError(
                f"{path}: header has {len(rows[0])} columns, expected {width} for {len(names)} vectors"
            )
        rows = rows[1:]
    if not rows:
        raise ValueError(f"{path}: no data")

    table = np.empty((len(rows), width))
    for index, fields in enumerate(rows):
        if len(fields) != width:
            raise ValueError(
                f"{path}: data row {index + 1} has {len(fields)} columns, "
                f"expected {width} for {len(names)} vectors"
            )
        try:
            table[index] = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}: data row {index + 1} is not numeric") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite values")

    x = table[:, 0]
    for k, name in enumerate(names):
        if not np.array_equal(table[:, 2 * k], x):
            raise ValueError(f"{path}: x column of {name} differs from the first")
    return x, {name: table[:, 2 * k + 1] for k, name in enumerate(names)}


def _numeric(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# LINEARITY


def inl_endpoint(x, y):
    """Deviation of y from the line through its end points, as a fraction of y[-1] - y[0].

    Dividing by the signed span keeps the result unchanged when the transfer
    falls instead of rising.
    """
    x = _finite(x, "x")
    y = _finite(y, "y")
    if x.size != y.size:
        raise ValueError(f"x has {x.size} points and y {y.size}")
    if x.size < 3:
        raise ValueError(f"endpoint INL needs at least 3 points, got {x.size}")
    if not np.all(np.diff(x) > 0):
        raise ValueError("x must be strictly increasing")

    span = y[-1] - y[0]
    if span == 0:
        raise ValueError("y has zero span between its end points")
    line = y[0] + span * (x - x[0]) / (x[-1] - x[0])
    return (y - line) / span


def inl_pct_fs(x, y):
    """Worst absolute endpoint INL in percent of full scale."""
    return 100.0 * float(np.max(np.abs(inl_endpoint(x, y))))


# LOGIC OUTPUTS


def extract_codes(t, drdy, bits, ovr, vdd):
    """Codes read at the middle of every drdy pulse, as (time of the rising edge, code, ovr).

    ``bits`` holds the dout waveforms, least significant first.
    """
    half = _supply(vdd) / 2
    t, drdy, ovr, *bits = _waveforms(t, drdy, ovr, *bits, names=("drdy", "ovr"))
    if not bits:
        raise ValueError("no dout bits given")

    rises = _crossings(t, drdy, half, rising=True)
    falls = _crossings(t, drdy, half, rising=False)
    if rises.size == 0:
        raise ValueError("drdy never rises through vdd/2")

    codes = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            raise ValueError(f"drdy pulse at {rise:.6e} s has no falling edge")
        middle = (rise + later[0]) / 2
        code = 0
        for weight, bit in enumerate(bits):
            code |= _level(t, bit, middle, vdd, f"dout[{weight}]") << weight
        codes.append((float(rise), code, bool(_level(t, ovr, middle, vdd, "ovr"))))
    return codes


def wake_delay(t, pd, busy, vdd):
    """Time from the first falling edge of pd to the next rising edge of busy."""
    half = _supply(vdd) / 2
    t, pd, busy = _waveforms(t, pd, busy, names=("pd", "busy"))

    releases = _crossings(t, pd, half, rising=False)
    if releases.size == 0:
        raise ValueError("pd is never released")
    release = releases[0]
    starts = _crossings(t, busy, half, rising=True)
    starts = starts[starts > release]
    if starts.size == 0:
        raise ValueError(f"no frame starts after the release at {release:.6e} s")
    return float(starts[0] - release)


# RUNDOWN LENGTH

DECISION_SETTLE = 0.02  # periods before an evaluation edge at which OUT is read


def rundown_counts(t, out, sigs, vdd, tclk, level=0.0, edge=0.5e-9, decisions=256):
    """Unrounded rundown length of every frame, in clock periods from its start.

    A frame's rundown starts on the rising clock edge at which the signal leaves SUM
    (the fall of ``sigs``), taken as the last edge before that fall: clock edges
    cross their middle at ``edge`` plus a whole number of periods. Decision k is
    evaluated on the falling edge (k - 1/2) periods into the rundown. ``out`` is
    OUT - VCM, read DECISION_SETTLE periods before each evaluation edge, where the
    comparator's kick of the decision before has settled; the count is where the
    line through the last read below ``level`` and the first at or above it crosses
    ``level``. A frame whose first read is already at the level, or whose reads never
    reach it before the last decision or the end of the run, gives None.
    """
    half = _supply(vdd) / 2
    t, out, sigs = _waveforms(t, out, sigs, names=("out", "sigs"))
    if not tclk > 0:
        raise ValueError(f"the clock period must be positive, got {tclk}")
    counts = []
    for fall in _crossings(t, sigs, half, rising=False):
        start = edge + tclk * np.floor((fall - edge) / tclk)
        phase = np.arange(1, decisions + 1) - 0.5 - DECISION_SETTLE
        reads = start + phase * tclk
        phase = phase[reads <= t[-1]]
        value = np.interp(reads[reads <= t[-1]], t, out)
        above = np.flatnonzero(value >= level)
        if above.size == 0 or above[0] == 0:
            counts.append(None)
            continue
        k = above[0]
        share = (level - value[k - 1]) / (value[k] - value[k - 1])
        counts.append(float(phase[k - 1] + share))
    return counts


# HELPERS


def _finite(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} has non-finite values")
    return values


def _supply(vdd):
    vdd = float(vdd)
    if not np.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    return vdd


def _waveforms(t, *signals, names):
    t = _finite(t, "t")
    if t.size < 2:
        raise ValueError("waveforms need at least 2 time points")
    if not np.all(np.diff(t) >= 0):
        raise ValueError("t must not decrease")
    labels = list(names) + [f"dout[{k}]" for k in range(len(signals) - len(names))]
    arrays = [_finite(signal, label) for signal, label in zip(signals, labels)]
    for array, label in zip(arrays, labels):
        if array.size != t.size:
            raise ValueError(f"{label} has {array.size} points and t {t.size}")
    return [t, *arrays]


def _crossings(t, v, level, rising):
    above = v >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:]) + 1
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:]) + 1
    t0, t1 = t[index - 1], t[index]
    v0, v1 = v[index - 1], v[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _level(t, v, when, vdd, name):
    value = float(np.interp(when, t, v))
    if 0.2 * vdd < value < 0.8 * vdd:
        raise ValueError(f"{name} is {value:.3f} V at {when:.6e} s, between 20 % and 80 % of vdd")
    return int(value >= 0.8 * vdd)
