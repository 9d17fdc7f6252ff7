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
    the first .option line, and every later one is the deck's own."""
    lines = deck.split("\n")
    first = next(index for index, line in enumerate(lines) if line.lower().startswith(".option"))
    kept = lines[:first + 1] + [line for line in lines[first + 1:] if not line.lower().startswith(".option")]
    if option:
        end = next(index for index, line in enumerate(kept) if line.lower().startswith(".control"))
        kept[end:end] = [f".option {option}"]
    return "\n".join(kept)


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
    return status, user + system, (folder / "post.log").read_text()


def main():
    parser = argparse.ArgumentParser(description="run one signoff run folder again under other solver options")
    parser.add_argument("folder", help="run folder written by signoff sim, such as build/x/spec/read_access/ss_assist_3.0_vdd_0.8")
    parser.add_argument("--option", action="append", required=True,
                        help='solver options in place of the deck\'s own, such as "klu reltol=5e-4"; "" for the configuration\'s')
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

    # report each setting's cost and figures
    for option, job in jobs.items():
        status, cpu, figures = job.result()
        print(f"== {option or 'configuration'}: ngspice exit {status}, {cpu:.0f} CPU-s")
        print(figures.rstrip())


if __name__ == "__main__":
    main()
