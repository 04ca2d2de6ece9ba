"""Tests of the datasheet script's readers."""

import importlib.util
import re
import sys
import types
from pathlib import Path

import numpy as np
import pytest

import yelgate

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "datasheet.py"
specification = importlib.util.spec_from_file_location("datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(specification)
specification.loader.exec_module(datasheet)

HEADER = "row,where,value,unit,netlist\n"


def output_folder(path, rows, runs=()):
    (path / "spec").mkdir(parents=True)
    (path / "spec" / "values.csv").write_text(HEADER + "".join(line + "\n" for line in rows))
    for run in runs:
        (path / "spec" / run).mkdir(parents=True)
    return path


def test_run_names():
    print("datasheet: run folder names split into corner and point")
    assert datasheet.split_run_name("ss_cold_iload_20u_vdd_1.1") == ("ss_cold", {"iload": "20u", "vdd": "1.1"})
    assert datasheet.split_run_name("ff_hot") == ("ff_hot", {})
    assert datasheet.split_run_name("tt_sample_12") == ("tt", {"sample": "12"})
    assert datasheet.split_run_name("tt_iload") is None
    assert datasheet.split_run_name("slow_cold") is None


def test_rows_and_runs_by_point(tmp_path):
    print("datasheet: a row and a run are found by corner and point, in any order of parameters")
    folder = output_folder(tmp_path / "a", ["ldo_vout,tt iload=20u vdd=1.1,0.797,V,schematic",
                                            "ldo_vout,tt iload=200u vdd=1.1,0.796,V,schematic"],
                           ["ldo/tt_iload_200u_vdd_1.4", "ldo/tt_iload_20u_vdd_1.4"])
    runs = datasheet.Runs([folder])
    assert runs.row("ldo_vout", "tt", vdd=1.1, iload="200u") == (0.796, "V", "schematic")
    assert runs.run("ldo", "tt", vdd=1.4, iload="20u").name == "tt_iload_20u_vdd_1.4"
    with pytest.raises(datasheet.DataError):
        runs.row("ldo_vout", "ss_cold", vdd=1.1, iload="200u")
    with pytest.raises(datasheet.DataError):
        runs.run("ldo", "tt", vdd=1.8, iload="20u")


def test_earlier_folder_wins(tmp_path):
    print("datasheet: the first folder takes precedence and a later one fills in what it lacks")
    first = output_folder(tmp_path / "first", ["vhigh_drift,tt,0.66,mV,schematic"], ["drift/tt"])
    second = output_folder(tmp_path / "second", ["vhigh_drift,tt,0.99,mV,schematic",
                                                 "vhigh_drift,ff_hot,1.1,mV,schematic"],
                           ["drift/tt", "drift/ff_hot"])
    runs = datasheet.Runs([first, second])
    assert runs.row("vhigh_drift", "tt")[0] == 0.66
    assert runs.row("vhigh_drift", "ff_hot")[0] == 1.1
    assert runs.run("drift", "tt").parent.parent.parent == first
    assert runs.run("drift", "ff_hot").parent.parent.parent == second
    runs = datasheet.Runs([second, first])
    assert runs.row("vhigh_drift", "tt")[0] == 0.99


def test_mismatch_samples(tmp_path):
    print("datasheet: every sample that the sigma row counts is read, and a missing one fails")
    folder = output_folder(tmp_path / "a", ['vhigh_sigma,"tt, sigma of 3 samples",0.0247,V,schematic',
                                            "vhigh,tt,1.60,V,schematic"],
                           ["thresholds/tt", "thresholds/tt_sample_1", "thresholds/tt_sample_2",
                            "thresholds/tt_sample_3"])
    for number, vhigh in ((1, 1.57), (2, 1.62), (3, 1.60)):
        (folder / "spec" / "thresholds" / f"tt_sample_{number}" / "post.log").write_text(
            f"post: reading thresholds waveforms\nvhigh = {vhigh}\nvlow = 1.2\n")
    runs = datasheet.Runs([folder])
    assert runs.row("vhigh", "tt")[0] == 1.60
    count = runs.sample_count("vhigh_sigma", "tt")
    assert count == 3
    assert list(runs.samples("thresholds", "vhigh", "tt", count)) == [1.57, 1.62, 1.60]
    with pytest.raises(datasheet.DataError):
        runs.sample_count("vhigh_sigma", "ff_hot")
    (folder / "spec" / "thresholds" / "tt_sample_2" / "post.log").unlink()
    with pytest.raises(datasheet.DataError):
        runs.samples("thresholds", "vhigh", "tt", count)


@pytest.mark.parametrize("text", ["row,where,value,unit\nvhigh,tt,1.6,V\n",
                                  HEADER + "vhigh,tt,1.6x,V,extracted\n",
                                  HEADER + "vhigh,tt,,V,extracted\n",
                                  HEADER + "vhigh,tt,nan,V,extracted\n"])
def test_values_garbled(tmp_path, text):
    print(f"datasheet: a values.csv of {text!r} fails")
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(text)
    with pytest.raises(datasheet.DataError):
        datasheet.Runs([tmp_path])


def test_values_missing(tmp_path):
    print("datasheet: a folder without values.csv fails")
    with pytest.raises(datasheet.DataError):
        datasheet.Runs([tmp_path])


def test_post_log_figures(tmp_path):
    print("datasheet: figures are read from a post log, and a missing or garbled one fails")
    log = tmp_path / "post.log"
    log.write_text("post: reading drift waveforms in x\nvhigh_0c = 1.59887\nvlow_0c = 1.19631\n")
    assert datasheet.read_figures(log, ["vlow_0c", "vhigh_0c"]) == {"vlow_0c": 1.19631, "vhigh_0c": 1.59887}
    with pytest.raises(datasheet.DataError):
        datasheet.read_figures(log, ["vlow_27c"])
    log.write_text("vhigh_0c = 1.59887\nvlow_0c = 1.19.631\n")
    with pytest.raises(datasheet.DataError):
        datasheet.read_figures(log, ["vhigh_0c"])
    log.write_text("vhigh_0c = 1.59887\nTimestep too small\n")
    with pytest.raises(datasheet.DataError):
        datasheet.read_figures(log, ["vhigh_0c"])
    with pytest.raises(datasheet.DataError):
        datasheet.read_figures(tmp_path / "none.log", ["vhigh_0c"])


def test_model_missing(monkeypatch):
    print("datasheet: without yelgate.model the histogram step fails and names --skip-model")
    monkeypatch.delattr(yelgate, "model", raising=False)
    monkeypatch.setitem(sys.modules, "yelgate.model", None)
    with pytest.raises(datasheet.DataError, match="--skip-model"):
        datasheet.model_vhigh()


def fake_model(monkeypatch, **functions):
    module = types.ModuleType("yelgate.model")
    for name, function in functions.items():
        setattr(module, name, function)
    monkeypatch.setitem(sys.modules, "yelgate.model", module)
    monkeypatch.setattr(yelgate, "model", module, raising=False)


def test_model_without_sample_function(monkeypatch):
    print("datasheet: a model without sample_vhigh fails")
    fake_model(monkeypatch, load_parameters=lambda path: {})
    with pytest.raises(datasheet.DataError, match="sample_vhigh"):
        datasheet.model_vhigh()


@pytest.mark.parametrize("scale", [1.0, 1e3])
def test_model_samples_in_volts(monkeypatch, tmp_path, scale):
    print(f"datasheet: model samples scaled by {scale:g} are {'taken' if scale == 1 else 'refused'}")
    parameters = tmp_path / "yield_parameters.csv"
    parameters.write_text("name,value\n")
    monkeypatch.setattr(datasheet, "MODEL_PARAMETERS", parameters)
    generator = np.random.default_rng(1)
    fake_model(monkeypatch, load_parameters=lambda path: {"tt": path},
               sample_vhigh=lambda params, count, seed: scale * generator.normal(1.6, 0.02, count))
    if scale == 1.0:
        assert datasheet.model_vhigh().mean() == pytest.approx(1.6, abs=1e-3)
    else:
        with pytest.raises(datasheet.DataError):
            datasheet.model_vhigh()


def test_main_fails_on_empty_folder(tmp_path, monkeypatch, capsys):
    print("datasheet: an empty output folder exits non-zero with a message, and writes nothing")
    monkeypatch.setattr(datasheet, "IMAGES", tmp_path / "img")
    output_folder(tmp_path / "run", [])
    assert datasheet.main([str(tmp_path / "run"), "--skip-model"]) == 1
    assert "no cycle run" in capsys.readouterr().err
    assert not (tmp_path / "img").exists()


def test_yield_table_follows_the_record():
    print("datasheet: the yield of each corner and its range are those of doc/yield.rst")
    root = SCRIPT.parent.parent
    record = (root / "doc" / "yield.rst").read_text()
    sheet = (root / "doc" / "datasheet.rst").read_text()
    rows = re.findall(r"^\| (\w+) +\| ([\d.]+%) +\| [^|]+\| ([\d.]+%) +\| ([\d.]+%) +\|$", record, re.MULTILINE)
    assert [row[0] for row in rows] == list(datasheet.CORNERS)
    for corner, share, tight, loose in rows:
        assert f"   * - {corner}\n     - {share}\n     - {tight} to {loose}\n" in sheet, corner
