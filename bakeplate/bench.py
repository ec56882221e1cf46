"""Reading figures from the log of an ngspice bench."""

import argparse
import math
import re
import signal
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")

# A singular matrix is a floating node or a loop of sources. ngspice 45 goes on through
# gmin and source stepping to a pseudo-transient op, which lands on made-up values and
# still exits 0.
FAILURE = re.compile(r"^\s*(Error\b|Warning: singular matrix)")

# ngspice 45 runs its device models on num_threads OpenMP threads, 2 unless set, and does not
# read OMP_NUM_THREADS. Two runs on two cores then spin against each other: a 4 s deck took
# 70 s. Every deck sets one thread at the top of its control section.
CONTROL = re.compile(r"^\.control[ \t]*$", re.MULTILINE | re.IGNORECASE)
ONE_THREAD = "set num_threads=1"

# A run that cannot finish is stopped by the CPU time it has used, which other jobs on the
# same cores do not eat into, as they do into a wall-clock limit. Our longest deck takes about
# 90 s of one core.
CPU_SECONDS = 1800


class BenchError(Exception):
    pass


def read_figures(text, name):
    """Every value printed as 'name = number', in order. Fails on none or on a garbled one."""
    values = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) != name:
            if re.match(rf"^\s*{re.escape(name)}\b", line):
                raise BenchError(f"unreadable line for {name}: {line.strip()!r}")
            continue
        try:
            value = float(match.group(2))
        except ValueError as err:
            raise BenchError(f"{name} is not a number: {match.group(2)!r}") from err
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite: {match.group(2)!r}")
        values.append(value)
    if not values:
        raise BenchError(f"the bench printed no {name}")
    return values


def run_ngspice(deck, folder, cpu_seconds=CPU_SECONDS):
    """Run one deck in batch mode on one thread, in its own folder, and return its output.

    The run fails once it has used cpu_seconds of CPU; None sets no limit.
    """
    control = CONTROL.search(deck)
    if control is None:
        raise BenchError("the deck has no .control section, where its thread count is set")
    deck = f"{deck[:control.end()]}\n{ONE_THREAD}{deck[control.end():]}"
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.sp"
    path.write_text(deck)
    # prlimit (util-linux) sets the limit, where a preexec_fn would not be safe beside the
    # sizing's threads
    limit = ["prlimit", f"--cpu={cpu_seconds}:{cpu_seconds + 10}"] if cpu_seconds else []
    try:
        run = subprocess.run([*limit, "ngspice", "-b", "-n", str(path)], cwd=folder,
                             capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError as err:
        raise BenchError(f"{limit[0] if limit else 'ngspice'} is not on PATH") from err
    output = run.stdout + run.stderr
    (folder / "run.log").write_text(output)
    if run.returncode in (-signal.SIGXCPU, -signal.SIGKILL):
        raise BenchError(f"ngspice did not finish {path} within {cpu_seconds} s of CPU")

    # The streams are split apart and at carriage returns, because ngspice can leave stdout
    # in the middle of a progress line and a message can follow one on the same line.
    lines = re.split(r"[\r\n]", run.stdout) + re.split(r"[\r\n]", run.stderr)
    failed = [line.strip() for line in lines if FAILURE.match(line)]
    if run.returncode != 0 or failed:
        reason = f": {failed[0]!r}" if failed else ""
        raise BenchError(f"ngspice failed on {path} (exit {run.returncode}){reason}")
    return output


def failing_parser(name, verdict, status):
    """An argument parser that ends a bad command line with the check's failing verdict."""

    class Parser(argparse.ArgumentParser):
        def error(self, message):
            self.print_usage(sys.stdout)
            print(f"{name}: {message}")
            print(verdict)
            sys.exit(status)

    return Parser
