#!/usr/bin/env python3
"""Solver settings side by side."""

import argparse
import concurrent.futures
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

def post_command(bench):
    if bench in ("pattern", "pattern_burst"):
        return [sys.executable, "-m", "oraassistram.pattern", "--bench", bench]
    return [sys.executable, "-m", "oraassistram.post", bench]


def deck_with(deck, option):
    """The deck with its own solver options replaced. signoff writes the configuration's options on
    the first .option line, and every later one is the deck's own. A word tmax=VALUE in the option
    replaces the step cap of the tran line instead."""
    words = option.split()
    caps = [word.split("=", 1)[1] for word in words if word.lower().startswith("tmax=")]
    option = " ".join(word for word in words if not word.lower().startswith("tmax="))
    lines = deck.split("\n")
    first = next(index for index, line in enumerate(lines) if line.lower().startswith(".option"))
    kept = lines[:first + 1] + [line for line in lines[first + 1:] if not line.lower().startswith(".option")]
    if option:
        end = next(index for index, line in enumerate(kept) if line.lower().startswith(".control"))
        kept[end:end] = [f".option {option}"]

    # set the step cap, and print the step statistics after the run
    tran = next(index for index, line in enumerate(kept) if line.lower().startswith("tran "))
    if caps:
        fields = kept[tran].split()
        fields[4] = caps[-1]
        kept[tran] = " ".join(fields)
    kept.insert(tran + 1, "rusage all")
    return "\n".join(kept)


def statistics(log):
    """Accepted and rejected time points and Newton iterations, from the rusage lines of the log."""
    found = dict(re.findall(r"^(Transient timepoints|Rejected timepoints|Transient iterations) = (\d+)", log, re.M))
    if len(found) < 3:
        return "no step statistics"
    points, rejected, iterations = (int(found[key]) for key in ("Transient timepoints", "Rejected timepoints", "Transient iterations"))
    return f"{points} points, {rejected} rejected, {iterations} iterations"


def run(source, folder, option, userinit, root):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in ("run.sp", "cells.spice"):
        shutil.copy(source / name, folder / name)
    (folder / "run.sp").write_text(deck_with((source / "run.sp").read_text(), option))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(userinit), PDK="ihp-sg13g2", SIGNOFF_DIR=str(folder))

    # time the child alone
    command = ["/usr/bin/time", "-f", "%U %S", "-o", str(folder / "cpu.txt"), "ngspice", "-b", "run.sp"]
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment).returncode
    user, system = map(float, (folder / "cpu.txt").read_text().split()[-2:])
    bench = source.parent.name
    with open(folder / "post.log", "w") as log:
        subprocess.run(post_command(bench), cwd=root, stdout=log, stderr=subprocess.STDOUT, env=environment)
    steps = statistics((folder / "run.log").read_text(errors="replace"))
    return status, user + system, steps, (folder / "post.log").read_text()


def figures_of(text):
    """The figures that a post script printed as name = number."""
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)
            if re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", value)}


def changes(reference, values):
    """Each figure's change from the reference, in percent where the reference is not zero."""
    for name, value in values.items():
        if name not in reference:
            continue
        base = reference[name]
        if base == 0:
            yield name, f"{value:+.6g} (reference 0)"
        else:
            yield name, f"{100 * (value - base) / abs(base):+.2f} %"


def main():
    parser = argparse.ArgumentParser(description="run one signoff run folder again under other solver options")
    parser.add_argument("folder", help="run folder written by signoff sim, such as build/x/spec/read_access/ss_assist_3.0_vdd_0.8")
    parser.add_argument("--option", action="append", required=True,
                        help='solver options in place of the deck\'s own, such as "klu reltol=5e-4 tmax=0.15n"; "" for the configuration\'s')
    parser.add_argument("--out", required=True, help="folder for the runs")
    parser.add_argument("-j", type=int, default=1, help="runs at once")
    args = parser.parse_args()

    source = pathlib.Path(args.folder).resolve()
    signoff_out = next(parent for parent in source.parents if (parent / "spice" / ".spiceinit").exists())
    root = pathlib.Path(__file__).resolve().parent.parent
    out = pathlib.Path(args.out).resolve()

    # run every setting
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.j) as pool:
        for index, option in enumerate(args.option):
            label = re.sub(r"[^a-z0-9.]+", "_", option.lower()).strip("_") or "configuration"
            folder = out / f"{index}_{label}"
            print(f"solver_check: {option or 'configuration'} in {folder}", flush=True)
            jobs[option] = pool.submit(run, source, folder, option, signoff_out / "spice", root)
            time.sleep(1)

    # report each setting's cost and figures, and how far each figure moved from the first setting's
    first = None
    for option, job in jobs.items():
        status, cpu, steps, figures = job.result()
        print(f"== {option or 'configuration'}: ngspice exit {status}, {cpu:.0f} CPU-s, {steps}")
        print(figures.rstrip())
        values = figures_of(figures)
        if first is None:
            first = option, values
            continue
        for name, change in changes(first[1], values):
            print(f"   {name}: {change} against {first[0] or 'configuration'}")


if __name__ == "__main__":
    main()
