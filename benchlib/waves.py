"""Reading ngspice wrdata files and finding edges in them."""

import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path):
    """Read a file written by `wrdata` with wr_singlescale and wr_vecnames set.

    Returns a dict of name -> numpy array, with "time" for the scale.
    """
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise WaveError(f"{path}: no vector names on the first line")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise WaveError(f"{path}:{number}: {len(fields)} fields, {len(header)} names")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise WaveError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not a finite number")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {_bare(name): data[:, index] for index, name in enumerate(header)}


def _bare(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level in the given direction, interpolated."""
    above = signal >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, when):
    if not np.isfinite(when) or when < time[0] or when > time[-1]:
        raise WaveError(f"time {when:.4g} s lies outside the waveform")
    value = float(np.interp(when, time, signal))
    if not np.isfinite(value):
        raise WaveError(f"the value at {when:.4g} s is not a finite number")
    return value


def settle_time(time, signal, start, stop, final_high, vdd, band=0.1):
    """Last time in [start, stop] at which signal was outside 10% of its final rail.

    Returns the time at which it entered the band for good, or None if it never did.
    """
    window = (time >= start) & (time <= stop)
    t = time[window]
    v = signal[window]
    if len(t) < 2:
        raise WaveError("no samples in the read window")
    inside = v >= (1 - band) * vdd if final_high else v <= band * vdd
    if not inside[-1]:
        return None
    outside = np.nonzero(~inside)[0]
    if len(outside) == 0:
        return start
    last = outside[-1]
    level = (1 - band) * vdd if final_high else band * vdd
    t0, t1, v0, v1 = t[last], t[last + 1], v[last], v[last + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
