"""Yield record tests"""

import importlib.util
import re
from pathlib import Path

import pytest

from test_model_sampling import parameters
from yelgate import model, model_bench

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


# sigma interval
def test_sigma_bounds_of_30_samples():
    low, high = record.sigma_bounds(30)
    print(f"yield: a sigma of 30 samples lies within {low:.4f} to {high:.4f} times, 95%")
    assert low == pytest.approx(0.796, abs=5e-4)
    assert high == pytest.approx(1.344, abs=5e-4)


def test_sigma_bounds_narrow_with_more_samples():
    print("yield: 300 samples give a narrower sigma interval than 30")
    low, high = record.sigma_bounds(300)
    assert record.sigma_bounds(30)[0] < low < 1 < high < record.sigma_bounds(30)[1]


def test_scaling_reaches_every_sigma_and_nothing_else():
    print("yield: scaling multiplies each block sigma and leaves the centres, noise and correlation alone")
    p = parameters(offset_correlation=0.5)
    wider = record.scaled(p, 2.0)
    for name in p.__dataclass_fields__:
        factor = 2.0 if name.endswith(("_sigma", "_sigma_mv")) else 1.0
        if name != "corner":
            assert getattr(wider, name) == pytest.approx(factor * getattr(p, name)), name


def test_yield_is_higher_at_the_low_sigma_bound():
    print("yield: the tight end of the sigma interval gives the higher yield")
    p = parameters(vref_sigma_mv=8.0)
    share, (bottom, top), tight, loose = record.corner_yields(p, 30, 100_000, 1)
    print(f"yield: {loose * 100:.3f}% < {share * 100:.3f}% < {tight * 100:.3f}%")
    assert bottom <= share <= top
    assert loose < bottom and tight > top


# parameter files
def test_the_committed_parameters_name_their_commit_and_sample_count():
    print("yield: doc/yield_parameters.csv holds every corner, its commit and 30 samples")
    saved, made_on, count = record.saved_parameters(record.PARAMETERS, record.CORNERS, 0)
    assert [p.corner for p in saved] == list(record.CORNERS)
    assert re.fullmatch(r"commit [0-9a-f]{7,40}, tree clean", made_on)
    assert count == 30


def test_a_stamp_survives_a_file(tmp_path):
    print("yield: the commit and the sample count written under the title line are read back")
    path = tmp_path / "parameters.csv"
    model.save_parameters(path, [parameters()])
    record.stamp_parameters(path, "commit 1234abc, tree clean", 12)
    saved, made_on, count = record.saved_parameters(path, ["tt"], 30)
    assert saved == [parameters()]
    assert made_on == "commit 1234abc, tree clean"
    assert count == 12


def test_a_file_without_a_stamp_says_so(tmp_path):
    print("yield: a parameter file without its commit reads as an unknown commit")
    path = tmp_path / "parameters.csv"
    model.save_parameters(path, [parameters()])
    _, made_on, count = record.saved_parameters(path, ["tt"], 30)
    assert "unknown" in made_on and count == 30


def test_a_missing_parameter_file_fails(tmp_path):
    print("yield: --report-only without a parameter file fails")
    with pytest.raises(model_bench.BenchError, match="missing"):
        record.saved_parameters(tmp_path / "none.csv", ["tt"], 30)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("0.4,", "0.4x,", 1),
    lambda text: "\n".join(line.rsplit(",", 1)[0] for line in text.splitlines()),
    lambda text: text.replace("tt,", "typical,", 1),
    lambda text: text.replace("# samples: 12", "# samples: twelve"),
    lambda text: text.replace("# samples: 12", "# samples: 1"),
    lambda text: "",
])
def test_a_garbled_parameter_file_fails(tmp_path, garble):
    path = tmp_path / "parameters.csv"
    model.save_parameters(path, [parameters()])
    record.stamp_parameters(path, "commit 1234abc, tree clean", 12)
    path.write_text(garble(path.read_text()))
    print(f"yield: a garbled parameter file fails, starting {path.read_text()[:60]!r}")
    with pytest.raises(model_bench.BenchError):
        record.saved_parameters(path, ["tt"], 30)


# record
def test_the_record_names_both_commits_and_the_sigma_range():
    print("yield: the record names the commit of the parameters and its own, and the yield range")
    text = record.report([parameters(vref_sigma_mv=8.0)], 30, 20_000, 1, "python3 scripts/yield.py --report-only",
                         "commit 1234abc, tree clean", "commit 5678def, with uncommitted changes")
    assert "1234abc" in text and "5678def, with uncommitted changes" in text
    assert "0.796" in text and "1.344" in text
    assert "20,000 parts" in text
