"""Tests of the waveform measurements."""

import numpy as np
import pytest

from yelgate.measure import (MeasureError, logic_edges, peak_value, read_wrdata, settling_time,
                             value_at, worst_deviation)


def ramp_with_enable(rise_at, fall_at, supply=1.5, stop=10e-6, points=2001):
    time = np.linspace(0, stop, points)
    node = np.full_like(time, supply)
    enable = np.where((time >= rise_at) & (time < fall_at), supply, 0.0)
    return time, enable, node


def test_edges_known_times():
    print("edges: one pulse with known edges")
    time, enable, node = ramp_with_enable(2e-6, 7e-6)
    edges = logic_edges(time, enable, node)
    assert [direction for _, direction in edges] == [+1, -1]
    assert edges[0][0] == pytest.approx(2e-6, abs=10e-9)
    assert edges[1][0] == pytest.approx(7e-6, abs=10e-9)


def test_edges_swapped_polarity():
    print("edges: an inverted pulse starts high and falls first")
    time, enable, node = ramp_with_enable(2e-6, 7e-6)
    edges = logic_edges(time, node - enable, node)
    assert [direction for _, direction in edges] == [+1, -1, +1]
    assert edges[1][0] == pytest.approx(2e-6, abs=10e-9)


def test_edges_chatter_counted():
    print("edges: chatter counts as edges")
    time = np.linspace(0, 10e-6, 1001)
    node = np.full_like(time, 1.2)
    enable = np.where(np.sin(2 * np.pi * 1e6 * time) > 0, 1.2, 0.0)
    rises = [edge for edge in logic_edges(time, enable, node) if edge[1] > 0]
    assert len(rises) == 10


def test_edges_runt_ignored_and_floor():
    print("edges: a runt inside the band and a dead node give no edge")
    time = np.linspace(0, 10e-6, 1001)
    node = np.full_like(time, 1.2)
    enable = np.where((time > 3e-6) & (time < 4e-6), 0.65, 0.0)
    assert logic_edges(time, enable, node) == []
    low_node = np.full_like(time, 0.3)
    assert logic_edges(time, low_node, low_node) == []


def test_edges_stuck_high_at_power_up():
    print("edges: EN that follows the node up counts once it passes the floor")
    time = np.linspace(0, 10e-6, 1001)
    node = 1.4 * time / time[-1]
    edges = logic_edges(time, node, node)
    assert len(edges) == 1 and edges[0][1] == +1
    assert value_at(time, node, edges[0][0]) == pytest.approx(0.6, abs=0.02)


def test_edges_garbled():
    print("edges: unequal arrays fail")
    with pytest.raises(MeasureError):
        logic_edges([0, 1, 2], [0, 1], [1, 1, 1])


def test_worst_deviation_both_signs():
    print("deviation: the worst of an overshoot and an undershoot, both orders")
    time = np.linspace(0, 10e-6, 1001)
    values = np.full_like(time, 0.8)
    values[(time > 2e-6) & (time < 3e-6)] = 0.830
    values[(time > 5e-6) & (time < 6e-6)] = 0.780
    assert worst_deviation(time, values, 1e-6, 9e-6, 0.8) == pytest.approx(0.030)
    assert worst_deviation(time, values[::-1], 1e-6, 9e-6, 0.8) == pytest.approx(0.030)
    values2 = np.full_like(time, 0.8)
    values2[(time > 2e-6) & (time < 3e-6)] = 0.790
    values2[(time > 5e-6) & (time < 6e-6)] = 0.760
    assert worst_deviation(time, values2, 1e-6, 9e-6, 0.8) == pytest.approx(0.040)
    assert worst_deviation(time, values2[::-1], 1e-6, 9e-6, 0.8) == pytest.approx(0.040)


def test_worst_deviation_window_only():
    print("deviation: what lies outside the window is not read")
    time = np.linspace(0, 10e-6, 1001)
    values = np.where(time < 1e-6, 0.0, 0.8)
    assert worst_deviation(time, values, 1.5e-6, 9e-6, 0.8) == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        worst_deviation(time, values, 5e-6, 4e-6, 0.8)


def test_peak_known_and_both_orders():
    print("peak: the higher of two bumps, in both orders")
    time = np.linspace(0, 10e-6, 1001)
    values = np.full_like(time, 0.8)
    values[(time > 2e-6) & (time < 3e-6)] = 0.830
    values[(time > 5e-6) & (time < 6e-6)] = 0.846
    assert peak_value(time, values, 1e-6, 9e-6) == pytest.approx(0.846)
    assert peak_value(time, values[::-1], 1e-6, 9e-6) == pytest.approx(0.846)
    assert peak_value(time, values, 1e-6, 4e-6) == pytest.approx(0.830)


def test_peak_window_ends_interpolated():
    print("peak: a rising ramp peaks at the interpolated end of the window")
    time = np.linspace(0, 10e-6, 11)
    values = 0.1 * time / 1e-6
    assert peak_value(time, values, 2e-6, 4.5e-6) == pytest.approx(0.45)
    with pytest.raises(MeasureError):
        peak_value(time, values, 4e-6, 4e-6)
    with pytest.raises(MeasureError):
        peak_value(time, values, 5e-6, 11e-6)


def test_settling_exponential():
    print("settling: first-order step with a 200 ns time constant")
    time = np.linspace(0, 5e-6, 50001)
    values = 0.8 * (1 - np.exp(-time / 200e-9))
    settle = settling_time(time, values, 0.0, 5e-6, 0.8, 0.02)
    assert settle == pytest.approx(200e-9 * np.log(50), rel=0.01)


def test_settling_against_late_final_value():
    print("settling: a slow tail is judged against the value at the end")
    time = np.linspace(0, 15e-6, 150001)
    values = np.interp(time, [0, 1e-6, 1.5e-6, 4e-6, 15e-6], [0.0, 0.770, 0.784, 0.799, 0.799])
    final = value_at(time, values, 14e-6)
    settle = settling_time(time, values, 0.0, 14e-6, final, 0.02)
    assert settle > 1e-6
    early = settling_time(time, values, 0.0, 14e-6, value_at(time, values, 1.5e-6), 0.02)
    assert early < 1e-6


def test_settling_late_excursion():
    print("settling: an excursion after entry moves the settling time")
    time = np.linspace(0, 10e-6, 10001)
    values = np.full_like(time, 0.8)
    values[time < 0.5e-6] = 0.0
    values[(time > 6e-6) & (time < 6.5e-6)] = 0.7
    assert settling_time(time, values, 0.0, 9e-6, 0.8, 0.02) == pytest.approx(6.5e-6, abs=5e-9)


def test_settling_never():
    print("settling: a signal outside the band at the end fails")
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasureError):
        settling_time(time, np.zeros_like(time), 0.0, 9e-6, 0.8, 0.02)


def test_value_outside_record():
    print("value: a time outside the record fails")
    with pytest.raises(MeasureError):
        value_at([0.0, 1.0], [0.0, 1.0], 2.0)


def write(path, text):
    path.write_text(text)
    return str(path)


def test_read_wrdata(tmp_path):
    print("wrdata: header names with and without v( )")
    path = write(tmp_path / "a.dat", " time v(vstore) en\n 0 1.0 0\n 1e-6 1.1 0.5\n 2e-6 1.2 1.2\n")
    record = read_wrdata(path, ["vstore", "en"])
    assert list(record["scale"]) == [0, 1e-6, 2e-6]
    assert list(record["en"]) == [0, 0.5, 1.2]


def test_read_wrdata_missing_and_garbled(tmp_path):
    print("wrdata: missing file, missing column, garbled row, short file")
    with pytest.raises(MeasureError):
        read_wrdata(str(tmp_path / "none.dat"), ["vstore"])
    good = write(tmp_path / "b.dat", "time vstore\n0 1\n1 2\n2 3\n")
    with pytest.raises(MeasureError):
        read_wrdata(good, ["en"])
    garbled = write(tmp_path / "c.dat", "time vstore\n0 1\n1 x\n2 3\n")
    with pytest.raises(MeasureError):
        read_wrdata(garbled, ["vstore"])
    ragged = write(tmp_path / "d.dat", "time vstore\n0 1\n1\n2 3\n")
    with pytest.raises(MeasureError):
        read_wrdata(ragged, ["vstore"])
    short = write(tmp_path / "e.dat", "time vstore\n0 1\n")
    with pytest.raises(MeasureError):
        read_wrdata(short, ["vstore"])
    nan = write(tmp_path / "f.dat", "time vstore\n0 1\n1 nan\n2 3\n")
    with pytest.raises(MeasureError):
        read_wrdata(nan, ["vstore"])
