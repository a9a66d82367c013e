#!/usr/bin/env python3
"""Logic bench of kf_ctrl around the channel model, and the reset test of kf_ctrl alone."""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
MODEL = ["model/kf_channel.sv", "rtl/kf_ctrl.sv"]


class BenchError(Exception):
    pass


def read_figure(text, name):
    """The one value printed as 'name = N' in a bench's output."""
    values = []
    for line in text.splitlines():
        if line.split("=")[0].strip() != name:
            continue
        match = re.fullmatch(rf"{re.escape(name)} = (\d+)", line.strip())
        if not match:
            raise BenchError(f"unreadable line: {line.strip()}")
        values.append(int(match.group(1)))
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines give {name}, one expected")
    return values[0]


def run(command, log):
    """Runs one step from the project's root, keeps its output in log, and returns its standard output."""
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def logic_bench(folder):
    # Verilator builds one thread and one make job, so the bench stays on a single core
    build = os.path.join(folder, "kf_logic_tb")
    run(["verilator", "--binary", "-j", "1", "--sched-zero-delay", "--Mdir", build,
         "--top-module", "kf_logic_tb", "tb/kf_logic_tb.sv"] + MODEL + ["-o", "kf_logic_tb"],
        os.path.join(folder, "kf_logic_tb.build.log"))
    output = run([os.path.join(build, "kf_logic_tb")], os.path.join(folder, "kf_logic_tb.log"))
    return output, read_figure(output, "failures")


def reset_test(folder):
    image = os.path.join(folder, "kf_reset_tb.vvp")
    run(["iverilog", "-g2012", "-o", image, "tb/kf_reset_tb.sv", "rtl/kf_ctrl.sv"],
        os.path.join(folder, "kf_reset_tb.build.log"))
    output = run(["vvp", "-n", image], os.path.join(folder, "kf_reset_tb.log"))
    return output, read_figure(output, "unknown_outputs")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "logic")),
                        help="work folder (default: $SIGNOFF_DIR, else build/logic)")
    folder = os.path.abspath(parser.parse_args().folder)
    os.makedirs(folder, exist_ok=True)

    try:
        logic_output, failures = logic_bench(folder)
        reset_output, unknown = reset_test(folder)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for line in logic_output.splitlines() + reset_output.splitlines():
        if line.startswith(("miss ", "unknown ")):
            print(line)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
