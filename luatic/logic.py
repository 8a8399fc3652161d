# ----------------------------------------------------------------------------
# logic.py  Icarus testbenches of the test logic
# ----------------------------------------------------------------------------
"""Run the test logic's testbenches in Icarus and print their figures.

    python3 -m luatic.logic [--dir FOLDER]

Runs as a command bench of signoff in $SIGNOFF_DIR, or in FOLDER when run
by hand.  A testbench that fails to build or run, that does not print its
closing line, or that leaves out a figure ends the script with an error and
a non-zero status, and no figure is printed.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# testbench: sources, figures
BENCHES = {
    "logic_tb": (["rtl/luatic_test.sv", "model/luatic.sv", "bench/logic_tb.sv"],
                 ["reads", "count_misses", "reset_misses"]),
    "reset_tb": (["rtl/luatic_test.sv", "bench/reset_tb.sv"],
                 ["reset_unknowns"]),
}

FIGURE = re.compile(r"(\w+) = (.*)")


class BenchError(RuntimeError):
    """A testbench that could not give its figures."""


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

def parse(text, bench, names):
    """Figures `names` of a testbench's output, as non-negative integers.

    The output must hold the line `BENCH finished`, which the testbench
    prints just before $finish, and each figure exactly once.
    """
    lines = [line.strip() for line in text.splitlines()]
    if f"{bench} finished" not in lines:
        raise BenchError(f"{bench} did not finish")
    figures = {}
    for line in lines:
        match = FIGURE.fullmatch(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in figures:
            raise BenchError(f"{bench} printed {name} twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{bench} printed {name} as '{value}'")
        figures[name] = int(value)
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{bench} did not print {', '.join(missing)}")
    return figures


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run(bench, folder):
    """Build and run one testbench in `folder` and return its figures."""
    sources, names = BENCHES[bench]
    program = folder / f"{bench}.vvp"
    log = folder / f"{bench}.log"
    steps = [["iverilog", "-g2012", "-o", str(program)] + [str(ROOT / source) for source in sources],
             ["vvp", "-n", str(program)]]
    output = ""
    for command in steps:
        try:
            result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
        except OSError as error:
            raise BenchError(f"{command[0]} could not start: {error}") from None
        output += result.stdout + result.stderr
        log.write_text(output)
        if result.returncode != 0:
            raise BenchError(f"{command[0]} failed on {bench} (status {result.returncode}), see {log}")
    for line in output.splitlines():
        if not FIGURE.fullmatch(line.strip()):
            print(f"{bench}: {line}", file=sys.stderr)
    return parse(output, bench, names)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", help="run folder when $SIGNOFF_DIR is not set")
    arguments = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR") or arguments.dir
    if not folder:
        print("logic: set $SIGNOFF_DIR or give --dir", file=sys.stderr)
        return 1
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    try:
        for bench in BENCHES:
            figures.update(run(bench, folder))
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
