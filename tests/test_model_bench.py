"""Model testbench tests"""

import numpy as np
import pytest

from yelgate import model, model_bench
from yelgate.measure import MeasureError

# model Vhigh 1.6040 V, 0.4010 V at the tap
PARAMETERS = model.Parameters(corner="tt", vref=0.4004, vref_low=0.3990, taph=0.25, tapl=1 / 3,
                              offset_sleep_mv=0.6, offset_burst_mv=-0.4, delay_ns=40.0, noise_uv=60.0)

BLOCK_LOGS = {
    "reference": ("vref = 0.3999\nvref_high = 0.4004\nvref_low = 0.3990\n"
                  "ibias_vdd = 1.05e-08\nibias_vhigh = 1.07e-08\nibias_vlow = 1.03e-08\n"),
    "divider": "taph_ratio = 0.25\ntapl_ratio = 0.3333333333\n",
    "comparator": "offset_mv = 0.6\nburst_offset_mv = -0.4\ndelay_ns = 40.0\n",
    "noise": "noise_uv = 60.0\n",
}


def ramp_record(edge_s=1e-3):
    """A node ramp at 0.1 mV/us, EN crossing mid-rail at edge_s, where the node is at 1.6000 V.

    SENSE is 0.4002 V and VREF 0.3998 V 0.5 us before the edge, and SENSE jumps by 30 mV
    from 0.2 us before it, as when the divider passes the burst tap.
    """
    time = np.linspace(0.0, 2e-3, 20001)
    node = 1.600 + (time - edge_s) * 100.0
    enable = node * np.clip((time - edge_s) / 0.4e-6 + 0.5, 0.0, 1.0)
    sense = 0.4002 + (time - edge_s + 0.5e-6) * 25.0 + np.where(time > edge_s - 0.2e-6, 0.030, 0.0)
    vref = 0.3998 + (time - edge_s + 0.5e-6) * 1.0
    return {"scale": time, "vstore": node, "en": enable, "sense": sense, "vref": vref}


# error arithmetic
def test_a_model_above_the_transistors_gives_a_positive_error():
    print("model bench: model 1.6040 V against 1.6000 V on the ramp")
    errors = model_bench.vhigh_errors(PARAMETERS, 1.6000, 0.4010)
    assert errors["vhigh_signed_error_mv"] == pytest.approx(4.0, abs=1e-9)
    assert errors["vhigh_error_mv"] == pytest.approx(4.0, abs=1e-9)


def test_a_model_below_the_transistors_gives_a_negative_signed_error_and_a_positive_magnitude():
    print("model bench: model 1.6040 V against 1.6100 V on the ramp")
    errors = model_bench.vhigh_errors(PARAMETERS, 1.6100, 0.4010)
    assert errors["vhigh_signed_error_mv"] == pytest.approx(-6.0, abs=1e-9)
    assert errors["vhigh_error_mv"] == pytest.approx(6.0, abs=1e-9)


def test_the_tap_residual_is_vref_plus_the_sleep_offset_less_sense():
    print("model bench: 0.4004 V + 0.6 mV at the tap against SENSE at 0.4002 V")
    errors = model_bench.vhigh_errors(PARAMETERS, 1.6000, 0.4002)
    assert errors["vhigh_tap_residual_mv"] == pytest.approx(0.8, abs=1e-9)
    errors = model_bench.vhigh_errors(PARAMETERS, 1.6000, 0.4013)
    assert errors["vhigh_tap_residual_mv"] == pytest.approx(-0.3, abs=1e-9)


def test_vhigh_takes_the_vref_of_the_vhigh_level_and_vlow_that_of_the_vlow_level():
    print("model bench: VREF of each node level goes to its own threshold")
    assert model.vhigh(PARAMETERS) == pytest.approx((0.4004 + 0.6e-3) / 0.25, abs=1e-12)
    assert model.vlow(PARAMETERS) == pytest.approx((0.3990 - 0.4e-3) * 3, abs=1e-12)


# edge of the ramp
def test_levels_are_read_at_the_rising_enable_edge_and_sense_ahead_of_it():
    print("model bench: node and VREF at an EN edge at 1 ms, node and SENSE 0.5 us earlier")
    levels = model_bench.edge_levels(ramp_record())
    assert levels["vhigh_transistor"] == pytest.approx(1.600, abs=2e-6)
    assert levels["vref_at_edge"] == pytest.approx(0.3998 + 0.5e-6, abs=1e-7)
    assert levels["vhigh_before_edge"] == pytest.approx(1.600 - 50e-6, abs=2e-6)
    assert levels["sense_before_edge"] == pytest.approx(0.4002, abs=1e-6)


def test_a_ramp_without_an_enable_edge_fails():
    print("model bench: a ramp on which EN never rose")
    record = ramp_record()
    record["en"] = np.zeros_like(record["scale"])
    with pytest.raises(MeasureError, match="EN never rose"):
        model_bench.edge_levels(record)


# block figures
def test_block_figures_map_onto_the_parameters(monkeypatch, tmp_path):
    print("model bench: block logs give the parameters of the corner")
    monkeypatch.setattr(model_bench, "simulate", lambda name, *args: (tmp_path, BLOCK_LOGS[name]))
    figures = {}
    for name in model_bench.BLOCK_BENCHES:
        figures.update(model_bench.block_figures(name, tmp_path, "header", "netlist", figures))
    p = model_bench.parameters("tt", figures)
    assert p.vref == 0.4004 and p.vref_low == 0.3990
    assert model.vhigh(p) == pytest.approx(1.6040, abs=1e-9)


def test_a_reference_log_without_the_vlow_level_fails(monkeypatch, tmp_path):
    print("model bench: a reference log without vref_low")
    monkeypatch.setattr(model_bench, "simulate", lambda *args: (tmp_path, "vref = 0.4\nvref_high = 0.4004\n"))
    with pytest.raises(model_bench.BenchError, match="vref_low"):
        model_bench.block_figures("reference", tmp_path, "header", "netlist")


def test_a_garbled_figure_is_not_read_and_fails_as_missing(monkeypatch, tmp_path):
    print("model bench: a comparator log with a garbled offset")
    assert "offset_mv" not in model_bench.parse_figures("offset_mv = 0.6x\n")
    log = "offset_mv = 0.6x\nburst_offset_mv = -0.4\ndelay_ns = 40.0\n"
    monkeypatch.setattr(model_bench, "simulate", lambda *args: (tmp_path, log))
    bias = {"ibias_vdd": 1e-8, "ibias_vhigh": 1e-8, "ibias_vlow": 1e-8}
    with pytest.raises(model_bench.BenchError, match="offset_mv"):
        model_bench.block_figures("comparator", tmp_path, "header", "netlist", bias)


# bias settings
def test_the_comparator_takes_the_reference_unit_currents(monkeypatch, tmp_path):
    print("model bench: the comparator deck runs at the unit currents of the reference log")
    seen = {}

    def simulate(name, bench, folder, header, netlist, settings=None):
        seen[name] = settings
        return folder, BLOCK_LOGS[name]

    monkeypatch.setattr(model_bench, "simulate", simulate)
    figures = {}
    for name in model_bench.BLOCK_BENCHES:
        figures.update(model_bench.block_figures(name, tmp_path, "header", "netlist", figures))
    assert seen["comparator"] == {"ibias_vdd": 1.05e-8, "ibias_vhigh": 1.07e-8, "ibias_vlow": 1.03e-8}
    assert seen["noise"] == {"ibias_vhigh": 1.07e-8}
    assert not seen["reference"] and not seen["divider"]


def test_the_comparator_without_the_reference_figures_fails(monkeypatch, tmp_path):
    print("model bench: the comparator deck before the reference deck")
    monkeypatch.setattr(model_bench, "simulate", lambda name, *args: (tmp_path, BLOCK_LOGS[name]))
    with pytest.raises(model_bench.BenchError, match="ibias_vhigh"):
        model_bench.block_figures("comparator", tmp_path, "header", "netlist", {"ibias_vdd": 1e-8, "ibias_vlow": 1e-8})


def test_the_bias_is_written_into_the_deck_parameters():
    print("model bench: the bias line of a deck takes the given currents, in place of the hand values")
    lines = [".param vhi=1.6", ".param ibias_vdd=10.5n ibias_vhigh=10.5n ibias_vlow=10.5n", "Ib pb 0 {ibias}"]
    result = model_bench.set_parameters(lines, {"ibias_vhigh": 1.234e-8, "ibias_vlow": 9.5e-9}, "deck")
    assert result[1] == ".param ibias_vdd=10.5n ibias_vhigh=1.234e-08 ibias_vlow=9.5e-09"
    assert result[0] == lines[0] and result[2] == lines[2]
    with pytest.raises(model_bench.BenchError, match="ibias_vdd"):
        model_bench.set_parameters(lines[:1], {"ibias_vdd": 1e-8}, "deck")


# whole bench
def test_the_bench_prints_the_errors_of_its_ramp(monkeypatch, tmp_path, capsys):
    print("model bench: block logs and a ramp at 1.6000 V, SENSE 0.4002 V before the edge")

    def simulate(name, bench, folder, header, netlist, settings=None):
        if name != "ramp":
            return folder, BLOCK_LOGS[name]
        where = folder / name
        where.mkdir()
        record = ramp_record()
        columns = ["time", "v(vstore)", "v(en)", "sense", "vref"]
        data = np.column_stack([record[key] for key in ("scale", "vstore", "en", "sense", "vref")])
        np.savetxt(where / "model_ramp.dat", data, header=" ".join(columns), comments="")
        return where, ""

    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "header", "SIGNOFF_NETLIST": "netlist",
                        "SIGNOFF_CORNER": "tt"}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(model_bench, "simulate", simulate)
    assert model_bench.main([]) == 0
    figures = model_bench.parse_figures(capsys.readouterr().out)
    assert figures["vhigh_model"] == pytest.approx(1.6040, abs=1e-5)
    assert figures["vhigh_transistor"] == pytest.approx(1.6000, abs=1e-5)
    assert figures["vhigh_signed_error_mv"] == pytest.approx(4.0, abs=0.03)
    assert figures["vhigh_error_mv"] == pytest.approx(4.0, abs=0.03)
    assert figures["vhigh_tap_residual_mv"] == pytest.approx(0.8, abs=0.01)
    assert figures["sense_before_edge"] == pytest.approx(0.4002, abs=1e-6)
    assert figures["vref_high"] == 0.4004 and figures["vref_low"] == 0.399
