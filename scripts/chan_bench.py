#!/usr/bin/env python3
"""Whole-channel benches: each runs its decks side by side with chan_qc, then gives its strobe figures.

chan runs chan_up, chan_down and chan_pd. rate40 runs the 2 uA deck and the two mode decks, overrange
and enable, which are held at the same corner. chan_qc meters the packet charge and Cint of a kf_core
of the same netlist, and its qc and cint are the scale of every strobe count of the run.
"""

import argparse
import os
import re
import subprocess
import sys

import chanmeas
import modesmeas

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = {
    "chan": ("chan_up", "chan_down", "chan_pd"),
    "rate40": ("rate40", "overrange", "enable"),
}
SCALE = "chan_qc"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
FAILURE = re.compile(r"(^Error|error:|Timestep too small|timestep too small|simulation\(s\) aborted|doAnalyses)")


class BenchError(Exception):
    pass


def spiceinit(kit):
    osdi = os.path.join(kit, "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        path = os.path.join(osdi, name + ".osdi")
        if not os.path.isfile(path):
            raise BenchError(f"missing device model {path}")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def subcircuits(text):
    return set(name.lower() for name in SUBCKT.findall(text))


def without(text, names):
    """The text less the subcircuits named, which the netlist of the run already holds."""
    kept, skipping = [], False
    for line in text.splitlines():
        match = SUBCKT.match(line)
        if match and match.group(1).lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and re.match(r"^\.ends\b", line, re.IGNORECASE):
            skipping = False
    return "\n".join(kept)


def expand(path, given):
    """A file with its .include lines read in place, as the plain decks get them."""
    if not os.path.isfile(path):
        raise BenchError(f"missing {path}")
    folder = os.path.dirname(path)
    with open(path) as handle:
        text = handle.read()
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            lines.append(expand(os.path.normpath(os.path.join(folder, match.group(1))), given))
        else:
            lines.append(line)
    return without("\n".join(lines), given)


def deck(part, header, netlist, stdcells):
    """The part's deck with the corner header, the run's cells, and its own includes read in."""
    with open(netlist) as handle:
        given = subcircuits(handle.read())
    title, body = expand(os.path.join(ROOT, "benches", part + ".sp"), given).split("\n", 1)
    return "\n".join([title, f".include {header}", f".include {netlist}", f".include {stdcells}", body])


def simulate(directory, kit, parts):
    """Runs the parts at once, one ngspice thread each, and returns their logs."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    stdcells = os.path.join(kit, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    for path in (header, netlist, stdcells):
        if not os.path.isfile(path):
            raise BenchError(f"missing {path}")
    init = spiceinit(kit)
    runs = {}
    for part in parts:
        folder = os.path.join(directory, part)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(init)
        with open(os.path.join(folder, part + ".cir"), "w") as handle:
            handle.write(deck(part, header, netlist, stdcells))
        log = open(os.path.join(folder, part + ".log"), "w")
        runs[part] = (subprocess.Popen(["ngspice", "-b", part + ".cir"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT), log)
    logs, failures = {}, []
    for part, (process, log) in runs.items():
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = code = os.waitstatus_to_exitcode(status)
        log.close()
        logs[part + "_cpu"] = usage.ru_utime + usage.ru_stime
        with open(log.name) as handle:
            logs[part] = handle.read()
        bad = [line for line in logs[part].splitlines() if FAILURE.search(line)]
        print(f"{part}_cpu_s = {logs[part + '_cpu']:.1f}")
        if code != 0 or bad:
            failures.append(f"{part} failed (exit {code}): {bad[:3]}")
    if failures:
        raise BenchError("; ".join(failures))
    return logs


def printed(log):
    """Figures that a deck echoed as 'name = number'."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unreadable figure line: {line.strip()}") from None
    return found


def combine(up, down):
    """rate_sign_diff_pct, the down-strobe rate error less the up-strobe one."""
    for name, part in (("rate_error_pct", up), ("rate_error_dn_pct", down)):
        if isinstance(part.get(name), (Exception, type(None))):
            return chanmeas.MeasureError(f"needs {name}")
    return down["rate_error_dn_pct"] - up["rate_error_pct"]


def scale(directory):
    """qc and cint from the chan_qc part of the run."""
    values = chanmeas.read_scalars(os.path.join(directory, SCALE, SCALE + ".scalars"))
    for name in ("qc", "cint"):
        if name not in values:
            raise chanmeas.MeasureError(f"{SCALE} gave no {name}")
    return {"qc": values["qc"], "cint": values["cint"]}


def run_of(directory, part, scaled):
    """A part's waveforms with its own scalars and the run's qc and cint."""
    folder = os.path.join(directory, part)
    table = chanmeas.read_table(os.path.join(folder, part + ".dat"))
    scalars = chanmeas.read_scalars(os.path.join(folder, part + ".scalars"))
    for name in scaled:
        if name in scalars:
            raise chanmeas.MeasureError(f"{part}.scalars holds {name}, which only {SCALE} gives")
    scalars.update(scaled)
    return table, chanmeas.Run(table, scalars)


def measure(directory, bench):
    scaled = scale(directory)
    if bench == "rate40":
        results = chanmeas.figures(run_of(directory, "rate40", scaled)[1], "rate40")
        for part in ("overrange", "enable"):
            table, run = run_of(directory, part, scaled)
            try:
                figures = modesmeas.MEASURES[part](run, table)
            except chanmeas.MeasureError as error:
                results[part] = error
                continue
            repeated = set(figures) & set(results)
            if repeated:
                raise BenchError(f"{part} gives {sorted(repeated)} again")
            results.update(figures)
        return results
    results, parts = {}, {}
    for part in ("chan_up", "chan_down"):
        parts[part] = chanmeas.figures(run_of(directory, part, scaled)[1], part)
        results.update(parts[part])
    results["rate_sign_diff_pct"] = combine(parts["chan_up"], parts["chan_down"])
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", nargs="?", default="chan", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--measure-only", action="store_true", help="read the waveforms of an earlier run")
    args = parser.parse_args(argv)
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    try:
        parts = BENCHES[args.bench] + (SCALE,)
        if not args.measure_only:
            logs = simulate(args.dir, kit, parts)
            for part in parts:
                for name, value in printed(logs[part]).items():
                    print(f"{name} = {value:.6g}")
        results = measure(args.dir, args.bench)
    except (BenchError, chanmeas.MeasureError) as error:
        print(f"chan_bench: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        if isinstance(value, Exception):
            print(f"chan_bench: {name} not measured: {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
