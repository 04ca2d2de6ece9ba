"""Threshold model tests"""

import math

import numpy as np
import pytest

from yelgate import model, model_bench

NOMINAL = model.Parameters(corner="tt", vref=0.400, vref_low=0.400, taph=0.25, tapl=1 / 3,
                           offset_sleep_mv=0.0, offset_burst_mv=0.0, delay_ns=50.0, noise_uv=0.0)


def with_values(**changes):
    values = {name: getattr(NOMINAL, name) for name in NOMINAL.__dataclass_fields__}
    values.update(changes)
    return model.Parameters(**values)


# known answers
def test_vhigh_is_vref_over_sleep_tap():
    assert model.vhigh(NOMINAL) == pytest.approx(1.600, abs=1e-9)


def test_sleep_offset_adds_four_times_at_the_node():
    assert model.vhigh(with_values(offset_sleep_mv=2.0)) == pytest.approx(1.608, abs=1e-9)
    assert model.vhigh(with_values(offset_sleep_mv=-2.0)) == pytest.approx(1.592, abs=1e-9)


def test_vlow_is_vref_over_burst_tap_less_the_fall_in_one_delay():
    assert model.vlow(NOMINAL) == pytest.approx(1.200, abs=1e-9)
    assert model.vlow(with_values(offset_burst_mv=-3.0)) == pytest.approx(1.191, abs=1e-9)
    assert model.vlow(NOMINAL, 0.180) == pytest.approx(1.191, abs=1e-9)


def test_vhigh_sigma_adds_block_sigmas_in_quadrature():
    p = with_values(vref_sigma_mv=3.0, offset_sleep_sigma_mv=4.0)
    assert model.vhigh_sigma(p) == pytest.approx(0.020, rel=1e-9)
    p = with_values(taph_sigma=0.01)
    assert model.vhigh_sigma(p) == pytest.approx(0.016, rel=1e-9)


def test_noise_is_referred_through_the_tap():
    assert model.vhigh_noise(with_values(noise_uv=100.0)) == pytest.approx(400e-6, rel=1e-9)


def test_samples_follow_the_first_order_sigma():
    p = with_values(vref_sigma_mv=3.0, offset_sleep_sigma_mv=4.0, offset_burst_sigma_mv=2.0)
    high, low = model.sample(p, 200_000, seed=1)
    assert np.mean(high) == pytest.approx(1.600, abs=0.5e-3)
    assert np.std(high) == pytest.approx(0.020, rel=0.02)
    assert np.std(low) == pytest.approx(3 * math.hypot(3.0, 2.0) * 1e-3, rel=0.02)


def test_samples_repeat_with_their_seed():
    p = with_values(vref_sigma_mv=3.0)
    assert np.array_equal(model.sample_vhigh(p, 100, 7), model.sample_vhigh(p, 100, 7))
    assert not np.array_equal(model.sample_vhigh(p, 100, 7), model.sample_vhigh(p, 100, 8))


# yield
def test_yield_is_whole_for_a_centred_tight_part():
    share, (low, high) = model.yield_fraction(with_values(vref_sigma_mv=1.0), 1000, seed=1)
    assert share == 1.0
    assert low > 0.99


def test_yield_is_nil_for_a_part_outside_the_window():
    share, _ = model.yield_fraction(with_values(vref=0.45, vref_sigma_mv=1.0), 1000, seed=1)
    assert share == 0.0


def test_yield_counts_each_limit():
    assert model.in_limits([1.60, 1.71, 1.49, 1.60, 1.50], [1.20, 1.20, 1.20, 1.28, 1.19]).tolist() == [
        True, False, False, False, False]


# worst
@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_largest_magnitude_in_either_order(order):
    values = [("tt", 2.0), ("ss_cold", -7.5), ("ff_hot", 5.0)][::order]
    assert model.worst(values, key=lambda item: item[1]) == ("ss_cold", -7.5)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        model.worst([], key=abs)


# parameter files
def test_parameters_survive_a_file(tmp_path):
    path = tmp_path / "parameters.csv"
    model.save_parameters(path, [NOMINAL, with_values(corner="ff_hot", vref=0.41)])
    loaded = model.load_parameters(path)
    assert loaded["tt"] == NOMINAL
    assert loaded["ff_hot"].vref == 0.41


def test_a_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.csv"
    model.save_parameters(path, [NOMINAL])
    text = path.read_text().replace("0.4,", "0.4x,", 1)
    path.write_text(text)
    with pytest.raises(ValueError, match="not a number"):
        model.load_parameters(path)


def test_a_parameter_file_missing_a_column_fails(tmp_path):
    path = tmp_path / "parameters.csv"
    model.save_parameters(path, [NOMINAL])
    lines = [",".join(line.split(",")[:-1]) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        model.load_parameters(path)


# bench output
def test_figures_are_read_from_a_log():
    text = "Doing analysis\nvref = 0.40012\noffset_mv=-1.5e+00\nnoise_uv = nan\n"
    figures = model_bench.parse_figures(text)
    assert figures["vref"] == pytest.approx(0.40012)
    assert figures["offset_mv"] == pytest.approx(-1.5)


def test_a_log_with_an_error_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.check_log("deck", "vref = 0.4\nError: measure  ttrip  failed\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.check_log("deck", "doAnalyses: TRAN:  Timestep too small; time = 1e-6\n")


def test_missing_figures_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(model_bench, "simulate", lambda *args: (tmp_path, "vref = 0.4\n"))
    with pytest.raises(model_bench.BenchError, match="taph_ratio"):
        model_bench.block_figures("divider", tmp_path, "header", "netlist")


def test_a_figure_that_is_not_finite_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(model_bench, "simulate", lambda *args: (tmp_path, "noise_uv = nan\n"))
    with pytest.raises(model_bench.BenchError, match="not finite"):
        model_bench.block_figures("noise", tmp_path, "header", "netlist", {"ibias_vhigh": 1e-8})


def test_the_bench_needs_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(model_bench.BenchError):
        model_bench.main([])
