"""Yelgate model testbench

Run by signoff as the command of the model bench, from the project root, once for each
corner: `python3 -m yelgate.model_bench`. It simulates the block testbenches on the
configured netlists ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), builds the threshold model of
that corner from their figures, simulates the whole IP on a slow ramp, and prints the
model's Vhigh against the transistors'.
"""

import glob
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from yelgate import model
from yelgate.measure import MeasureError, read_wrdata, value_at
from yelgate.post import first_rise

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"error|timestep too small|simulation\(s\) aborted|no such vector", re.IGNORECASE)

# testbench and the figures the model takes from it
BLOCK_BENCHES = {
    "reference": ("bench/block/reference_vref.sp", ["vref_high", "vref_low", "ibias_vdd", "ibias_vhigh", "ibias_vlow"]),
    "divider": ("bench/block/divider_ratio.sp", ["taph_ratio", "tapl_ratio"]),
    "comparator": ("bench/block/comparator.sp", ["offset_mv", "burst_offset_mv", "delay_ns"]),
    "noise": ("bench/block/comparator_noise.sp", ["noise_uv"]),
}
RAMP_BENCH = "bench/model_ramp.sp"

# PBIAS unit currents from the reference testbench, set in the comparator testbenches
BIAS_SETTINGS = {
    "comparator": ["ibias_vdd", "ibias_vhigh", "ibias_vlow"],
    "noise": ["ibias_vhigh"],
}
SENSE_LEAD_S = 0.5e-6


class BenchError(RuntimeError):
    """A testbench failed or printed no figure that the model needs."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set; run this through signoff")
    return value


def write_spiceinit(folder):
    """Load the kit's compiled device models, one thread a run."""
    osdi = sorted(glob.glob(os.path.join(environment("PDK_ROOT"), "ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi")))
    if not osdi:
        raise BenchError("no OSDI models under $PDK_ROOT/ihp-sg13g2")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def set_parameters(lines, settings, bench):
    """Lines of a deck with each named .param value replaced, failing on a name it lacks."""
    found = set()
    result = []
    for line in lines:
        if line.lower().startswith(".param"):
            for name, value in settings.items():
                line, count = re.subn(rf"(\b{name}\s*=\s*)\S+", rf"\g<1>{value:.6g}", line)
                if count:
                    found.add(name)
        result.append(line)
    missing = sorted(set(settings) - found)
    if missing:
        raise BenchError(f"{bench} has no parameter {', '.join(missing)}")
    return result


def compose(bench, header, netlist, settings=None):
    """The testbench deck on the configured corner and netlists, with parameters set."""
    text = (ROOT / bench).read_text().splitlines()
    if not text or not text[0].startswith("*"):
        raise BenchError(f"{bench} has no title line")
    body = []
    for line in text[1:]:
        match = re.match(r"^\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            line = f".include {ROOT / match.group(1)}"
        body.append(line)
    body = set_parameters(body, settings or {}, bench)
    return "\n".join([text[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def parse_figures(text):
    """Figures printed as 'name = number', the last one of each name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        figures[match.group(1)] = value
    return figures


def check_log(name, text):
    """Fail on any error that ngspice reported."""
    for line in text.splitlines():
        if FAILURE.search(line) and not line.lstrip().startswith("*"):
            raise BenchError(f"{name}: {line.strip()}")


def simulate(name, bench, folder, header, netlist, settings=None):
    """Run one deck in its own subfolder and return its log."""
    where = folder / name
    where.mkdir(exist_ok=True)
    write_spiceinit(where)
    deck = where / "run.sp"
    deck.write_text(compose(bench, header, netlist, settings))
    print(f"model: simulating {bench}", flush=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (where / "run.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{bench}: ngspice exited with {result.returncode}")
    check_log(bench, log)
    return where, log


def block_figures(name, folder, header, netlist, known=None):
    """Figures of one block testbench, with the bias settings it takes from known figures."""
    bench, wanted = BLOCK_BENCHES[name]
    settings = {}
    for setting in BIAS_SETTINGS.get(name, []):
        if known is None or setting not in known:
            raise BenchError(f"{bench} needs {setting} from the reference testbench first")
        settings[setting] = known[setting]
    _, log = simulate(name, bench, folder, header, netlist, settings)
    figures = parse_figures(log)
    missing = [figure for figure in wanted if figure not in figures]
    if missing:
        raise BenchError(f"{bench} printed no {', '.join(missing)}")
    for figure in wanted:
        if not math.isfinite(figures[figure]):
            raise BenchError(f"{bench}: {figure} is not finite")
    return figures


def parameters(corner, figures):
    """The model of one corner from its block figures."""
    return model.Parameters(
        corner=corner,
        vref=figures["vref_high"],
        vref_low=figures["vref_low"],
        taph=figures["taph_ratio"],
        tapl=figures["tapl_ratio"],
        offset_sleep_mv=figures["offset_mv"],
        offset_burst_mv=figures["burst_offset_mv"],
        delay_ns=figures["delay_ns"],
        noise_uv=figures["noise_uv"],
    )


def edge_levels(record):
    """Node and VREF at the first rising EN edge of the ramp, and node and SENSE just before it.

    SENSE is read 0.5 us ahead of the edge, because by the time EN reaches mid-rail the
    divider has begun to pass the burst tap to SENSE and the LDO's start has pulled the
    node down.
    """
    time = record["scale"]
    edge = first_rise(record)
    before = edge - SENSE_LEAD_S
    return {
        "vhigh_transistor": value_at(time, record["vstore"], edge),
        "vref_at_edge": value_at(time, record["vref"], edge),
        "vhigh_before_edge": value_at(time, record["vstore"], before),
        "sense_before_edge": value_at(time, record["sense"], before),
    }


def vhigh_errors(p, node, sense):
    """Model against transistors at the rising EN edge, in mV, positive where the model is higher.

    The error compares the node levels. The residual at the tap compares the model's
    trip level at the comparator input, VREF plus the sleep offset, with SENSE just before
    the edge.
    """
    signed = (model.vhigh(p) - node) * 1e3
    return {
        "vhigh_error_mv": abs(signed),
        "vhigh_signed_error_mv": signed,
        "vhigh_tap_residual_mv": (model.vhigh_at_tap(p) - sense) * 1e3,
    }


def main(argv=()):
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")

    # take the block figures
    figures = {}
    for name in BLOCK_BENCHES:
        figures.update(block_figures(name, folder, header, netlist, figures))
    p = parameters(corner, figures)
    print(f"vref_high = {p.vref:.6f}")
    print(f"vref_low = {p.vref_low:.6f}")
    for setting in BIAS_SETTINGS["comparator"]:
        print(f"{setting}_na = {figures[setting] * 1e9:.3f}")
    print(f"taph_ratio = {p.taph:.6f}")
    print(f"tapl_ratio = {p.tapl:.6f}")
    print(f"offset_sleep_mv = {p.offset_sleep_mv:.3f}")
    print(f"offset_burst_mv = {p.offset_burst_mv:.3f}")
    print(f"comparator_delay_ns = {p.delay_ns:.1f}")
    print("model: the comparator noise is an estimate from .noise (ngspice has no noise in a transient)")
    print(f"noise_estimate_uv = {p.noise_uv:.1f}")
    print(f"vhigh_noise_estimate_mv = {model.vhigh_noise(p) * 1e3:.3f}")
    predicted = model.vhigh(p)
    print(f"vhigh_model = {predicted:.5f}")
    print(f"vlow_model = {model.vlow(p):.5f}")
    print(f"vlow_model_at_180mv_us = {model.vlow(p, 0.180):.5f}")
    if "--blocks-only" in argv:
        print("model: blocks only, no slow ramp of the whole IP")
        return 0

    # run the whole IP on a slow ramp
    where, _ = simulate("ramp", RAMP_BENCH, folder, header, netlist)
    record = read_wrdata(where / "model_ramp.dat", ["vstore", "en", "sense", "vref"])
    levels = edge_levels(record)
    print(f"vhigh_transistor = {levels['vhigh_transistor']:.5f}")
    print(f"vhigh_before_edge = {levels['vhigh_before_edge']:.5f}")
    print(f"vref_at_edge = {levels['vref_at_edge']:.6f}")
    print(f"sense_before_edge = {levels['sense_before_edge']:.6f}")
    print(f"vhigh_at_tap_model = {model.vhigh_at_tap(p):.6f}")
    for name, value in vhigh_errors(p, levels["vhigh_transistor"], levels["sense_before_edge"]).items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
