#!/usr/bin/env python3
# Block benches at the crossings

import argparse
import os
import re
import shlex
import shutil
import subprocess
import sys
import textwrap
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "bench/crossings.toml"
OUTPUT = "doc/crossings.rst"
KEPT = Path("build/crossings")
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)$")
NETLIST = re.compile(r"^Not a sign-off\. (.*?); runs in ")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class Run:
    def __init__(self, bench, corner):
        self.bench = bench
        self.corner = corner
        self.command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "2"]
        self.figures = {}
        self.failures = []
        self.netlist = ""
        self.seconds = 0.0
        self.voided = False


def parse_arguments():
    parser = argparse.ArgumentParser(description="Run the block testbenches at the crossings.")
    parser.add_argument("--bench", action="append", help="run this bench alone (repeatable)")
    parser.add_argument("--corner", action="append", help="run this corner alone (repeatable)")
    return parser.parse_args()


def pick(names, wanted, kind):
    if not wanted:
        return names
    unknown = [name for name in wanted if name not in names]
    if unknown:
        sys.exit(f"unknown {kind}: {', '.join(unknown)} (known: {', '.join(names)})")
    return [name for name in names if name in wanted]


def deck_title(deck):
    first = (ROOT / deck).read_text().splitlines()[0]
    return first.lstrip("*").strip()


# split one result line into figures or a failure
def read_result(run, text):
    tokens = [token.strip() for token in text.split(",")]
    matches = [FIGURE.match(token) for token in tokens]
    if text and all(matches):
        for match in matches:
            name, value = match.groups()
            low, _, high = value.partition("..")
            if low == high:
                value = low
            run.figures[name] = value
            if not NUMBER.match(value) and ".." not in value:
                run.failures.append(f"{name} printed {value} (a failed measure or no number)")
    else:
        run.voided = True
        run.failures.append(text)


def simulate(run):
    prefix = f"{run.bench} {run.corner}:"
    others = []
    start = time.monotonic()

    # stream the output while it runs
    process = subprocess.Popen(run.command, cwd=ROOT, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    for line in process.stdout:
        line = line.rstrip()
        print(f"    {line}", flush=True)
        netlist = NETLIST.match(line)
        if line.startswith(prefix):
            read_result(run, line[len(prefix):].strip())
        elif netlist:
            run.netlist = netlist.group(1)
        elif line.strip():
            others.append(line.strip())
    code = process.wait()
    run.seconds = time.monotonic() - start

    # treat silence and a bad exit as failures
    if code != 0 and not run.voided:
        run.voided = True
        run.failures.append(f"signoff sim exited {code}: " + " ".join(others[-3:]))
    if not run.figures and not run.voided:
        run.voided = True
        run.failures.append("no figure was printed")

    # keep the deck and log, since the next corner empties the run folder
    source = ROOT / "build/signoff" / f"{Path(CONFIG).stem}.sim.{run.bench}" / "spec" / run.bench / run.corner
    target = ROOT / KEPT / run.bench / run.corner
    shutil.rmtree(target, ignore_errors=True)
    if source.is_dir():
        shutil.copytree(source, target)
    elif not run.voided:
        run.failures.append(f"no run folder at {source.relative_to(ROOT)}")


def describe_corner(corner):
    passives = [corner.get(part, "typ") for part in ("res", "cap", "hbt")]
    passives = passives[0] if len(set(passives)) == 1 else ", ".join(passives)
    return [corner["name"], corner["process"], f"{corner['temp']} C", f"{corner['vdd']:.2f} V", passives]


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return lines


def figure_names(runs):
    names = []
    for run in runs.values():
        for name in run.figures:
            if name not in names:
                names.append(name)
    return names


# flag figures that one corner printed and another did not
def check_missing(runs):
    for name in figure_names(runs):
        for run in runs.values():
            if name not in run.figures and not run.voided:
                run.failures.append(f"{name} was not printed")


def figure_rows(runs, corners):
    rows = []
    for name in figure_names(runs):
        row = [f"``{name}``"]
        for corner in corners:
            run = runs[corner]
            if name in run.figures:
                row.append(run.figures[name])
            else:
                row.append("failed" if run.voided else "missing")
        rows.append(row)
    return rows


def heading(text, mark):
    return [text, mark * len(text), ""]


def escape(text):
    return re.sub(r"([\\*`|_])", r"\\\1", text)


def paragraph(text):
    return textwrap.wrap(text, 88, break_on_hyphens=False) + [""]


def write_document(path, command, benches, corners, results, total_seconds, commit):
    names = [corner["name"] for corner in corners]
    failed = [run for runs in results.values() for run in runs.values() if run.failures]
    lines = [
        f".. Generated by scripts/crossings.py with ``{command}``.",
        "   Rerun that command instead of editing this file.",
        "",
    ]
    lines += heading("Block testbenches at the crossings", "=")
    lines += paragraph(
        "The sign-off corners of Yelgate pair slow MOS with cold, a low node and wcs passives, "
        "and fast MOS with hot, a high node and bcs passives. The specification's ranges allow "
        "other crossings, where a block can stop working although every sign-off corner passes. "
        "This page holds the figures of every block testbench in bench/block/ at four such "
        "crossings, next to the typical corner for comparison. The testbenches simulate the "
        "schematic netlists of circuit/ with their estimated wire loads, so no figure here "
        "comes from an extracted layout.")
    lines += table(["Corner", "MOS", "Temperature", "Node (vdd)", "res, cap, hbt"],
                   [describe_corner(corner) for corner in corners])
    lines.append("")
    lines += paragraph(
        "The last two crossings put the passives against the transistors. Where a testbench "
        "holds its node at a fixed level it takes vdd, and a testbench that sets its own node "
        "levels (for example 1.6 V and 1.2 V in the comparator testbench) keeps them at every "
        "corner.")

    lines += heading("How the figures were made", "-")
    lines += paragraph(
        f"All figures come from one run of ``{command}`` in the project's root, on commit "
        f"{commit}. The script runs every testbench at each corner on its own, one simulation "
        "at a time, as")
    lines += [".. code-block:: sh", "", f"   signoff sim {CONFIG} BENCH --corner CORNER -j 2", ""]
    lines += paragraph(
        f"and took {total_seconds / 60:.1f} minutes in all. The configuration lies outside "
        "signoff/ so that CI does not run it. It has no specification rows, so nothing below "
        f"is judged against a limit. Each run's deck and log are kept in {KEPT}/BENCH/CORNER/, "
        "which is not committed.")
    runs_total = sum(len(runs) for runs in results.values())
    if failed:
        lines += paragraph(
            f"{len(failed)} of the {runs_total} runs have failures. A run that signoff voided "
            "shows ``failed`` in every row, and each failure is listed with its message under "
            "its table. A figure printed as ``none`` is a failed measure or not a number.")
    else:
        lines += paragraph(f"None of the {runs_total} runs has a failure.")

    for bench in benches:
        runs = results[bench["name"]]
        netlists = sorted({run.netlist for run in runs.values() if run.netlist})
        lines += heading(f"{deck_title(bench['deck'])} ({bench['name']})", "-")
        described = "; ".join(netlists) if netlists else "not reported"
        lines += paragraph(
            f"The testbench is {bench['deck']}. signoff describes its netlists as "
            f"\"{described}\".")
        rows = figure_rows(runs, names)
        if rows:
            lines += table(["Figure"] + names, rows)
            lines.append("")
        else:
            lines += ["No run printed a figure.", ""]
        problems = [run for run in runs.values() if run.failures]
        if problems:
            lines += ["Failures:", ""]
            for run in problems:
                for failure in run.failures:
                    lines.append(f"* {run.corner}: {escape(failure)}")
            lines.append("")

    lines += heading("Run times", "-")
    lines += ["Wall-clock seconds of each run, with two threads allowed:", ""]
    rows = [[bench["name"]] + [f"{results[bench['name']][name].seconds:.0f}" for name in names]
            for bench in benches]
    lines += table(["Testbench"] + names, rows)
    lines.append("")

    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def describe_commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--", "circuit", "bench"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    if changed:
        return f"{head} with uncommitted changes in circuit/ or bench/"
    return head


def main():
    arguments = parse_arguments()
    config = tomllib.loads((ROOT / CONFIG).read_text())
    corners = config["corner"]
    benches = config["bench"]
    chosen_corners = pick([corner["name"] for corner in corners], arguments.corner, "corner")
    chosen_benches = pick([bench["name"] for bench in benches], arguments.bench, "bench")
    corners = [corner for corner in corners if corner["name"] in chosen_corners]
    benches = [bench for bench in benches if bench["name"] in chosen_benches]

    command = shlex.join([Path(sys.executable).name] + sys.argv)
    if os.environ.get("MAKELEVEL") and len(sys.argv) == 1:
        command = "make crossings"
    commit = describe_commit()

    # run every bench at every corner
    results = {}
    total = len(benches) * len(corners)
    count = 0
    start = time.monotonic()
    for bench in benches:
        results[bench["name"]] = {}
        for corner in corners:
            count += 1
            run = Run(bench["name"], corner["name"])
            print(f"[{count}/{total}] {run.bench} at {run.corner}: {shlex.join(run.command)}", flush=True)
            simulate(run)
            state = "failed" if run.failures else "done"
            print(f"[{count}/{total}] {run.bench} at {run.corner}: {state} in {run.seconds:.0f} s", flush=True)
            results[bench["name"]][corner["name"]] = run
        check_missing(results[bench["name"]])
    total_seconds = time.monotonic() - start

    # write the page and sum up
    write_document(ROOT / OUTPUT, command, benches, corners, results, total_seconds, commit)
    failed = [run for runs in results.values() for run in runs.values() if run.failures]
    print(f"wrote {OUTPUT}: {total} runs in {total_seconds / 60:.1f} min, {len(failed)} with failures")
    for run in failed:
        for failure in run.failures:
            print(f"  {run.bench} at {run.corner}: {failure}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
