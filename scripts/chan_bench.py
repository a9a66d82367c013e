#!/usr/bin/env python3
"""Whole-channel benches: each runs its decks a few at a time with chan_qc, then gives its strobe figures.

chan runs chan_run (wake-up at +1 uA, 40 up strobes, then ten down strobes at -1 uA) and chan_pd, and
the model's block decks, from which it runs the model on chan_run's input up to the reversal. rate40 runs
the mode decks, overrange, which ends on 40 strobes at 2 uA, and enable. chan_qc meters the packet charge
and Cint of a kf_core of the same netlist, and its qc and cint are the scale of every strobe count of the run.
"""

import argparse
import os
import re
import subprocess
import sys

import chanmeas
import modesmeas

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# longest first, since the decks share a few workers
BENCHES = {
    "chan": ("chan_run", "model_int", "model_int_groups", "chan_pd", "model_qc", "model_cmp", "model_leak", "ota"),
    "rate40": ("overrange", "enable"),
}
SCALE = "chan_qc"
# decks that set the length of their bench; they leave the niceness that CI runs signoff at
LEADS = ("chan_run", "overrange", "enable")
# chan_run's input up to its reversal, enable and first clock edge, for the model run of the agreement figure
AGREEMENT_CURRENT = 1e-6
AGREEMENT_STOP = 3.6e-6
AGREEMENT_EN = 103.05e-9
AGREEMENT_CLOCK = 2.05e-9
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


def workers():
    """Decks a bench runs at once. signoff keeps about a run a core going and starts the three chan runs
    and rate40 first, so each takes a quarter of the cores it may use (nproc); KAOFLUX_WORKERS overrides it."""
    given = os.environ.get("KAOFLUX_WORKERS")
    if given is not None:
        if not given.isdigit() or int(given) < 1:
            raise BenchError(f"KAOFLUX_WORKERS must be a whole number from 1, not {given!r}")
        return int(given)
    return max(1, len(os.sched_getaffinity(0)) // 4)


def lead_priority():
    """Back to niceness 0 from the niceness that the bench inherited, where the system allows it."""
    try:
        os.setpriority(os.PRIO_PROCESS, 0, 0)
    except OSError:
        pass


def simulate(directory, kit, parts):
    """Runs the parts, at most workers() at a time in the order given, one ngspice thread each, and
    returns their logs."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    stdcells = os.path.join(kit, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    for path in (header, netlist, stdcells):
        if not os.path.isfile(path):
            raise BenchError(f"missing {path}")
    init = spiceinit(kit)
    for part in parts:
        folder = os.path.join(directory, part)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(init)
        with open(os.path.join(folder, part + ".cir"), "w") as handle:
            handle.write(deck(part, header, netlist, stdcells))

    limit = workers()
    waiting, running = list(parts), {}
    logs, failures = {}, []
    while waiting or running:
        while waiting and len(running) < limit:
            part = waiting.pop(0)
            folder = os.path.join(directory, part)
            log = open(os.path.join(folder, part + ".log"), "w")
            process = subprocess.Popen(["ngspice", "-b", part + ".cir"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT,
                                       preexec_fn=lead_priority if part in LEADS else None)
            running[process.pid] = (part, process, log)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        part, process, log = running.pop(pid)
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


def read_logs(directory, parts):
    """The logs of an earlier run's parts."""
    logs = {}
    for part in parts:
        path = os.path.join(directory, part, part + ".log")
        if not os.path.isfile(path):
            raise BenchError(f"missing {path}")
        with open(path) as handle:
            logs[part] = handle.read()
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
        # the 2 uA rate is the last 40 up strobes of the overrange deck
        results = chanmeas.figures(run_of(directory, "overrange", scaled)[1], "rate40")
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
    results = chanmeas.figures(run_of(directory, "chan_run", scaled)[1], "chan_run")
    results["rate_sign_diff_pct"] = combine(results, results)
    results.update(agreement(directory, scaled, results.get("rate_error_pct")))
    return results


def agreement(directory, scaled, transistor):
    """The model on parameters from this run's block decks, on chan_run's input and window, against chan_run."""
    import model_bench

    try:
        if not isinstance(transistor, float):
            raise BenchError(f"chan_run gave no rate error: {transistor}")
        vdd = os.environ.get("SIGNOFF_VDD")
        if vdd is None:
            raise BenchError("SIGNOFF_VDD must be set")
        logs = read_logs(directory, model_bench.BLOCKS)
        values = model_bench.parameters(model_bench.block_figures(logs), float(vdd))
        params = os.path.join(os.path.abspath(directory), "kf_channel.params")
        model_bench.write_parameters(params, values)
        image = model_bench.compile_model(directory)
        model = model_bench.model_rate_error(image, params, scaled["qc"], scaled["cint"], AGREEMENT_CURRENT,
                                             AGREEMENT_STOP, AGREEMENT_EN, AGREEMENT_CLOCK)
    except (BenchError, model_bench.ModelError, chanmeas.MeasureError, ValueError) as error:
        failed = chanmeas.MeasureError(str(error))
        return {"model_rate_error_pct": failed, "model_agreement_pct": failed}
    gains = {f"model_packet_gain_{values[f'packet_spacing_{k}'] * 1e9:.0f}ns": values[f"packet_gain_{k}"]
             for k in range(1, len(model_bench.SINGLE_NS + model_bench.BURST_NS) + 1)}
    return dict(gains, model_rate_error_pct=model, model_agreement_pct=model - transistor)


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
