"""Figures of the Yelgate benches from their waveform files.

Run by signoff after a deck, from the project root, as
`python3 -m yelgate.post BENCH`; the waveforms are in $SIGNOFF_DIR.
"""

import os
import sys

import numpy as np

from yelgate.measure import (MeasureError, logic_edges, lowest_value, peak_value, read_wrdata, settling_time,
                             value_at, worst_deviation)

VOUT_TARGET_V = 0.800
SETTLE_TOLERANCE = 0.02
COUNT_AFTER_FALL_S = 20e-6
ERROR_FROM_S = 1e-6
FINAL_BEFORE_FALL_S = 50e-9
EARLY_NODE_V = 1.45
BEFORE_ENABLE_S = 100e-9
PEAK_AFTER_FALL_S = 1e-6
OFF_CURRENT_AFTER_S = 2e-6
NODE_FALL_WINDOW_S = 100e-6
DRIFT_TEMPERATURES_C = (0, 27, 70)

# The gap benches' load follows EN against half the node, so their edges are read
# down to a 0.3 V node, well under the floor of the other benches.
GAP_FLOOR_V = 0.3
SLEEP_LEVEL_V = 1.0


def _split(edges):
    rises = [time for time, direction in edges if direction > 0]
    falls = [time for time, direction in edges if direction < 0]
    return rises, falls


def _ramp_edges(record):
    """Rising and falling EN edges of a ramp, failing if EN never rose."""
    rises, falls = _split(logic_edges(record["scale"], record["en"], record["vstore"]))
    if not rises:
        raise MeasureError("EN never rose on the ramp")
    return rises, falls


def first_rise(record):
    """Time of the first rising EN edge of a ramp, failing if EN never rose."""
    rises, _ = _ramp_edges(record)
    return rises[0]


def rising_level(record):
    """Node level at the first rising EN edge of a ramp that only rises."""
    return value_at(record["scale"], record["vstore"], first_rise(record))


def threshold_levels(record):
    """Node level at the first rising EN edge and at the next falling one."""
    rises, falls = _ramp_edges(record)
    later_falls = [fall for fall in falls if fall > rises[0]]
    if not later_falls:
        raise MeasureError("EN never fell after it rose")
    vhigh = value_at(record["scale"], record["vstore"], rises[0])
    vlow = value_at(record["scale"], record["vstore"], later_falls[0])
    return vhigh, vlow


def cycle_figures(record, slow_fall):
    """Figures of one charge-and-burst cycle, with the static Vlow of a slow fall."""
    time = record["scale"]
    node, enable, vout, vref, idd = (record["vstore"], record["en"], record["vout"], record["vref"],
                                     record["idd"])
    edges = logic_edges(time, enable, node)
    rises, falls = _split(edges)
    figures = {}

    # count edges up to 20 us after the first fall
    if falls:
        window_end = falls[0] + COUNT_AFTER_FALL_S
        if window_end > time[-1]:
            raise MeasureError("the record ends before the edge-counting window does")
    else:
        window_end = time[-1]
    figures["rising_edges"] = sum(1 for edge in rises if edge <= window_end)
    figures["falling_edges"] = sum(1 for edge in falls if edge <= window_end)
    if not rises:
        return figures, "EN never rose"
    rise = rises[0]
    figures["vref"] = value_at(time, vref, rise)
    figures["venable"] = value_at(time, node, rise)
    later_falls = [fall for fall in falls if fall > rise]
    if not later_falls:
        return figures, "EN never fell after it rose"
    fall = later_falls[0]
    if fall - rise <= ERROR_FROM_S + FINAL_BEFORE_FALL_S:
        return figures, f"the burst lasted only {(fall - rise) * 1e9:.0f} ns"

    # LDO through the burst
    figures["vout_error_mv"], figures["settle_ns"] = burst_regulation(time, vout, rise, fall)

    # highest output up to 1 us after the disable edge
    figures["vout_peak"] = peak_value(time, vout, rise, fall + PEAK_AFTER_FALL_S)

    # disable point against the static Vlow
    figures["vdisable"] = value_at(time, node, fall)
    _, static_vlow = threshold_levels(slow_fall)
    figures["vlow_static"] = static_vlow
    figures["lag_mv"] = 1e3 * (static_vlow - figures["vdisable"])

    # IP current and node fall once the LDO and the load are off
    if fall + NODE_FALL_WINDOW_S > time[-1]:
        raise MeasureError("the record ends before 100 us after the disable edge")
    figures["ioff_ua"] = 1e6 * value_at(time, idd, fall + OFF_CURRENT_AFTER_S)
    lowest = lowest_value(time, node, fall, fall + NODE_FALL_WINDOW_S)
    figures["node_fall_mv"] = 1e3 * (figures["vdisable"] - lowest)

    # LDO through the next burst, which starts from the state the shutdown window left
    second_rise, second_fall = next_burst(rises, falls, fall)
    figures["vout_error_second_mv"], figures["settle_second_ns"] = burst_regulation(time, vout, second_rise,
                                                                                    second_fall)
    return figures, None


def burst_regulation(time, vout, rise, fall):
    """VOUT error from 0.80 V after the first microsecond, and settling time, of one burst."""
    if fall - rise <= ERROR_FROM_S + FINAL_BEFORE_FALL_S:
        raise MeasureError(f"the burst at {rise * 1e6:.1f} us lasted only {(fall - rise) * 1e9:.0f} ns")
    error_mv = 1e3 * worst_deviation(time, vout, rise + ERROR_FROM_S, fall, VOUT_TARGET_V)
    final = value_at(time, vout, fall - FINAL_BEFORE_FALL_S)
    settle_ns = 1e9 * settling_time(time, vout, rise, fall - FINAL_BEFORE_FALL_S, final, SETTLE_TOLERANCE)
    return error_mv, settle_ns


def next_burst(rises, falls, after):
    """Rising and falling EN edges of the first burst that starts after time after."""
    later_rises = [edge for edge in rises if edge > after]
    if not later_rises:
        raise MeasureError(f"EN did not rise again after {after * 1e6:.1f} us, so there is no second burst")
    later_falls = [edge for edge in falls if edge > later_rises[0]]
    if not later_falls:
        raise MeasureError(f"the burst at {later_rises[0] * 1e6:.1f} us does not end in the record")
    return later_rises[0], later_falls[0]


def drift_figures(levels):
    """Vhigh at each temperature and the spread of them all, from {temperature: Vhigh}."""
    if not levels:
        raise MeasureError("no temperature to compare")
    figures = {f"vhigh_{temperature}c": vhigh for temperature, vhigh in levels.items()}
    figures["vhigh_drift_mv"] = 1e3 * (max(levels.values()) - min(levels.values()))
    return figures


def drift_ramps(records):
    """Vhigh and its spread, then Vlow, from {temperature: record} of ramps up and down."""
    figures = drift_figures({temperature: rising_level(record) for temperature, record in records.items()})
    for temperature, record in records.items():
        try:
            _, vlow = threshold_levels(record)
        except MeasureError as error:
            return figures, f"no Vlow at {temperature} C: {error}"
        figures[f"vlow_{temperature}c"] = vlow
    return figures, None


def early_edges(record, limit=EARLY_NODE_V):
    """Rising EN edges while the node is under limit."""
    time, node = record["scale"], record["vstore"]
    rises, _ = _split(logic_edges(time, record["en"], node))
    return sum(1 for edge in rises if value_at(time, node, edge) < limit)


def gap_figures(record, floor=GAP_FLOOR_V, limit=EARLY_NODE_V):
    """Node level at every rising EN edge of a node that sags and comes back."""
    time, node = record["scale"], record["vstore"]
    rises, _ = _split(logic_edges(time, record["en"], node, floor))
    levels = [value_at(time, node, edge) for edge in rises]
    charged = node >= SLEEP_LEVEL_V
    if not charged.any():
        raise MeasureError(f"the node never reached {SLEEP_LEVEL_V} V")
    figures = {"node_lowest": float(node[int(np.argmax(charged)):].min()),
               "rising_edges": len(levels),
               "early_edges": sum(1 for level in levels if level < limit)}
    if not levels:
        return figures, "EN never rose"
    figures["venable_lowest"] = min(levels)
    figures["venable_highest"] = max(levels)
    return figures, None


def second_burst(record, before=BEFORE_ENABLE_S):
    """LDO output just before the second enable and its peak after it."""
    time, node, vout = record["scale"], record["vstore"], record["vout"]
    rises, _ = _split(logic_edges(time, record["en"], node))
    if len(rises) < 2:
        raise MeasureError(f"EN rose {len(rises)} times, so there is no second burst")
    second = rises[1]
    before_mv = 1e3 * value_at(time, vout, second - before)
    after = time >= second
    return {"vout_before_mv": before_mv, "vout_peak": float(vout[after].max())}


def _load(directory, name, vectors):
    return read_wrdata(os.path.join(directory, name), vectors)


def run(bench, directory):
    """Figures of one bench as (figures, problem)."""
    if bench == "cycle":
        record = _load(directory, "cycle.dat", ["vstore", "en", "vout", "vref", "idd"])
        slow_fall = _load(directory, "slowfall.dat", ["vstore", "en"])
        return cycle_figures(record, slow_fall)
    if bench == "thresholds":
        vhigh, vlow = threshold_levels(_load(directory, "ramp.dat", ["vstore", "en"]))
        return {"vhigh": vhigh, "vlow": vlow, "hysteresis": vhigh - vlow}, None
    if bench == "drift":
        records = {temperature: _load(directory, f"drift_{temperature}c.dat", ["vstore", "en"])
                   for temperature in DRIFT_TEMPERATURES_C}
        return drift_ramps(records)
    if bench == "recharge":
        return second_burst(_load(directory, "recharge.dat", ["vstore", "en", "vout"])), None
    if bench == "gap":
        return gap_figures(_load(directory, "gap.dat", ["vstore", "en"]))
    if bench == "startup":
        return {"early_edges": early_edges(_load(directory, "startup.dat", ["vstore", "en"]))}, None
    raise MeasureError(f"no bench called {bench}")


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m yelgate.post BENCH", file=sys.stderr)
        return 2
    directory = os.environ.get("SIGNOFF_DIR", ".")
    print(f"post: reading {argv[1]} waveforms in {directory}", file=sys.stderr)
    try:
        figures, problem = run(argv[1], directory)
    except MeasureError as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if problem:
        print(f"post: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
