#!/usr/bin/env python3
"""Generate the datasheet PNGs from a sign-off run."""

import argparse
import csv
import io
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from yelgate.measure import MeasureError, logic_edges, read_wrdata  # noqa: E402

DEFAULT_RUN = ROOT / "build" / "signoff" / "yelgate"
IMAGES = ROOT / "doc" / "img"
MODEL_PARAMETERS = ROOT / "doc" / "yield_parameters.csv"

CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
LOADS = ("20u", "200u")
LDO_NODES = (1.1, 1.4, 1.8)
LOOP_NODE = 1.4
LOOP_LOAD = "200u"
DRIFT_TEMPERATURES = (0, 27, 70)
MODEL_COUNT = 10000
MODEL_SEED = 1
DPI = 100

FIGURE = re.compile(r"^(\w+) = (\S+)$")
SAMPLED = re.compile(r"^(\w+), \w+ of (\d+) samples$")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class DataError(Exception):
    """Data that a plot needs is missing or unreadable."""


def say(text):
    print(f"datasheet: {text}", flush=True)


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise DataError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def same_point(wanted, found):
    """True when every wanted parameter is in found with the same value."""
    for name, value in wanted.items():
        if name not in found:
            return False
        if not math.isclose(spice_number(str(value)), spice_number(found[name]), rel_tol=1e-9):
            return False
    return True


def split_where(where):
    """'tt vdd=1.4 iload=20u' as ('tt', {'vdd': '1.4', 'iload': '20u'})."""
    words = where.split()
    if not words:
        raise DataError("empty 'where' in values.csv")
    parameters = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise DataError(f"unparsed 'where' in values.csv: {where!r}")
        parameters[name] = value
    return words[0], parameters


def split_run_name(name):
    """'ss_cold_iload_20u_vdd_1.1' as ('ss_cold', {'iload': '20u', 'vdd': '1.1'})."""
    for corner in sorted(CORNERS, key=len, reverse=True):
        if name == corner:
            return corner, {}
        if name.startswith(corner + "_"):
            words = name[len(corner) + 1:].split("_")
            if len(words) % 2:
                return None
            return corner, dict(zip(words[0::2], words[1::2]))
    return None


class Runs:
    """Sign-off or sim output folders, in which earlier folders take precedence."""

    def __init__(self, folders):
        self.folders = [Path(folder) for folder in folders]
        self.rows = {}
        for folder in self.folders:
            table = folder / "spec" / "values.csv"
            if not table.is_file():
                raise DataError(f"{table} is missing, so {folder} is not an output folder of signoff")
            for (row, where), entry in read_values(table).items():
                self.rows.setdefault((row, where), entry)

    def run(self, bench, corner, **parameters):
        """Folder of one run of a bench, from the first output folder that holds it."""
        for folder in self.folders:
            bench_folder = folder / "spec" / bench
            if not bench_folder.is_dir():
                continue
            for candidate in sorted(bench_folder.iterdir()):
                parsed = split_run_name(candidate.name)
                if not candidate.is_dir() or parsed is None:
                    continue
                found_corner, found = parsed
                if found_corner == corner and set(found) == set(parameters) and same_point(parameters, found):
                    return candidate
        point = " ".join(f"{name}={value}" for name, value in parameters.items())
        searched = ", ".join(str(folder / "spec" / bench) for folder in self.folders)
        raise DataError(f"no {bench} run at {corner} {point} in {searched}".replace("  ", " "))

    def row(self, name, corner, **parameters):
        """(value, unit, netlist) of one point of a row."""
        for (row, where), entry in self.rows.items():
            if row != name or SAMPLED.match(where):
                continue
            found_corner, found = split_where(where)
            if found_corner == corner and set(found) == set(parameters) and same_point(parameters, found):
                return entry
        point = " ".join(f"{key}={value}" for key, value in parameters.items())
        raise DataError(f"values.csv has no row {name} at {corner} {point}".rstrip())

    def row_where(self, row, where):
        if (row, where) not in self.rows:
            raise DataError(f"values.csv has no row {row} at {where!r}")
        return self.rows[(row, where)]

    def sample_count(self, row, corner):
        """Number of mismatch samples behind a statistic row, from its 'where'."""
        for (name, where), _ in self.rows.items():
            match = SAMPLED.match(where)
            if name == row and match and match.group(1) == corner:
                return int(match.group(2))
        raise DataError(f"values.csv has no statistic of row {row} over mismatch samples at {corner}")

    def samples(self, bench, figure, corner, count):
        """A figure printed by the post of every mismatch sample, in sample order."""
        values = []
        for number in range(1, count + 1):
            folder = self.run(bench, corner, sample=number)
            values.append(read_figures(folder / "post.log", [figure])[figure])
        return np.array(values)


def read_values(path):
    """Rows of a values.csv as {(row, where): (value, unit, netlist)}."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"row", "where", "value", "unit", "netlist"}
        if reader.fieldnames is None or not needed <= set(reader.fieldnames):
            raise DataError(f"{path}: header {reader.fieldnames} lacks one of {sorted(needed)}")
        rows = {}
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DataError(f"{path}, line {number}: value {line['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise DataError(f"{path}, line {number}: value {line['value']!r} is not finite")
            rows[(line["row"], line["where"])] = (value, line["unit"], line["netlist"])
    return rows


def read_figures(path, names):
    """Figures printed as 'name = value' in a post log, for the names asked."""
    if not path.is_file():
        raise DataError(f"{path} is missing")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("post:"):
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise DataError(f"{path}, line {number}: unparsed line {line!r}")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise DataError(f"{path}, line {number}: {match.group(2)!r} is not a number") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise DataError(f"{path} does not print {', '.join(missing)}")
    return {name: figures[name] for name in names}


def save(figure, name):
    path = IMAGES / name
    IMAGES.mkdir(parents=True, exist_ok=True)

    # reduce to a palette
    # Line plots lose nothing visible at 64 colours, and the PNG shrinks to about a quarter.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
    size = path.stat().st_size / 1024
    say(f"wrote {shown(path)} ({size:.0f} kB)")
    if size > 80:
        say(f"warning: {name} is over 80 kB")


def load_label(load):
    return f"{spice_number(load) * 1e6:g} uA"


def views(*entries):
    return "/".join(sorted({entry[2] for entry in entries}))


# plot the charge-and-burst cycle

def first_burst(record):
    """Times of the first rising EN edge, the next falling one, and the next rise or the record's end."""
    edges = logic_edges(record["scale"], record["en"], record["vstore"])
    rises = [time for time, direction in edges if direction > 0]
    if not rises:
        raise DataError("EN never rose in the cycle record")
    falls = [time for time, direction in edges if direction < 0 and time > rises[0]]
    if not falls:
        raise DataError("EN never fell after it rose in the cycle record")
    later = [time for time in rises if time > falls[0]]
    return rises[0], falls[0], later[0] if later else float(record["scale"][-1])


def describe_cycle(record, load):
    time, node, vout = record["scale"], record["vstore"], record["vout"]
    rise, fall, end = first_burst(record)
    high, low = np.interp(rise, time, node), np.interp(fall, time, node)
    rate = (high - low) / (fall - rise)
    say(f"cycle {load}: EN high for {(fall - rise) * 1e6:.2f} us, node {high:.3f} V at the rise and {low:.3f} V "
        f"at the fall, {rate * 1e-3:.0f} mV/us on average")

    # follow the node and VOUT after the burst
    after = (time > fall) & (time < end)
    lowest = int(np.argmin(np.where(after, node, np.inf)))
    step = np.diff(time, append=time[-1])
    under = float(np.sum(step[after & (node < 1.0)]))
    say(f"cycle {load}: lowest node after the burst {node[lowest]:.3f} V, {(time[lowest] - fall) * 1e6:.0f} us "
        f"after the fall, {under * 1e6:.0f} us under 1.0 V")
    quiet = after & (vout < 0.01)
    if quiet.any():
        say(f"cycle {load}: VOUT under 10 mV {(time[quiet][0] - fall) * 1e6:.0f} us after the fall")
    else:
        say(f"cycle {load}: VOUT stayed over 10 mV up to the next enable")
    if end < time[-1]:
        say(f"cycle {load}: next enable {(end - rise) * 1e6:.0f} us after the first")
    else:
        say(f"cycle {load}: no second enable in the record")

    # report VOUT while the node charges from zero
    before = time < rise
    peak = int(np.argmax(np.where(before, vout, -np.inf)))
    say(f"cycle {load}: highest VOUT before the first enable {vout[peak]:.3f} V, at a {node[peak]:.3f} V node")
    return rise, fall


def plot_cycle(runs):
    figure, axes = plt.subplots(2, len(LOADS), figsize=(8, 5.6))
    entries = []
    for column, load in enumerate(LOADS):
        folder = runs.run("cycle", "tt", iload=load)
        say(f"reading {folder / 'cycle.dat'}")
        try:
            record = read_wrdata(folder / "cycle.dat", ["vstore", "en", "vout", "vref"])
        except MeasureError as error:
            raise DataError(str(error)) from None
        entries.append(runs.row("burst", "tt", iload=load))
        rise, fall = describe_cycle(record, load)
        margin = max(1e-6, 0.3 * (fall - rise))
        start, stop = rise - margin, min(fall + 2 * margin, record["scale"][-1])
        time_us = record["scale"] * 1e6

        # draw the full cycle, then the burst
        for row, (low, high) in enumerate([(time_us[0], time_us[-1]), (start * 1e6, stop * 1e6)]):
            inside = (time_us >= low) & (time_us <= high)
            axis = axes[row][column]
            axis.plot(time_us[inside], record["vstore"][inside], label="VSTORE", color="tab:blue")
            axis.plot(time_us[inside], record["en"][inside], label="EN", color="tab:orange")
            axis.plot(time_us[inside], record["vout"][inside], label="VOUT", color="tab:green")
            axis.set_xlim(low, high)
            axis.set_ylim(-0.05, 1.85)
            axis.grid(alpha=0.3)
            axis.set_xlabel("time (us)")
            axis.set_ylabel("V")
        axes[0][column].set_title(f"{load_label(load)} load")
        axes[1][column].set_title(f"{load_label(load)} load, burst")
    axes[0][0].legend(loc="upper left", fontsize=8)
    figure.suptitle(f"cycle bench, tt, {views(*entries)}")
    figure.tight_layout()
    save(figure, "cycle.png")


# plot the thresholds over temperature

def plot_thresholds(runs):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4))
    entries = []
    names = [f"vhigh_{temperature}c" for temperature in DRIFT_TEMPERATURES]
    names += [f"vlow_{temperature}c" for temperature in DRIFT_TEMPERATURES]
    for corner in CORNERS:
        folder = runs.run("drift", corner)
        say(f"reading {folder / 'post.log'}")
        figures = read_figures(folder / "post.log", names)
        entries.append(runs.row("vhigh_drift", corner))
        for axis, threshold in zip(axes, ("vhigh", "vlow")):
            levels = [figures[f"{threshold}_{temperature}c"] for temperature in DRIFT_TEMPERATURES]
            axis.plot(DRIFT_TEMPERATURES, levels, marker="o", color=CORNER_COLORS[corner], label=corner)
    for axis, label in zip(axes, ("Vhigh, rising node", "Vlow, falling node")):
        axis.set_title(label)
        axis.set_xlabel("temperature (C)")
        axis.set_ylabel("V")
        axis.set_xticks(DRIFT_TEMPERATURES)
        axis.grid(alpha=0.3)
        axis.ticklabel_format(axis="y", useOffset=False)
    axes[0].legend(fontsize=8)
    figure.suptitle(f"drift bench, 0.1 mV/us ramps, {views(*entries)}")
    figure.tight_layout()
    save(figure, "thresholds_temperature.png")


# plot the LDO output over load and node

def plot_ldo_vout(runs):
    figure, axis = plt.subplots(figsize=(6, 3.8))
    entries = []
    for corner in CORNERS:
        for load, style in zip(LOADS, ("-", "--")):
            points = [runs.row("ldo_vout", corner, vdd=node, iload=load) for node in LDO_NODES]
            entries += points
            axis.plot(LDO_NODES, [point[0] for point in points], style, marker="o",
                      color=CORNER_COLORS[corner], label=f"{corner}, {load_label(load)}")
    say(f"read {len(entries)} ldo_vout points")
    axis.set_xlabel("VSTORE (V)")
    axis.set_ylabel("VOUT (V)")
    axis.set_xticks(LDO_NODES)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, ncol=3)
    axis.set_title(f"ldo bench, {views(*entries)}")
    figure.tight_layout()
    save(figure, "ldo_vout.png")


# plot the LDO loop gain and phase

def plot_ldo_loop(runs):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5))
    entries = []
    for corner in CORNERS:
        folder = runs.run("ldo", corner, iload=LOOP_LOAD, vdd=LOOP_NODE)
        say(f"reading {folder / 'ldo_loop.dat'}")
        try:
            loop = read_wrdata(folder / "ldo_loop.dat", ["loop_db", "loop_deg"])
        except MeasureError as error:
            raise DataError(str(error)) from None
        margin = runs.row("ldo_phase_margin", corner, vdd=LOOP_NODE, iload=LOOP_LOAD)
        entries.append(margin)
        label = f"{corner}, phase margin {margin[0]:.1f} deg"
        gain_axis.semilogx(loop["scale"], loop["loop_db"], color=CORNER_COLORS[corner], label=label)
        phase_axis.semilogx(loop["scale"], loop["loop_deg"], color=CORNER_COLORS[corner])
    gain_axis.axhline(0, color="black", linewidth=0.8)
    phase_axis.axhline(-180, color="black", linewidth=0.8)
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("loop phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    for axis in (gain_axis, phase_axis):
        axis.grid(alpha=0.3, which="both")
    gain_axis.legend(fontsize=8)
    gain_axis.set_title(f"ldo bench, {load_label(LOOP_LOAD)}, VSTORE {LOOP_NODE} V, {views(*entries)}")
    figure.tight_layout()
    save(figure, "ldo_loop.png")


# plot the Vhigh mismatch against the model

def model_vhigh():
    try:
        from yelgate import model
    except ImportError as error:
        raise DataError(f"the model cannot be imported ({error}), so the histogram cannot be drawn; "
                        "--skip-model leaves it out") from None
    for name in ("load_parameters", "sample_vhigh"):
        if not callable(getattr(model, name, None)):
            raise DataError(f"yelgate.model has no function {name}, so the histogram cannot be drawn; "
                            "--skip-model leaves it out")
    if not MODEL_PARAMETERS.is_file():
        raise DataError(f"{shown(MODEL_PARAMETERS)} is missing")
    parameters = model.load_parameters(MODEL_PARAMETERS)
    if "tt" not in parameters:
        raise DataError(f"{shown(MODEL_PARAMETERS)} has no tt corner")
    samples = np.asarray(model.sample_vhigh(parameters["tt"], MODEL_COUNT, MODEL_SEED), dtype=float)
    if samples.shape != (MODEL_COUNT,):
        raise DataError(f"sample_vhigh gave shape {samples.shape}, not ({MODEL_COUNT},)")
    if not np.all(np.isfinite(samples)) or samples.min() < 1.0 or samples.max() > 2.5:
        raise DataError("sample_vhigh gave values outside 1.0 to 2.5 V (not finite, or not in volts)")
    return samples


def plot_vhigh_histogram(runs):
    count = runs.sample_count("vhigh_sigma", "tt")
    transistors = runs.samples("thresholds", "vhigh", "tt", count)
    say(f"read Vhigh of {count} mismatch samples, sigma {1e3 * np.std(transistors, ddof=1):.1f} mV")
    sigma_row = runs.row_where("vhigh_sigma", f"tt, sigma of {count} samples")
    model = model_vhigh()
    say(f"drew {MODEL_COUNT} model samples, seed {MODEL_SEED}")

    # share the bins between both sides
    low = min(transistors.min(), np.percentile(model, 0.1))
    high = max(transistors.max(), np.percentile(model, 99.9))
    bins = np.linspace(low, high, 21)
    figure, axes = plt.subplots(1, 2, sharex=True, figsize=(8, 3.4))
    view = views(sigma_row)
    for axis, samples, title in ((axes[0], transistors, f"transistors ({view}), {len(transistors)} samples"),
                                 (axes[1], model, f"model, {MODEL_COUNT} samples")):
        axis.hist(samples, bins=bins, color="tab:blue" if axis is axes[0] else "tab:gray")
        sigma_mv = 1e3 * np.std(samples, ddof=1)
        axis.set_title(f"{title}\nmean {samples.mean():.4f} V, sigma {sigma_mv:.1f} mV", fontsize=9)
        axis.set_xlabel("Vhigh (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("count")
    figure.suptitle("thresholds bench, tt, fixed-seed mismatch")
    figure.tight_layout()
    save(figure, "vhigh_histogram.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Generate the datasheet PNGs in doc/img from sign-off output.")
    parser.add_argument("folders", nargs="*", default=[str(DEFAULT_RUN)],
                        help="signoff output folders (default build/signoff/yelgate); earlier ones take "
                             "precedence, and later ones fill in the runs and rows that they lack")
    parser.add_argument("--skip-model", action="store_true",
                        help="leave out the Vhigh histogram, which needs yelgate.model")
    arguments = parser.parse_args(argv)

    steps = [plot_cycle, plot_thresholds, plot_ldo_vout, plot_ldo_loop]
    if not arguments.skip_model:
        steps.append(plot_vhigh_histogram)
    try:
        runs = Runs(arguments.folders)
        say(f"reading {', '.join(str(folder) for folder in runs.folders)}")
        for step in steps:
            step(runs)
    except DataError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    if arguments.skip_model:
        say("skipped vhigh_histogram.png (--skip-model), which needs the model's Vhigh samples")
    return 0


if __name__ == "__main__":
    sys.exit(main())
