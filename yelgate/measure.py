"""Waveform measurements for the Yelgate benches."""

import math

import numpy as np

# EN is read against the node it swings to, with a Schmitt band
EDGE_HIGH = 0.6
EDGE_LOW = 0.4
EDGE_MID = 0.5

# Below this node level no hv device conducts, so EN means nothing yet
LOGIC_FLOOR_V = 0.6


class MeasureError(Exception):
    """A waveform that cannot give the figure asked for."""


def _bare(name):
    """Vector name without case or a v( ) wrapper."""
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the requested names (the first
    column, the scale, is always returned as 'time' or 'frequency').
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")

    header = [_bare(name) for name in lines[0]]
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed data line ({error})") from error
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header {header}")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: non-finite value")

    columns = {"scale": rows[:, 0]}
    for name in names:
        key = _bare(name)
        if key not in header:
            raise MeasureError(f"{path}: no column {name} in {header}")
        columns[name] = rows[:, header.index(key)]
    if np.any(np.diff(columns["scale"]) < 0):
        raise MeasureError(f"{path}: scale is not monotonic")
    return columns


def _interpolate_crossing(time, ratio, index, level):
    """Time at which ratio crosses level between samples index-1 and index."""
    if index == 0:
        return float(time[0])
    r0, r1 = ratio[index - 1], ratio[index]
    if r1 == r0:
        return float(time[index])
    fraction = (level - r0) / (r1 - r0)
    fraction = min(max(fraction, 0.0), 1.0)
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def logic_edges(time, signal, supply, floor=LOGIC_FLOOR_V):
    """Edges of a logic signal that swings between ground and supply.

    A level is high above EDGE_HIGH of the supply and low under EDGE_LOW of it;
    an edge is a change of level, timed where the signal last crossed half
    the supply. The level starts low, and nothing is read while the supply is
    under floor. Returns a list of (time, +1 or -1).
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if not (len(time) == len(signal) == len(supply)) or len(time) < 2:
        raise MeasureError("logic_edges needs three equal arrays of two samples or more")

    ratio = np.where(supply >= floor, signal / np.maximum(supply, 1e-12), 0.0)
    edges = []
    high = False
    last_mid = 0
    for index in range(len(time)):
        if supply[index] < floor:
            continue
        value = ratio[index]
        if index > 0 and (ratio[index - 1] - EDGE_MID) * (value - EDGE_MID) <= 0:
            last_mid = index
        if not high and value >= EDGE_HIGH:
            high = True
            edges.append((_interpolate_crossing(time, ratio, last_mid, EDGE_MID), +1))
        elif high and value <= EDGE_LOW:
            high = False
            edges.append((_interpolate_crossing(time, ratio, last_mid, EDGE_MID), -1))
    return edges


def value_at(time, values, when):
    """Linear interpolation of values at time when, which must lie in the record."""
    time = np.asarray(time, dtype=float)
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(when, time, values))


def _window(time, values, start, stop):
    """Values between start and stop, with both ends interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    inside = (time >= start) & (time <= stop)
    return np.concatenate(([value_at(time, values, start)], values[inside],
                           [value_at(time, values, stop)]))


def worst_deviation(time, values, start, stop, target):
    """Largest distance of values from target between start and stop."""
    return float(np.max(np.abs(_window(time, values, start, stop) - target)))


def peak_value(time, values, start, stop):
    """Highest value between start and stop, with both ends interpolated."""
    return float(_window(time, values, start, stop).max())


def lowest_value(time, values, start, stop):
    """Lowest value between start and stop, with both ends interpolated."""
    return float(_window(time, values, start, stop).min())


def settling_time(time, values, start, stop, final, tolerance):
    """Time from start until values stay within tolerance times final up to stop.

    Returns 0 when values are inside the band from start on. The band is held
    up to stop, so a later excursion moves the settling time past it.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    band = abs(tolerance * final)
    inside = (time >= start) & (time <= stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_values = np.concatenate(([value_at(time, values, start)], values[inside],
                                    [value_at(time, values, stop)]))
    outside = np.abs(window_values - final) > band
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    if last == len(window_time) - 1:
        raise MeasureError("the signal is outside the band at the end of the window")

    # interpolate the last entry into the band
    v0, v1 = window_values[last], window_values[last + 1]
    edge = final + math.copysign(band, v0 - final)
    fraction = (edge - v0) / (v1 - v0) if v1 != v0 else 1.0
    fraction = min(max(fraction, 0.0), 1.0)
    entry = window_time[last] + fraction * (window_time[last + 1] - window_time[last])
    return float(entry - start)
