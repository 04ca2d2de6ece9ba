"""Tests of the bench figures built from synthetic waveforms."""

import numpy as np
import pytest

from yelgate import post
from yelgate.measure import MeasureError


def synthetic_cycle(rise=180e-6, fall=190e-6, stop=300e-6, vout_final=0.8, tau=150e-9, vlow=1.2,
                    extra_rise=None, off_tail=5e-6, second=(250e-6, 262e-6, 300e-9)):
    time = np.linspace(0, stop, int(round(stop * 1e9)) + 1)
    node = np.interp(time, [0, rise, fall, stop], [0.0, 1.6, vlow, 1.3])
    bursts = [(rise, fall, tau)]
    if extra_rise is not None:
        bursts.append((extra_rise, extra_rise + 2e-6, tau))
    if second is not None:
        bursts.append(second)

    # EN and an output that settles exponentially in each burst
    enable = np.zeros_like(time)
    vout = np.zeros_like(time)
    for start, end, constant in bursts:
        enable = np.where((time >= start) & (time < end), node, enable)
        after = np.clip(time - start, 0, None)
        vout = np.where((time >= start) & (time < end + 20e-9), vout_final * (1 - np.exp(-after / constant)), vout)

    vref = np.full_like(time, 0.4)
    after_fall = np.clip(time - fall, 0, None)
    idd = np.where(time < fall, 200e-6, 0.2e-6 + off_tail * np.exp(-after_fall / 1e-6))
    return {"scale": time, "vstore": node, "en": enable, "vout": vout, "vref": vref, "idd": idd}


def slow_fall(vlow=1.21):
    time = np.linspace(0, 3e-3, 30001)
    node = np.interp(time, [0, 0.1e-3, 0.2e-3, 3e-3], [1.45, 1.75, 1.32, 1.08])
    first_above = time[np.argmax(node > 1.6)]
    enable = np.where((time >= first_above) & (node > vlow), node, 0.0)
    return {"scale": time, "vstore": node, "en": enable}


def test_cycle_known_figures():
    print("cycle: one clean burst")
    figures, problem = post.cycle_figures(synthetic_cycle(), slow_fall())
    assert problem is None
    assert figures["rising_edges"] == 1 and figures["falling_edges"] == 1
    assert figures["vref"] == pytest.approx(0.4)
    assert figures["venable"] == pytest.approx(1.6, abs=1e-3)
    assert figures["vdisable"] == pytest.approx(1.2, abs=1e-3)
    assert figures["lag_mv"] == pytest.approx(10, abs=1.5)
    assert figures["vout_peak"] == pytest.approx(0.8, abs=1e-3)
    assert figures["settle_ns"] == pytest.approx(150 * np.log(50), rel=0.02)
    assert figures["vout_error_mv"] == pytest.approx(800 * np.exp(-1e-6 / 150e-9), rel=0.05)
    assert figures["ioff_ua"] == pytest.approx(0.2 + 5 * np.exp(-2), rel=0.01)
    assert figures["node_fall_mv"] == pytest.approx(0, abs=0.01)


def test_cycle_second_burst_known_figures():
    print("cycle: the second burst settles twice as slowly as the first and is read on its own edges")
    figures, problem = post.cycle_figures(synthetic_cycle(), slow_fall())
    assert problem is None
    assert figures["settle_second_ns"] == pytest.approx(300 * np.log(50), rel=0.02)
    assert figures["vout_error_second_mv"] == pytest.approx(800 * np.exp(-1e-6 / 300e-9), rel=0.05)
    assert figures["settle_ns"] == pytest.approx(150 * np.log(50), rel=0.02)
    assert figures["vout_error_mv"] == pytest.approx(800 * np.exp(-1e-6 / 150e-9), rel=0.05)


def test_cycle_second_burst_dip():
    print("cycle: a 50 mV dip 8 us into the second burst sets its error and settling only")
    figures, _ = post.cycle_figures(with_bumps(synthetic_cycle(), [(258e-6, 0.75)]), slow_fall())
    assert figures["vout_error_second_mv"] == pytest.approx(50, abs=0.1)
    assert figures["settle_second_ns"] == pytest.approx(8050, abs=2)
    assert figures["settle_ns"] == pytest.approx(150 * np.log(50), rel=0.02)


def test_cycle_second_burst_error_after_one_microsecond():
    print("cycle: a second-burst output still rising 0.9 us after enable is not an error, at 1.1 us it is")
    early = post.cycle_figures(synthetic_cycle(second=(250e-6, 262e-6, 100e-9)), slow_fall())[0]
    late = post.cycle_figures(with_bumps(synthetic_cycle(second=(250e-6, 262e-6, 100e-9)),
                                         [(251.1e-6, 0.78)]), slow_fall())[0]
    assert early["vout_error_second_mv"] == pytest.approx(800 * np.exp(-10), abs=0.05)
    assert late["vout_error_second_mv"] == pytest.approx(20, abs=0.1)


def test_cycle_second_burst_missing():
    print("cycle: a record with one burst, or whose second burst does not end, fails")
    with pytest.raises(MeasureError):
        post.cycle_figures(synthetic_cycle(second=None), slow_fall())
    with pytest.raises(MeasureError):
        post.cycle_figures(synthetic_cycle(second=(295e-6, 310e-6, 300e-9)), slow_fall())


def test_cycle_second_burst_too_short():
    print("cycle: a second burst shorter than the error window fails")
    with pytest.raises(MeasureError):
        post.cycle_figures(synthetic_cycle(second=(250e-6, 250.9e-6, 300e-9)), slow_fall())


def with_dip(record, start, depth, width=10e-6):
    time = record["scale"]
    dip = depth * np.clip(1 - np.abs(time - start - width / 2) / (width / 2), 0, None)
    record["vstore"] = record["vstore"] - dip
    return record


def test_cycle_off_current_two_us_after_the_fall():
    print("cycle: the off current is read 2 us after the disable edge, not at 1 or 4 us")
    figures, _ = post.cycle_figures(synthetic_cycle(off_tail=50e-6), slow_fall())
    assert figures["ioff_ua"] == pytest.approx(0.2 + 50 * np.exp(-2), rel=0.01)
    assert figures["ioff_ua"] < 0.2 + 50 * np.exp(-1.5)
    assert figures["ioff_ua"] > 0.2 + 50 * np.exp(-2.5)


def test_cycle_node_fall_after_the_disable_edge():
    print("cycle: a 15 mV dip 20 us after the disable edge is the node fall")
    rise_after_fall = (1.3 - 1.2) / (300e-6 - 190e-6) * 20e-6
    record = with_dip(synthetic_cycle(), 205e-6, 0.015 + rise_after_fall)
    figures, _ = post.cycle_figures(record, slow_fall())
    assert figures["node_fall_mv"] == pytest.approx(15, abs=0.3)


def test_cycle_node_fall_window():
    print("cycle: dips before the disable edge and past 100 us after it are not read")
    record = with_dip(synthetic_cycle(), 185e-6, 0.05)
    record = with_dip(record, 291e-6, 0.3)
    figures, _ = post.cycle_figures(record, slow_fall())
    assert figures["node_fall_mv"] == pytest.approx(0, abs=0.01)


def test_cycle_record_ends_before_the_node_window():
    print("cycle: a record that ends 60 us after the disable edge fails")
    with pytest.raises(MeasureError):
        post.cycle_figures(synthetic_cycle(stop=250e-6), slow_fall())


def test_cycle_early_end_shows():
    print("cycle: a burst that ends at 1.45 V gives a negative lag and a high disable level")
    figures, _ = post.cycle_figures(synthetic_cycle(vlow=1.45), slow_fall())
    assert figures["vdisable"] == pytest.approx(1.45, abs=1e-3)
    assert figures["lag_mv"] == pytest.approx(-240, abs=2)


def test_cycle_enable_level_on_the_rising_edge():
    print("cycle: EN rises at a 1.65 V node on the way up, not at the 1.2 V disable")
    record = synthetic_cycle()
    time = record["scale"]
    node = np.interp(time, [0, 170e-6, 185e-6, 190e-6, 220e-6], [0.0, 1.55, 1.70, 1.2, 1.3])
    enable_at = time[np.argmax(node >= 1.65)]
    record["vstore"] = node
    second = (time >= 250e-6) & (time < 262e-6)
    record["en"] = np.where((time >= enable_at) & (time < 190e-6) | second, node, 0.0)
    figures, problem = post.cycle_figures(record, slow_fall())
    assert problem is None
    assert figures["venable"] == pytest.approx(1.65, abs=1e-3)
    assert figures["vdisable"] == pytest.approx(1.2, abs=2e-3)


def test_cycle_enable_level_without_a_fall():
    print("cycle: an enable that never ends still gives its level, and a problem")
    record = synthetic_cycle()
    record["en"] = np.where(record["scale"] >= 180e-6, record["vstore"], 0.0)
    figures, problem = post.cycle_figures(record, slow_fall())
    assert problem
    assert figures["venable"] == pytest.approx(1.6, abs=1e-3)
    assert "vout_peak" not in figures


def with_bumps(record, bumps):
    time = record["scale"]
    vout = record["vout"].copy()
    for start, level in bumps:
        vout[(time >= start) & (time < start + 50e-9)] = level
    record["vout"] = vout
    return record


def test_cycle_peak_after_disable():
    print("cycle: an overshoot 0.5 us after the disable edge is the peak")
    record = with_bumps(synthetic_cycle(), [(185e-6, 0.83), (190.5e-6, 0.846)])
    figures, _ = post.cycle_figures(record, slow_fall())
    assert figures["vout_peak"] == pytest.approx(0.846, abs=1e-4)


def test_cycle_peak_worst_in_both_orders():
    print("cycle: the higher of a burst peak and a late peak, in both orders")
    record = with_bumps(synthetic_cycle(), [(185e-6, 0.85), (190.5e-6, 0.83)])
    figures, _ = post.cycle_figures(record, slow_fall())
    assert figures["vout_peak"] == pytest.approx(0.85, abs=1e-4)


def test_cycle_peak_window_ends():
    print("cycle: peaks before the enable and 2 us after the disable are not read")
    record = with_bumps(synthetic_cycle(), [(179e-6, 0.95), (192e-6, 0.9)])
    figures, _ = post.cycle_figures(record, slow_fall())
    assert figures["vout_peak"] == pytest.approx(0.8, abs=1e-3)


def test_cycle_files_missing_or_garbled(tmp_path):
    print("cycle: a cycle file without VOUT or the supply current, or with a garbled VOUT row, fails")
    record = synthetic_cycle()
    ramp = slow_fall()
    rows = np.column_stack([ramp["scale"], ramp["vstore"], ramp["en"]])
    np.savetxt(tmp_path / "slowfall.dat", rows, header="time v(vstore) v(en)", comments="")
    rows = np.column_stack([record["scale"], record["vstore"], record["en"], record["vout"], record["vref"],
                            record["idd"]])[::10]
    header = "time v(vstore) v(en) v(vout) vref idd"
    np.savetxt(tmp_path / "cycle.dat", rows, header=header, comments="")
    figures, problem = post.run("cycle", str(tmp_path))
    assert problem is None and figures["venable"] == pytest.approx(1.6, abs=2e-3)
    np.savetxt(tmp_path / "cycle.dat", rows[:, [0, 1, 2, 4, 5]], header="time v(vstore) v(en) vref idd", comments="")
    with pytest.raises(MeasureError):
        post.run("cycle", str(tmp_path))
    np.savetxt(tmp_path / "cycle.dat", rows[:, :5], header="time v(vstore) v(en) v(vout) vref", comments="")
    with pytest.raises(MeasureError):
        post.run("cycle", str(tmp_path))
    np.savetxt(tmp_path / "cycle.dat", rows, header=header, comments="")
    text = (tmp_path / "cycle.dat").read_text().splitlines()
    text[5000] = text[5000].rsplit(" ", 3)[0] + " 0.8x 0.4 1e-6"
    (tmp_path / "cycle.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        post.run("cycle", str(tmp_path))


def test_cycle_second_rise_in_window():
    print("cycle: a second enable within 20 us of the fall is counted")
    figures, _ = post.cycle_figures(synthetic_cycle(extra_rise=200e-6), slow_fall())
    assert figures["rising_edges"] == 2
    assert figures["falling_edges"] == 2


def test_cycle_record_too_short():
    print("cycle: a record that ends inside the counting window fails")
    with pytest.raises(MeasureError):
        post.cycle_figures(synthetic_cycle(stop=200e-6), slow_fall())


def test_cycle_never_enabled():
    print("cycle: no enable gives counts and a problem")
    record = synthetic_cycle()
    record["en"] = np.zeros_like(record["en"])
    figures, problem = post.cycle_figures(record, slow_fall())
    assert figures == {"rising_edges": 0, "falling_edges": 0}
    assert problem


def test_thresholds_from_ramp():
    print("thresholds: Vhigh and Vlow from a ramp up and down")
    time = np.linspace(0, 6e-3, 60001)
    node = np.interp(time, [0, 0.1e-3, 3e-3, 3.2e-3, 6e-3], [0, 1.45, 1.75, 1.32, 1.08])
    enable = np.where((time > 1.5e-3) & (node > 1.2), node, 0.0)
    enable = np.where((time < 3e-3) & (node < 1.6), 0.0, enable)
    vhigh, vlow = post.threshold_levels({"scale": time, "vstore": node, "en": enable})
    assert vhigh == pytest.approx(1.6, abs=1e-3)
    assert vlow == pytest.approx(1.2, abs=1e-3)


def test_rising_level_on_a_rise_only():
    print("drift: Vhigh from a ramp that only rises, with no falling edge")
    time = np.linspace(0, 3e-3, 30001)
    node = np.interp(time, [0, 0.1e-3, 3e-3], [0, 1.45, 1.75])
    enable = np.where(node > 1.62, node, 0.0)
    assert post.rising_level({"scale": time, "vstore": node, "en": enable}) == pytest.approx(1.62, abs=1e-3)


def test_rising_level_never_enabled():
    print("drift: a ramp that never enables fails")
    time = np.linspace(0, 3e-3, 3001)
    node = np.interp(time, [0, 3e-3], [0, 1.75])
    with pytest.raises(MeasureError):
        post.rising_level({"scale": time, "vstore": node, "en": np.zeros_like(node)})


def drift_ramp(vhigh, vlow=1.2):
    time = np.linspace(0, 3.994e-3, 39941)
    node = np.interp(time, [0, 20e-6, 100e-6, 150e-6, 2350e-6, 2394e-6, 3994e-6],
                     [0, 1.45, 1.45, 1.50, 1.72, 1.28, 1.12])
    rise = time[np.argmax(node > vhigh)]
    enable = np.where(time >= rise, node, 0.0)
    if vlow is not None:
        fall = time[(time > 2394e-6) & (node < vlow)][0]
        enable = np.where(time >= fall, 0.0, enable)
    return {"scale": time, "vstore": node, "en": enable}


def write_drift_ramp(directory, temperature, vhigh, vlow=1.2):
    record = drift_ramp(vhigh, vlow)
    rows = np.column_stack([record["scale"], record["vstore"], record["en"]])
    np.savetxt(directory / f"drift_{temperature}c.dat", rows, header="time v(vstore) v(en)", comments="")


def drift_from_files(directory, levels, vlow_levels=None):
    for temperature, vhigh in levels.items():
        write_drift_ramp(directory, temperature, vhigh, (vlow_levels or {}).get(temperature, 1.2))
    figures, problem = post.run("drift", str(directory))
    assert problem is None
    return figures


def test_drift_bowed_curve(tmp_path):
    print("drift: a bowed curve whose ends are equal still drifts")
    figures = drift_from_files(tmp_path, {0: 1.600, 27: 1.612, 70: 1.600})
    assert figures["vhigh_0c"] == pytest.approx(1.600, abs=1e-4)
    assert figures["vhigh_27c"] == pytest.approx(1.612, abs=1e-4)
    assert figures["vhigh_70c"] == pytest.approx(1.600, abs=1e-4)
    assert figures["vhigh_drift_mv"] == pytest.approx(12, abs=0.2)


@pytest.mark.parametrize("levels", [{0: 1.600, 27: 1.610, 70: 1.625}, {0: 1.625, 27: 1.610, 70: 1.600}])
def test_drift_either_direction(tmp_path, levels):
    print(f"drift: Vhigh of {levels} gives 25 mV whichever end is higher")
    assert drift_from_files(tmp_path, levels)["vhigh_drift_mv"] == pytest.approx(25, abs=0.2)


def test_drift_vlow_at_each_temperature(tmp_path):
    print("drift: Vlow on the fall at each temperature, apart from Vhigh on the rise")
    figures = drift_from_files(tmp_path, {0: 1.600, 27: 1.605, 70: 1.610}, {0: 1.190, 27: 1.200, 70: 1.215})
    assert figures["vlow_0c"] == pytest.approx(1.190, abs=1e-4)
    assert figures["vlow_27c"] == pytest.approx(1.200, abs=1e-4)
    assert figures["vlow_70c"] == pytest.approx(1.215, abs=1e-4)
    assert figures["vhigh_27c"] == pytest.approx(1.605, abs=1e-4)
    assert figures["vhigh_drift_mv"] == pytest.approx(10, abs=0.2)


def test_drift_without_a_fall(tmp_path):
    print("drift: an EN that never falls keeps the Vhigh figures and gives a problem")
    write_drift_ramp(tmp_path, 0, 1.600)
    write_drift_ramp(tmp_path, 27, 1.605, vlow=None)
    write_drift_ramp(tmp_path, 70, 1.610)
    figures, problem = post.run("drift", str(tmp_path))
    assert problem and "27 C" in problem
    assert figures["vhigh_drift_mv"] == pytest.approx(10, abs=0.2)
    assert "vlow_27c" not in figures


def test_drift_garbled_file(tmp_path):
    print("drift: a garbled row in one temperature's file fails")
    for temperature in post.DRIFT_TEMPERATURES_C:
        write_drift_ramp(tmp_path, temperature, 1.600)
    path = tmp_path / "drift_70c.dat"
    text = path.read_text().splitlines()
    text[30000] = text[30000].rsplit(" ", 1)[0] + " 1.2.0"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        post.run("drift", str(tmp_path))


def test_drift_missing_temperature(tmp_path):
    print("drift: a temperature without its waveform file fails")
    write_drift_ramp(tmp_path, 0, 1.600)
    write_drift_ramp(tmp_path, 70, 1.610)
    with pytest.raises(MeasureError):
        post.run("drift", str(tmp_path))


def test_drift_no_temperature():
    print("drift: no temperature at all fails")
    with pytest.raises(MeasureError):
        post.drift_figures({})


def test_early_edges_counts_below_limit():
    print("startup: an enable at 1.0 V is early, one at 1.6 V is not")
    time = np.linspace(0, 1e-3, 10001)
    node = 1.8 * time / time[-1]
    enable = np.where(((node > 1.0) & (node < 1.1)) | (node > 1.6), node, 0.0)
    assert post.early_edges({"scale": time, "vstore": node, "en": enable}) == 1


def test_unknown_bench(tmp_path):
    print("post: an unknown bench fails")
    with pytest.raises(MeasureError):
        post.run("nobench", str(tmp_path))
    with pytest.raises(MeasureError):
        post.run("cycle", str(tmp_path))


def test_second_burst():
    print("recharge: output before and after the second enable")
    time = np.linspace(0, 5e-3, 50001)
    node = np.full_like(time, 1.5)
    enable = np.where((time > 1e-3) & (time < 1.1e-3) | (time > 4e-3), node, 0.0)
    vout = np.where(enable > 0, 0.8, 0.02)
    vout[(time > 4.0005e-3) & (time < 4.0008e-3)] = 0.86
    figures = post.second_burst({"scale": time, "vstore": node, "en": enable, "vout": vout})
    assert figures["vout_before_mv"] == pytest.approx(20)
    assert figures["vout_peak"] == pytest.approx(0.86)


def test_second_burst_missing():
    print("recharge: one enable only fails")
    time = np.linspace(0, 5e-3, 5001)
    node = np.full_like(time, 1.5)
    enable = np.where(time > 1e-3, node, 0.0)
    with pytest.raises(MeasureError):
        post.second_burst({"scale": time, "vstore": node, "en": enable, "vout": enable})
