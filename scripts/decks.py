"""The ngspice runs of the command benches: each deck with the run's cells, a few at a time, and its printed figures."""

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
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
    """Decks a command bench runs at once. signoff keeps about a run a core going and starts the three chan
    runs and rate40 first, so each takes a quarter of the cores it may use (nproc); KAOFLUX_WORKERS overrides it."""
    given = os.environ.get("KAOFLUX_WORKERS")
    if given is not None:
        if not given.isdigit() or int(given) < 1:
            raise BenchError(f"KAOFLUX_WORKERS must be a whole number from 1, not {given!r}")
        return int(given)
    return max(1, len(os.sched_getaffinity(0)) // 4)


def normal_priority():
    """Back to niceness 0 from the niceness that the bench inherited, where the system allows it."""
    try:
        os.setpriority(os.PRIO_PROCESS, 0, 0)
    except OSError:
        pass


def simulate(directory, kit, parts, long_decks=()):
    """Runs the parts, at most workers() at a time in the order given, one ngspice thread each, and
    returns their logs. The long decks, which set the length of their bench, run at niceness 0."""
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
                                       preexec_fn=normal_priority if part in long_decks else None)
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
