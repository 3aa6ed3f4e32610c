# Waveform measurements
"""Crossings, delays, slews, charges and settling times of sampled waveforms.

Delays are taken at 50% and slews between 20% and 80% of each waveform's own
swing, from its first to its last sample, as the sign-off measures them.
"""

from pathlib import Path

import numpy as np

DELAY_SHARE = 0.5
SLEW_SHARES = (0.2, 0.8)


class MeasureError(Exception):
    """A waveform is missing, garbled, or does not make the asked edge."""


def checked(time, values, what):
    """Return time and values as arrays, failing on a short, ragged or unordered waveform."""
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    if time.ndim != 1 or time.size < 3 or time.size != values.size:
        raise MeasureError(f"{what}: too few or ragged samples")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise MeasureError(f"{what}: samples that are not finite numbers")
    if (np.diff(time) < 0).any():
        raise MeasureError(f"{what}: time runs backwards")
    return time, values


def crossings(time, values, level, rising):
    """Return every time at which the waveform crosses a level in one direction."""
    over = (values - level) * (1 if rising else -1)
    found = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    return time[found] + (time[found + 1] - time[found]) * over[found] / (over[found] - over[found + 1])


def edge(time, values, what):
    """Return (rising, start level, end level) of a waveform that makes one edge."""
    time, values = checked(time, values, what)
    start, end = float(values[0]), float(values[-1])
    if start == end:
        raise MeasureError(f"{what}: the waveform ends where it starts, so it makes no edge")
    return end > start, start, end


def level_time(time, values, share, what, which="first"):
    """Return the first or last time at which a waveform crosses a share of its own swing."""
    rising, start, end = edge(time, values, what)
    time, values = checked(time, values, what)
    found = crossings(time, values, start + share * (end - start), rising)
    if found.size == 0:
        raise MeasureError(f"{what}: never crosses {share * 100:g}% of its swing")
    return float(found[0] if which == "first" else found[-1])


def delay(time, output, reference_time, what):
    """Return the first and last delays from a reference time to 50% of the output's swing."""
    return tuple(level_time(time, output, DELAY_SHARE, what, which) - reference_time
                 for which in ("first", "last"))


def slew(time, output, what):
    """Return the time between 20% and 80% of the output's swing, for its first and last edges."""
    lower, upper = SLEW_SHARES
    return tuple(abs(level_time(time, output, upper, what, which) - level_time(time, output, lower, what, which))
                 for which in ("first", "last"))


def charge(time, current, what):
    """Return the charge that a current delivers beyond its last value."""
    time, current = checked(time, current, what)
    excess = current - current[-1]
    return float(np.sum((excess[1:] + excess[:-1]) / 2 * np.diff(time)))


def settled(time, values, share, what, since=0.0):
    """Return how long after since the waveform last stood farther than share of its swing from its end."""
    rising, start, end = edge(time, values, what)
    time, values = checked(time, values, what)
    away = np.abs(values - end) > share * abs(end - start)
    if not away.any():
        raise MeasureError(f"{what}: within {share * 100:g}% of its end from the first sample")
    last = int(np.flatnonzero(away)[-1])
    limit = end - np.sign(end - start) * share * abs(end - start)
    fraction = (limit - values[last]) / (values[last + 1] - values[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - since)


def quiet(time, values, share, what, tail=0.1):
    """Fail unless the waveform moves less than share of its swing over the run's last tail."""
    rising, start, end = edge(time, values, what)
    time, values = checked(time, values, what)
    window = values[time >= time[-1] - tail * (time[-1] - time[0])]
    if np.ptp(window) > share * abs(end - start):
        raise MeasureError(f"{what}: still moving by {np.ptp(window) * 1e3:.2f} mV at the end of the run, "
                           f"so it had not settled")


def crossing(time, first, second, after, what):
    """Return the first time after a given time at which two rails cross."""
    time, first = checked(time, first, what)
    _, second = checked(time, second, what)
    difference = first - second
    keep = time >= after
    if not keep.any():
        raise MeasureError(f"{what}: no sample after {after:g} s")
    rising = difference[keep][-1] > difference[keep][0]
    found = crossings(time[keep], difference[keep], 0.0, rising)
    if found.size == 0:
        raise MeasureError(f"{what}: the two rails never cross")
    return float(found[0])


def least(values, what):
    """Return the least of several values, failing on none."""
    values = list(values)
    if not values:
        raise MeasureError(f"no values of {what}")
    return min(values)


def greatest(values, what):
    """Return the greatest of several values, failing on none."""
    values = list(values)
    if not values:
        raise MeasureError(f"no values of {what}")
    return max(values)


def read_wrdata(path, columns=None, end=None):
    """Return {name: samples} of a file that ngspice's wrdata wrote with wr_vecnames and wr_singlescale.

    Names are in lower case. With columns, each must be there; with end, the
    samples must reach it, so that a run that ngspice cut short fails.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"ngspice wrote no data file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path} holds too few lines")
    names = [name.lower() for name in lines[0].split()]
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path} holds a garbled number: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(names) or not np.isfinite(data).all():
        raise MeasureError(f"{path} is garbled: ragged rows or numbers that are not finite")
    missing = [name for name in columns or [] if name.lower() not in names]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    if end is not None and data[-1, 0] < end * 0.9999:
        raise MeasureError(f"{path} stops at {data[-1, 0]:.6g} s, short of the run's end {end:.6g} s")
    return {name: data[:, index] for index, name in enumerate(names)}
