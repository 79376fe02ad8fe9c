"""BLANS logic: the sequencer's self-checking bench and reset test in Icarus, printed as figures."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "sequencer.sv"
# bench top, its file, and the figures it must print
BENCHES = (
    ("sequencer_bench", ROOT / "benches" / "sequencer_bench.sv", ("checks", "failures")),
    ("sequencer_reset", ROOT / "benches" / "sequencer_reset.sv", ("samples", "reset_unknowns")),
)


class BenchError(Exception):
    pass


def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout + result.stderr


def figures(log, names):
    """The named figures of a bench's log, each printed exactly once as 'name = integer'."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (-?\d+)\s*$", log, re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"{name} printed {len(values)} times, expected once")
        found[name] = int(values[0])
    if not re.search(r"\$finish called", log):
        raise BenchError("the bench did not reach $finish")
    return found


def simulate(top, source, names, folder):
    image = folder / f"{top}.vvp"
    compile_log = run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), str(source), str(DESIGN)], folder)
    # The sources are ours, so any warning is a fault in them.
    if compile_log.strip():
        raise BenchError(f"iverilog warned on {top}:\n{compile_log}")
    log = run(["vvp", "-n", str(image)], folder)
    (folder / f"{top}.log").write_text(log)
    return figures(log, names)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        for top, source, names in BENCHES:
            for name, value in simulate(top, source, names, folder).items():
                print(f"{name} = {value}")
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
