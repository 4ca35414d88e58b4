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


def read_snapshots(path):
    """Read the cell snapshot file that the checkerboard deck writes: a header line, then one
    "time node value" line for every saved node at every snapshot time.

    Returns a dict of name -> numpy array over the snapshot times, with "time" for the scale,
    the same form as read_wrdata. Every node must have a value at every time.
    """
    values = {}
    with open(path) as handle:
        if handle.readline().split() != ["time", "node", "value"]:
            raise WaveError(f"{path}: the first line is not 'time node value'")
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3:
                raise WaveError(f"{path}:{number}: {len(fields)} fields, not time, node and value")
            try:
                when, value = float(fields[0]), float(fields[2])
            except ValueError as error:
                raise WaveError(f"{path}:{number}: {error}") from None
            if not (np.isfinite(when) and np.isfinite(value)):
                raise WaveError(f"{path}:{number}: a value is not a finite number")
            key = (when, _bare(fields[1]))
            if key in values:
                raise WaveError(f"{path}:{number}: {fields[1]} twice at {when:.4g} s")
            values[key] = value
    if not values:
        raise WaveError(f"{path}: no snapshot values")
    times = sorted({when for when, _ in values})
    nodes = sorted({node for _, node in values})
    missing = [(when, node) for when in times for node in nodes if (when, node) not in values]
    if missing:
        when, node = missing[0]
        raise WaveError(f"{path}: {node} has no value at {when:.4g} s ({len(missing)} missing)")
    table = {"time": np.array(times)}
    for node in nodes:
        table[node] = np.array([values[(when, node)] for when in times])
    return table


def value_at_sample(time, signal, when, tolerance=1e-12):
    """The sample taken at time `when` (within a picosecond); a time with no sample is an error."""
    index = np.nonzero(np.abs(np.asarray(time) - when) <= tolerance)[0]
    if len(index) != 1:
        raise WaveError(f"no single sample at {when:.6g} s")
    return float(signal[index[0]])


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
