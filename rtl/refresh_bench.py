#!/usr/bin/env python3
"""Refresh controller testbench around the Semkeep model, compiled and run in Icarus."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/semkeep_refresh.sv", "model/semkeep.sv", "rtl/refresh_tb.sv"]
DEFAULT_PARAMS = "model/params/tt.txt"

# Lines that Icarus, the model or the shell print when a run dies
CRASH_MARKERS = ("FATAL:", "VVP error", "internal error", "Segmentation fault", "core dumped",
                 "Assertion", "Aborted", "Killed")


class BenchError(Exception):
    pass


def read_count(text, name="failures"):
    """N from the one line 'name = N' in the bench's output.

    The bench ends with its 'failures = N' line and prints one line starting with FAIL for
    every failing check before it, so a run that stopped early, printed a second summary or
    lost count of its FAIL lines is refused rather than read."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for line in lines:
        if any(marker in line for marker in CRASH_MARKERS):
            raise BenchError(f"the run crashed: {line!r}")

    found = [line for line in lines if re.match(rf"{re.escape(name)}\b", line)]
    if not found:
        raise BenchError(f"no '{name} = N' line in the output")
    if len(found) > 1:
        raise BenchError(f"{len(found)} '{name}' lines in the output")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", found[0])
    if not match:
        raise BenchError(f"garbled line: {found[0]!r}")
    value = int(match.group(1))

    if not lines[-1].startswith("failures"):
        raise BenchError(f"output goes on after the summary: {lines[-1]!r}")
    if name == "failures":
        failing = sum(1 for line in lines if line.startswith("FAIL "))
        if failing != value:
            raise BenchError(f"{failing} failing checks printed, summary says {value}")
    return value


def run(options):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    sources = [ROOT / source for source in SOURCES]
    params = Path(options.params)
    if not params.is_absolute():
        params = ROOT / params
    for path in sources + [params]:
        if not path.is_file():
            raise BenchError(f"missing file {path}")

    default = ROOT / "build" / ("refresh_record" if options.record_ms else "refresh")
    folder = Path(os.environ.get("SIGNOFF_DIR") or default)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "refresh_tb.vvp"
    log = folder / "run.log"
    for stale in (image, log):
        stale.unlink(missing_ok=True)

    # compile
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in sources],
                              cwd=folder, capture_output=True, text=True, timeout=120)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    # simulate
    command = ["vvp", "-n", str(image), f"+semkeep_params={params}",
               f"+period_ns={options.period_ns}", f"+vdd={options.vdd}", f"+vwl={options.vwl}",
               f"+vref={options.vref}"]
    if options.record_ms:
        command.append(f"+record_ms={options.record_ms}")
    timeout = options.timeout or 120 + 60 * options.record_ms
    try:
        simulated = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                   timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp ran past {timeout:.0f} s") from None
    output = simulated.stdout + simulated.stderr
    log.write_text(output)
    if simulated.returncode != 0:
        raise BenchError(f"vvp exited with {simulated.returncode}, see {log}")

    figures = {}
    if options.record_ms:
        figures["lost_bits"] = read_count(output, "lost_bits")
    figures["failures"] = read_count(output)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=DEFAULT_PARAMS,
                        help="model parameter file of one corner (default %(default)s)")
    parser.add_argument("--record-ms", type=float, default=0.0,
                        help="run this many ms of traffic and report lost_bits as well")
    parser.add_argument("--period-ns", type=float, default=5.0, help="clock period")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--vwl", type=float, default=2.5)
    parser.add_argument("--vref", type=float, default=0.95)
    parser.add_argument("--timeout", type=float, default=0.0, help="seconds for vvp")
    options = parser.parse_args(argv)
    try:
        figures = run(options)
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"error: refresh_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
