"""Yield record tests"""

import importlib.util
from pathlib import Path

import pytest

from yelgate import model_bench

SPEC = importlib.util.spec_from_file_location("yield_record", Path(__file__).parent.parent / "scripts" / "yield.py")
record = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(record)

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1 method=gear klu
.temp 27
"""

NOMINAL = {"vref_high": 0.4, "vref_low": 0.4, "taph_ratio": 0.25, "tapl_ratio": 1 / 3, "offset_sleep_mv": 0.5,
           "offset_burst_mv": -0.4, "comparator_delay_ns": 40.0, "noise_estimate_uv": 60.0}


def test_mismatch_header_swaps_the_five_corner_libraries_and_the_seed():
    print("yield: a mismatch header has five _mismatch sections and the sample's seed")
    text = record.mismatch_header(HEADER, 7)
    assert text.count("_mismatch") == 5
    assert "dio_tt\n" in text
    assert "seed=7 " in text and "seed=1 " not in text


def test_a_header_without_its_libraries_fails():
    print("yield: a header that lost a corner library fails")
    with pytest.raises(model_bench.BenchError):
        record.mismatch_header(HEADER.replace(".lib /kit/models/cornerHBT.lib hbt_typ\n", ""), 2)


def test_a_header_without_a_seed_fails():
    print("yield: a header without a seed option fails")
    with pytest.raises(model_bench.BenchError):
        record.mismatch_header(HEADER.replace("seed=1 ", ""), 2)


def test_sigmas_come_from_the_samples_and_the_centre_from_the_nominal_run():
    print("yield: sample sigmas of a known spread, offsets in both signs")
    samples = [{"vref_high": 0.4 + step * 2e-3, "taph_ratio": 0.25 * (1 + step * 1e-3), "tapl_ratio": 1 / 3,
                "offset_mv": 3.0 * step, "burst_offset_mv": -2.0 * step} for step in (-1, 0, 1)]
    p = record.corner_parameters("tt", NOMINAL, samples)
    assert p.vref == 0.4 and p.offset_sleep_mv == 0.5 and p.delay_ns == 40.0
    assert p.vref_sigma_mv == pytest.approx(2.0)
    assert p.taph_sigma == pytest.approx(1e-3)
    assert p.offset_sleep_sigma_mv == pytest.approx(3.0)
    assert p.offset_burst_sigma_mv == pytest.approx(2.0)
    assert p.offset_correlation == pytest.approx(-1.0)


def test_a_nominal_run_missing_a_figure_fails(tmp_path):
    print("yield: a model_blocks log without the noise estimate fails")
    (tmp_path / "command.log").write_text("vref = 0.4\ntaph_ratio = 0.25\n")
    with pytest.raises(model_bench.BenchError, match="noise_estimate_uv"):
        record.nominal_figures(tmp_path)
