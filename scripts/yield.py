"""Untrimmed threshold yield from the model

Takes each corner's block figures from the model_blocks bench, their mismatch sigmas
from fixed-seed samples of the same block testbenches on the kit's mismatch models,
and draws the thresholds of many parts from the model. Writes doc/yield.rst and
doc/yield_parameters.csv.
"""

import argparse
import csv
import dataclasses
import re
import subprocess
import sys
import textwrap
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
from scipy import stats

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from yelgate import model, model_bench  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLED = ("reference", "divider", "comparator")
MISMATCH_LIB = re.compile(r"^(\.lib\s+\S+/corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+)\s*$", re.IGNORECASE)
SEED = re.compile(r"\bseed=\d+")
NOMINAL_VHIGH = 1.60
PARAMETERS = ROOT / "doc" / "yield_parameters.csv"
RECORD = ROOT / "doc" / "yield.rst"
CONFIDENCE = 0.95


def run_nominal(corners, out, cores):
    """Run the model_blocks bench at each corner and return its run folders."""
    command = ["signoff", "sim", "signoff/yelgate.toml", "model_blocks", "--corner", ",".join(corners),
               "-j", str(cores), "--out", str(out)]
    print("yield: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT)
    folders = {corner: out / "spec" / "model_blocks" / corner for corner in corners}
    for corner, folder in folders.items():
        if not (folder / "command.log").is_file():
            raise model_bench.BenchError(f"model_blocks left no log at {corner}")
    if result.returncode != 0:
        raise model_bench.BenchError(f"signoff sim exited with {result.returncode}")
    return folders


def mismatch_header(text, seed):
    """The corner's header on the kit's mismatch models, with a fixed seed."""
    lines = []
    swapped = 0
    for line in text.splitlines():
        match = MISMATCH_LIB.match(line)
        if match:
            line = f"{match.group(1)}{match.group(2)}_mismatch"
            swapped += 1
        elif line.lower().startswith(".option") and SEED.search(line):
            line = SEED.sub(f"seed={seed}", line)
        lines.append(line)
    if swapped != 5:
        raise model_bench.BenchError(f"header has {swapped} corner libraries, 5 expected")
    if not any(f"seed={seed}" in line for line in lines):
        raise model_bench.BenchError("header has no seed option")
    return "\n".join(lines) + "\n"


def one_sample(job):
    """Block figures of one mismatch sample."""
    corner, seed, nominal, folder = job
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(mismatch_header((nominal / "header.spice").read_text(), seed))
    figures = {}
    for name in SAMPLED:
        figures.update(model_bench.block_figures(name, folder, str(header), str(nominal / "cells.spice"), figures))
    print(f"yield: {corner} sample {seed} done", flush=True)
    return corner, seed, figures


def nominal_figures(folder):
    figures = model_bench.parse_figures((folder / "command.log").read_text())
    needed = ["vref_high", "vref_low", "taph_ratio", "tapl_ratio", "offset_sleep_mv", "offset_burst_mv",
              "comparator_delay_ns", "noise_estimate_uv"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise model_bench.BenchError(f"{folder}: no {', '.join(missing)}")
    return figures


def corner_parameters(corner, nominal, samples):
    """Nominal figures with the sigmas of the samples."""
    def column(name):
        return np.array([figures[name] for figures in samples])

    sleep = column("offset_mv")
    burst = column("burst_offset_mv")
    block_names = {"vref_high": "vref_high", "vref_low": "vref_low", "taph_ratio": "taph_ratio",
                   "tapl_ratio": "tapl_ratio", "offset_mv": "offset_sleep_mv", "burst_offset_mv": "offset_burst_mv",
                   "delay_ns": "comparator_delay_ns", "noise_uv": "noise_estimate_uv"}
    typical = model_bench.parameters(corner, {block: nominal[printed] for block, printed in block_names.items()})
    return dataclasses.replace(
        typical,
        vref_sigma_mv=float(np.std(column("vref_high"), ddof=1) * 1e3),
        taph_sigma=float(np.std(column("taph_ratio"), ddof=1) / typical.taph),
        tapl_sigma=float(np.std(column("tapl_ratio"), ddof=1) / typical.tapl),
        offset_sleep_sigma_mv=float(np.std(sleep, ddof=1)),
        offset_burst_sigma_mv=float(np.std(burst, ddof=1)),
        offset_correlation=float(np.corrcoef(sleep, burst)[0, 1]),
    )


def sigma_bounds(count, confidence=CONFIDENCE):
    """Factors on a sigma from count samples that give the two-sided interval of the true sigma."""
    if count < 2:
        raise ValueError(f"a sigma needs at least 2 samples, not {count}")
    freedom = count - 1
    tail = (1 - confidence) / 2
    return (float(np.sqrt(freedom / stats.chi2.ppf(1 - tail, freedom))),
            float(np.sqrt(freedom / stats.chi2.ppf(tail, freedom))))


def scaled(p, factor):
    """Parameters with every block mismatch sigma multiplied by factor."""
    names = [field.name for field in dataclasses.fields(p) if field.name.endswith(("_sigma", "_sigma_mv"))]
    return dataclasses.replace(p, **{name: getattr(p, name) * factor for name in names})


def corner_yields(p, count, draws, seed):
    """Yield with its draw interval, and the yields with the sigmas at both ends of their interval."""
    share, interval = model.yield_fraction(p, draws, seed)
    low, high = sigma_bounds(count)
    tight, _ = model.yield_fraction(scaled(p, low), draws, seed)
    loose, _ = model.yield_fraction(scaled(p, high), draws, seed)
    return share, interval, tight, loose


def git_state():
    """Short commit of HEAD and whether the work tree differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit (git gave no answer)"
    return f"commit {commit}, " + ("with uncommitted changes" if changes else "tree clean")


def stamp_parameters(path, made_on, sample_count):
    """Add the commit and the sample count under the title line of a parameter file."""
    lines = path.read_text().splitlines(keepends=True)
    lines[1:1] = [f"# made on: {made_on}\n", f"# samples: {sample_count}\n"]
    path.write_text("".join(lines))


def read_stamp(path):
    """The '# key: value' lines of a parameter file."""
    stamp = {}
    for line in path.read_text().splitlines():
        if not line.startswith("#"):
            break
        key, colon, value = line[1:].partition(":")
        if colon:
            stamp[key.strip()] = value.strip()
    return stamp


def saved_parameters(path, corners, sample_count):
    """Parameters of the corners from a parameter file, its commit and its sample count."""
    if not path.is_file():
        raise model_bench.BenchError(f"{path} is missing")
    try:
        saved = model.load_parameters(path)
    except ValueError as error:
        raise model_bench.BenchError(str(error)) from None
    missing = [corner for corner in corners if corner not in saved]
    if missing:
        raise model_bench.BenchError(f"{path} has no {', '.join(missing)}")
    stamp = read_stamp(path)
    made_on = stamp.get("made on", "an unknown commit (the file does not name it)")
    if "samples" in stamp:
        try:
            sample_count = int(stamp["samples"])
        except ValueError:
            raise model_bench.BenchError(f"{path}: sample count {stamp['samples']!r} is not a whole number") from None
    else:
        print(f"yield: {path.name} names no sample count, so {sample_count} is assumed", flush=True)
    if sample_count < 3:
        raise model_bench.BenchError(f"{path}: {sample_count} samples give no usable sigma")
    return [saved[corner] for corner in corners], made_on, sample_count


def table_row(cells, widths):
    """One row of a grid table and the rule under it."""
    return ["|" + "|".join(f" {cell:<{width - 1}}" for cell, width in zip(cells, widths)) + "|",
            "+" + "+".join("-" * width for width in widths) + "+"]


def table(headings, rows, widths):
    """A grid table with a heading of one or more lines."""
    rule = "+" + "+".join("-" * width for width in widths) + "+"
    lines = [rule]
    for heading in headings:
        lines.append(table_row(heading, widths)[0])
    lines.append(rule.replace("-", "="))
    for cells in rows:
        lines += table_row(cells, widths)
    return lines


def wrap(paragraph):
    return textwrap.wrap(paragraph, width=88)


def percent(share):
    return f"{share * 100:.3f}%"


def report(parameters, sample_count, draws, seed, command, made_on, written_on):
    """The yield record as reStructuredText."""
    low, high = sigma_bounds(sample_count)
    lines = [
        "Threshold yield",
        "===============",
        "",
        *wrap(f"This record is generated by ``scripts/yield.py``; do not edit it. It was written on "
               f"{written_on}, by"),
        "",
        f"    {command}",
        "",
        *wrap(f"The block parameters in ``doc/yield_parameters.csv`` were made on {made_on}."),
        "",
        "The model draws the thresholds of each part from the block figures of its corner and",
        f"the block mismatch sigmas, taken from {sample_count} fixed-seed samples (seeds 1 to {sample_count})",
        "of the reference, divider and comparator testbenches on the kit's mismatch models, at",
        "that corner. The reference, the divider and the input pair are extracted (C only), the",
        "rest of the comparator is schematic. The comparator noise is an estimate from .noise,",
        "because ngspice has no noise in a transient. A part passes when Vhigh is within 1.50 to",
        "1.70 V, Vlow within 1.13 to 1.27 V and the hysteresis at least 0.32 V, all untrimmed.",
        f"Each corner draws {draws:,} parts with seed {seed}. Every figure below comes from the model.",
        "",
        "Block figures",
        "-------------",
        "",
    ]
    rows = [[p.corner, f"{p.vref:.5f}", f"{p.vref_sigma_mv:.2f}", f"{p.taph:.5f}", f"{p.taph_sigma * 100:.3f}",
             f"{p.tapl:.5f}", f"{p.tapl_sigma * 100:.3f}", f"{p.offset_sleep_mv:.2f}", f"{p.offset_sleep_sigma_mv:.2f}",
             f"{p.offset_burst_mv:.2f}", f"{p.offset_burst_sigma_mv:.2f}"] for p in parameters]
    lines += table([["Corner", "VREF (V)", "sigma", "TAPH", "sigma", "TAPL", "sigma", "sleep", "sigma", "burst", "sigma"],
                    ["", "", "(mV)", "ratio", "(%)", "ratio", "(%)", "offset", "(mV)", "offset", "(mV)"],
                    ["", "", "", "", "", "", "", "(mV)", "", "(mV)", ""]],
                   rows, [9, 10, 10, 9, 10, 9, 10, 10, 10, 10, 10])

    # spread of the thresholds
    rows = []
    centres = []
    for p in parameters:
        print(f"yield: {p.corner} thresholds of {draws:,} parts", flush=True)
        vhigh, vlow = model.sample(p, draws, seed)
        centres.append((p.corner, float(np.mean(vhigh)) - NOMINAL_VHIGH))
        rows.append([p.corner, f"{np.mean(vhigh):.4f}", f"{np.std(vhigh) * 1e3:.1f}", f"{np.mean(vlow):.4f}",
                     f"{np.std(vlow) * 1e3:.1f}", f"{np.std(vhigh - vlow) * 1e3:.1f}",
                     f"{model.vhigh_noise(p) * 1e3:.3f}"])
    lines += [
        "",
        "Thresholds",
        "----------",
        "",
        "The mean and the sigma of each threshold are those of the drawn parts.",
        "",
    ]
    lines += table([["Corner", "Vhigh (V)", "Vhigh sigma", "Vlow (V)", "Vlow sigma", "Hysteresis", "Vhigh noise"],
                    ["", "", "(mV)", "", "(mV)", "sigma (mV)", "(mV, estimate)"]],
                   rows, [9, 11, 13, 11, 12, 12, 16])
    corner, offset = model.worst(centres, key=lambda item: item[1])
    lines += [
        "",
        f"The Vhigh centre farthest from {NOMINAL_VHIGH:.2f} V is at {corner}, "
        f"{abs(offset) * 1e3:.1f} mV {'high' if offset > 0 else 'low'}.",
    ]

    # yield and its range
    rows = []
    for p in parameters:
        print(f"yield: {p.corner} yield with the sigmas at 1, {low:.3f} and {high:.3f} times", flush=True)
        share, (bottom, top), tight, loose = corner_yields(p, sample_count, draws, seed)
        rows.append([p.corner, percent(share), f"{percent(bottom)} to {percent(top)}", percent(tight), percent(loose)])
    lines += [
        "",
        "Yield",
        "-----",
        "",
        f"A sigma taken from {sample_count} samples is itself uncertain. Its {CONFIDENCE:.0%} interval runs from",
        f"{low:.3f} to {high:.3f} times the sample sigma (chi-square with {sample_count - 1} degrees of freedom), and",
        "that, not the randomness of the draws, limits what the yield can tell you. The last two",
        "columns give the yield with every block mismatch sigma scaled by each of those factors.",
        "The noise estimate and the offset correlation are not scaled. Because the block sigmas",
        "are scaled together, the range is somewhat wider than one in which each sigma erred on",
        "its own.",
        "",
    ]
    lines += table([["Corner", "Yield", f"{CONFIDENCE:.0%} interval of the", f"Sigmas at {low:.3f}",
                     f"Sigmas at {high:.3f}"],
                    ["", "", "draws", "times", "times"]],
                   rows, [9, 10, 22, 17, 17])
    lines += [
        "",
        "The block parameters are in ``doc/yield_parameters.csv``, which the datasheet's",
        "histogram reads. ``python3 scripts/yield.py --report-only`` rewrites this record from",
        "that file without simulating.",
        "",
    ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--samples", type=int, default=30, help="mismatch samples a corner")
    parser.add_argument("--draws", type=int, default=1_000_000, help="model parts a corner")
    parser.add_argument("--seed", type=int, default=1, help="seed of the model's draws")
    parser.add_argument("-j", "--cores", type=int, default=4)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "yield")
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--report-only", action="store_true",
                        help="rewrite doc/yield.rst from doc/yield_parameters.csv without simulating")
    arguments = parser.parse_args()
    corners = arguments.corner or list(CORNERS)
    if arguments.samples < 3:
        parser.error("at least 3 samples are needed for a sigma")

    # name only the options that change the record
    options = ["--report-only"] if arguments.report_only else [f"--samples {arguments.samples}"]
    options += [f"--draws {arguments.draws}", f"--seed {arguments.seed}"]
    options += [f"--corner {corner}" for corner in arguments.corner or []]
    command = "python3 scripts/yield.py " + " ".join(options)
    written_on = git_state()
    print(f"yield: on {written_on}", flush=True)

    # rewrite the record from the saved parameters
    if arguments.report_only:
        parameters, made_on, sample_count = saved_parameters(PARAMETERS, corners, arguments.samples)
        print(f"yield: parameters of {sample_count} samples, made on {made_on}", flush=True)
        RECORD.write_text(report(parameters, sample_count, arguments.draws, arguments.seed, command,
                                 made_on, written_on))
        print("yield: rewrote doc/yield.rst from doc/yield_parameters.csv")
        return 0

    # nominal figures and netlists
    folders = run_nominal(corners, arguments.out / "nominal", arguments.cores)
    nominal = {corner: nominal_figures(folder) for corner, folder in folders.items()}

    # mismatch samples of the block testbenches
    jobs = [(corner, seed, folders[corner], arguments.out / "samples" / f"{corner}_{seed}")
            for corner in corners for seed in range(1, arguments.samples + 1)]
    print(f"yield: {len(jobs)} samples on {arguments.cores} cores", flush=True)
    samples = {corner: [] for corner in corners}
    with ProcessPoolExecutor(max_workers=arguments.cores) as pool:
        for corner, _, figures in pool.map(one_sample, jobs):
            samples[corner].append(figures)

    parameters = [corner_parameters(corner, nominal[corner], samples[corner]) for corner in corners]
    model.save_parameters(PARAMETERS, parameters)
    stamp_parameters(PARAMETERS, written_on, arguments.samples)

    # raw sample figures, for a second look
    with open(arguments.out / "samples.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "seed", "vref", "taph_ratio", "tapl_ratio", "offset_mv", "burst_offset_mv"])
        for corner in corners:
            for seed, figures in enumerate(samples[corner], start=1):
                writer.writerow([corner, seed] + [figures[name] for name in
                                                  ("vref", "taph_ratio", "tapl_ratio", "offset_mv", "burst_offset_mv")])

    RECORD.write_text(report(parameters, arguments.samples, arguments.draws, arguments.seed, command,
                             written_on, written_on))
    for p in parameters:
        print(f"yield: {p.corner} Vhigh {model.vhigh(p):.4f} V, sigma {model.vhigh_sigma(p) * 1e3:.1f} mV", flush=True)
    print("yield: wrote doc/yield.rst and doc/yield_parameters.csv")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model_bench.BenchError, OSError) as error:
        print(f"yield: {error}", file=sys.stderr)
        sys.exit(1)
