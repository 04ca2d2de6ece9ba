"""Tests of the figures of the benches in which the node sags and comes back."""

import numpy as np
import pytest

from yelgate import post
from yelgate.measure import MeasureError


def sagging_node(edges, lowest=0.4, stop=8e-3):
    """Node charged to 1.3 V, sagging to lowest, then rising to 1.75 V, with EN high over each edge span."""
    time = np.linspace(0, stop, int(round(stop / 1e-6)) + 1)
    node = np.interp(time, [0, 0.1e-3, 0.5e-3, 4.5e-3, 5.5e-3, 8e-3], [0, 1.3, 1.3, lowest, lowest, 1.75])
    enable = np.zeros_like(time)
    for start, stop_time in edges:
        enable = np.where((time >= start) & (time < stop_time), node, enable)
    return {"scale": time, "vstore": node, "en": enable}


def time_at_level(level, rising=True):
    """Time at which the node of sagging_node passes level, on the rise or on the fall."""
    if rising:
        return 5.5e-3 + (level - 0.4) / (1.75 - 0.4) * 2.5e-3
    return 0.5e-3 + (1.3 - level) / (1.3 - 0.4) * 4e-3


def test_gap_clean_enable():
    print("gap: one rising edge at 1.60 V on the way up")
    figures, problem = post.gap_figures(sagging_node([(time_at_level(1.6), 7.9e-3)]))
    assert problem is None
    assert figures["rising_edges"] == 1 and figures["early_edges"] == 0
    assert figures["venable_lowest"] == pytest.approx(1.6, abs=1e-3)
    assert figures["venable_highest"] == pytest.approx(1.6, abs=1e-3)
    assert figures["node_lowest"] == pytest.approx(0.4, abs=1e-6)


def test_gap_early_edge_on_the_sag():
    print("gap: EN rising at a 0.55 V node on the sag is counted, under the 0.6 V floor of the other benches")
    edges = [(time_at_level(0.55, rising=False), 5.0e-3), (time_at_level(1.6), 7.9e-3)]
    figures, problem = post.gap_figures(sagging_node(edges))
    assert problem is None
    assert figures["rising_edges"] == 2 and figures["early_edges"] == 1
    assert figures["venable_lowest"] == pytest.approx(0.55, abs=1e-3)
    assert figures["venable_highest"] == pytest.approx(1.6, abs=1e-3)


@pytest.mark.parametrize("levels", [(1.52, 1.66), (1.66, 1.52)])
def test_gap_lowest_and_highest_in_both_orders(levels):
    print(f"gap: two bursts, enabled at {levels[0]} V then at {levels[1]} V")
    first, second = levels
    points = [(0, 0), (0.1e-3, 1.3), (0.5e-3, 1.3), (1.0e-3, first), (1.01e-3, 1.2), (1.5e-3, second),
              (1.51e-3, 1.2), (2e-3, 1.3)]
    time = np.linspace(0, 2e-3, 2001)
    node = np.interp(time, *zip(*points))
    enable = np.where(((time >= 1.0e-3) & (time < 1.01e-3)) | ((time >= 1.5e-3) & (time < 1.51e-3)), node, 0.0)
    figures, problem = post.gap_figures({"scale": time, "vstore": node, "en": enable})
    assert problem is None
    assert figures["rising_edges"] == 2 and figures["early_edges"] == 0
    assert figures["venable_lowest"] == pytest.approx(1.52, abs=1e-3)
    assert figures["venable_highest"] == pytest.approx(1.66, abs=1e-3)


def test_gap_edge_under_the_floor_not_read():
    print("gap: EN following a node under 0.3 V is not an edge")
    edges = [(time_at_level(0.25, rising=False), 5.4e-3), (time_at_level(1.6), 7.9e-3)]
    figures, _ = post.gap_figures(sagging_node(edges, lowest=0.2))
    assert figures["rising_edges"] == 1 and figures["early_edges"] == 0


def test_gap_never_enabled():
    print("gap: EN that never rises is a problem, not a pass")
    figures, problem = post.gap_figures(sagging_node([]))
    assert problem == "EN never rose"
    assert figures["early_edges"] == 0
    assert "venable_lowest" not in figures


def test_gap_node_never_charged():
    print("gap: a node that never reaches its sleep level fails")
    record = sagging_node([])
    record["vstore"] = np.minimum(record["vstore"], 0.9)
    with pytest.raises(MeasureError):
        post.gap_figures(record)


def test_gap_file_missing_or_garbled(tmp_path):
    print("gap: a missing or garbled waveform file fails")
    with pytest.raises(MeasureError):
        post.run("gap", str(tmp_path))
    (tmp_path / "gap.dat").write_text("time v(vstore) v(en)\n0 0 0\n1e-6 0.1 x\n2e-6 0.2 0\n")
    with pytest.raises(MeasureError):
        post.run("gap", str(tmp_path))
