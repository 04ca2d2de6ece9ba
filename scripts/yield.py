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
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from yelgate import model, model_bench  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLED = ("reference", "divider", "comparator")
MISMATCH_LIB = re.compile(r"^(\.lib\s+\S+/corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+)\s*$", re.IGNORECASE)
SEED = re.compile(r"\bseed=\d+")
NOMINAL_VHIGH = 1.60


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
        figures.update(model_bench.block_figures(name, folder, str(header), str(nominal / "cells.spice")))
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


def table_row(cells, widths):
    """One row of a grid table and the rule under it."""
    return ["|" + "|".join(f" {cell:<{width - 1}}" for cell, width in zip(cells, widths)) + "|",
            "+" + "+".join("-" * width for width in widths) + "+"]


def report(parameters, sample_count, draws, seed, command):
    """The yield record as reStructuredText."""
    lines = [
        "Threshold yield",
        "===============",
        "",
        "This record is generated by ``scripts/yield.py``; do not edit it. It was made by",
        "",
        f"    {command}",
        "",
        "The model draws the thresholds of each part from the block figures of its corner and",
        f"the block mismatch sigmas, taken from {sample_count} fixed-seed samples (seeds 1 to {sample_count})",
        "of the reference, divider and comparator testbenches on the kit's mismatch models, at",
        "that corner. The reference, the divider and the input pair are extracted (C only), the",
        "rest of the comparator is schematic. The comparator noise is an estimate from .noise,",
        "because ngspice has no noise in a transient. A part passes when Vhigh is within 1.50 to",
        "1.70 V, Vlow within 1.13 to 1.27 V and the hysteresis at least 0.32 V, all untrimmed.",
        f"Each corner draws {draws:,} parts with seed {seed}.",
        "",
        "Block figures",
        "-------------",
        "",
        "+---------+----------+----------+---------+----------+---------+----------+----------+----------+----------+----------+",
        "| Corner  | VREF (V) | sigma    | TAPH    | sigma    | TAPL    | sigma    | sleep    | sigma    | burst    | sigma    |",
        "|         |          | (mV)     | ratio   | (%)      | ratio   | (%)      | offset   | (mV)     | offset   | (mV)     |",
        "|         |          |          |         |          |         |          | (mV)     |          | (mV)     |          |",
        "+=========+==========+==========+=========+==========+=========+==========+==========+==========+==========+==========+",
    ]
    for p in parameters:
        cells = [p.corner, f"{p.vref:.5f}", f"{p.vref_sigma_mv:.2f}", f"{p.taph:.5f}", f"{p.taph_sigma * 100:.3f}",
                 f"{p.tapl:.5f}", f"{p.tapl_sigma * 100:.3f}", f"{p.offset_sleep_mv:.2f}", f"{p.offset_sleep_sigma_mv:.2f}", f"{p.offset_burst_mv:.2f}",
                 f"{p.offset_burst_sigma_mv:.2f}"]
        lines += table_row(cells, [9, 10, 10, 9, 10, 9, 10, 10, 10, 10, 10])
    lines += [
        "",
        "Thresholds and yield",
        "--------------------",
        "",
        "+---------+-----------+-------------+-----------+-------------+----------------+-------------------------+",
        "| Corner  | Vhigh (V) | Vhigh sigma | Vlow (V)  | Vlow sigma  | Vhigh noise    | Yield (95% interval)    |",
        "|         |           | (mV)        |           | (mV)        | (mV, estimate) |                         |",
        "+=========+===========+=============+===========+=============+================+=========================+",
    ]
    centres = []
    for p in parameters:
        high, low = model.sample(p, draws, seed)
        centres.append((p.corner, float(np.mean(high)) - NOMINAL_VHIGH))
        share, (bottom, top) = model.yield_fraction(p, draws, seed)
        cells = [p.corner, f"{np.mean(high):.4f}", f"{np.std(high) * 1e3:.1f}", f"{np.mean(low):.4f}",
                 f"{np.std(low) * 1e3:.1f}", f"{model.vhigh_noise(p) * 1e3:.3f}",
                 f"{share * 100:.2f}% ({bottom * 100:.2f} to {top * 100:.2f})"]
        lines += table_row(cells, [9, 11, 13, 11, 13, 16, 25])
    corner, offset = model.worst(centres, key=lambda item: item[1])
    lines += [
        "",
        f"The Vhigh centre farthest from {NOMINAL_VHIGH:.2f} V is at {corner}, "
        f"{abs(offset) * 1e3:.1f} mV {'high' if offset > 0 else 'low'}.",
        "",
        "The block parameters are in ``doc/yield_parameters.csv``, which the datasheet's",
        "histogram reads.",
        "",
    ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--samples", type=int, default=30, help="mismatch samples a corner")
    parser.add_argument("--draws", type=int, default=10_000, help="model parts a corner")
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
    options = [f"--samples {arguments.samples}", f"--draws {arguments.draws}", f"--seed {arguments.seed}"]
    options += [f"--corner {corner}" for corner in arguments.corner or []]
    command = "python3 scripts/yield.py " + " ".join(options)

    # rewrite the record from the saved parameters
    if arguments.report_only:
        saved = model.load_parameters(ROOT / "doc" / "yield_parameters.csv")
        parameters = [saved[corner] for corner in corners if corner in saved]
        if len(parameters) != len(corners):
            raise model_bench.BenchError("doc/yield_parameters.csv lacks a corner")
        (ROOT / "doc" / "yield.rst").write_text(report(parameters, arguments.samples, arguments.draws,
                                                       arguments.seed, command))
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
    model.save_parameters(ROOT / "doc" / "yield_parameters.csv", parameters)

    # raw sample figures, for a second look
    with open(arguments.out / "samples.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "seed", "vref", "taph_ratio", "tapl_ratio", "offset_mv", "burst_offset_mv"])
        for corner in corners:
            for seed, figures in enumerate(samples[corner], start=1):
                writer.writerow([corner, seed] + [figures[name] for name in
                                                  ("vref", "taph_ratio", "tapl_ratio", "offset_mv", "burst_offset_mv")])

    text = report(parameters, arguments.samples, arguments.draws, arguments.seed, command.strip())
    (ROOT / "doc" / "yield.rst").write_text(text)
    for p in parameters:
        share, _ = model.yield_fraction(p, arguments.draws, arguments.seed)
        print(f"yield: {p.corner} Vhigh {model.vhigh(p):.4f} V, sigma {model.vhigh_sigma(p) * 1e3:.1f} mV, "
              f"yield {share * 100:.2f}%", flush=True)
    print("yield: wrote doc/yield.rst and doc/yield_parameters.csv")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model_bench.BenchError, OSError) as error:
        print(f"yield: {error}", file=sys.stderr)
        sys.exit(1)
