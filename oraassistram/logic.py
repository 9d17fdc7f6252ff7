"""Sequencer benches in Icarus Verilog, printed as signoff reads them."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ["rtl/sequencer.sv"]
MODEL = "model/oraassistram_model.sv"
BENCH = "tests/logic/sequencer_tb.sv"
RESET_BENCH = "tests/logic/sequencer_reset_tb.sv"

# The bench's own 30 ns, and the 10 ns of the flow
PERIODS_NS = (30, 10)

BENCH_DONE = re.compile(r"sequencer_tb done: (\d+) checks, (\d+) failures")
RESET_DONE = re.compile(r"sequencer_reset_tb done: (\d+) samples, (\d+) unknown outputs")


class LogicError(Exception):
    """A bench that did not build, crashed or stopped short of its count line."""


def final_count(log, pattern, name):
    """Numbers of the count line, which must end the log."""
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    if any("watchdog" in line for line in lines):
        raise LogicError(f"{name}: the watchdog fired")
    if not lines:
        raise LogicError(f"{name}: empty log")
    match = pattern.fullmatch(lines[-1])
    if match is None:
        raise LogicError(f"{name}: no count line at the end of the log")
    return tuple(int(value) for value in match.groups())


def bench_failures(log):
    checks, failures = final_count(log, BENCH_DONE, "sequencer_tb")
    if checks == 0:
        raise LogicError("sequencer_tb: no check was made")
    return failures


def reset_unknowns(log):
    samples, unknown = final_count(log, RESET_DONE, "sequencer_reset_tb")
    if samples == 0:
        raise LogicError("sequencer_reset_tb: no sample was taken")
    return unknown


def run(command, log_path):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}, see {log_path}")
    return result.stdout


def build(top, sources, folder):
    image = folder / f"{top}.vvp"
    missing = [source for source in sources if not (ROOT / source).is_file()]
    if missing:
        raise LogicError(f"missing source {', '.join(missing)}")
    run(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", top, *sources], folder / f"{top}.build.log")
    return image


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="work folder (default $SIGNOFF_DIR, else build/logic)")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        # Build both benches
        print(f"logic: building in {folder}", flush=True)
        bench = build("sequencer_tb", [*RTL, MODEL, BENCH], folder)
        reset = build("sequencer_reset_tb", [*RTL, RESET_BENCH], folder)

        # Run the bench at each period
        failures = 0
        for period in PERIODS_NS:
            log = run(["vvp", "-n", str(bench), f"+period_ns={period}"], folder / f"sequencer_tb_{period}ns.log")
            count = bench_failures(log)
            print(f"logic: sequencer_tb at {period} ns, {count} failures", flush=True)
            failures += count

        # Run the reset test
        log = run(["vvp", "-n", str(reset)], folder / "sequencer_reset_tb.log")
        unknown = reset_unknowns(log)
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
