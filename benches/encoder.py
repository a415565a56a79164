# Encoder logic bench in Icarus

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "encoder.sv"
TABLE = ROOT / "tests" / "cases" / "encoder_slots.csv"
TESTBENCHES = {"encoder_tb": [f"+table={TABLE}"], "encoder_reset_tb": [f"+table={TABLE}"]}
COUNTS = ("checks", "failures", "unknowns")


class BenchError(Exception):
    pass


def parse_summary(name, log):
    """Counts from the one summary line that testbench `name` prints at its end."""
    prefix = f"{name} summary:"
    lines = [line for line in log.splitlines() if line.startswith(prefix)]
    if not lines:
        raise BenchError(f"{name} ended without its summary line")
    if len(lines) > 1:
        raise BenchError(f"{name} printed {len(lines)} summary lines")
    pattern = prefix + r" " + r", ".join(rf"(\d+) {count}" for count in COUNTS) + r"\s*"
    match = re.fullmatch(pattern, lines[0])
    if not match:
        raise BenchError(f"{name}: garbled summary line: {lines[0]!r}")
    counts = dict(zip(COUNTS, (int(group) for group in match.groups())))
    if counts["checks"] == 0:
        raise BenchError(f"{name} made no checks")
    return counts


def run(command, log_path):
    print("running", " ".join(str(part) for part in command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stdout.write(result.stdout + result.stderr)
        raise BenchError(f"{command[0]} exited with {result.returncode} (log in {log_path})")
    return result.stdout


def run_testbench(name, folder):
    source = ROOT / "benches" / f"{name}.sv"
    executable = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-I", str(source.parent), "-o", str(executable), "-s", name, str(source), str(RTL)],
        folder / f"{name}.compile.log")
    log = run(["vvp", "-n", str(executable), *TESTBENCHES[name]], folder / f"{name}.log")
    for line in log.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(f"  {line}")
    counts = parse_summary(name, log)
    print(f"{name}: {counts['checks']} checks, {counts['failures']} failures, {counts['unknowns']} unknowns",
          flush=True)
    return counts


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", os.getcwd()))
    folder.mkdir(parents=True, exist_ok=True)
    totals = dict.fromkeys(COUNTS, 0)
    try:
        for name in TESTBENCHES:
            counts = run_testbench(name, folder)
            for key in COUNTS:
                totals[key] += counts[key]
    except (BenchError, OSError) as error:
        print(f"encoder bench failed: {error}", file=sys.stderr)
        return 1
    print(f"failures = {totals['failures']}")
    print(f"unknowns = {totals['unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
