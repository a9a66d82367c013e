#!/usr/bin/env python3
"""Model bench: block runs at the corner, and the real-number model on their figures from 10 nA to 1 uA."""

import argparse
import math
import os
import subprocess
import sys

import chanmeas
import decks

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = ("model_int", "model_int_groups", "model_cmp", "model_qc", "model_leak", "chan_qc", "ota")
SOURCES = ("model/kf_run.sv", "model/kf_channel.sv", "rtl/kf_ctrl.sv")
SWEEP_NA = (10, 19.3, 37.3, 72, 139, 268, 518, 1000)
SWEEP_STROBES = 2500
SINGLE_NS = (500, 200, 100)
BURST_NS = (50, 30, 20)
BURST_PACKETS = 4
SETTLED_NS = 1000


class ModelError(Exception):
    pass


def need(figures, part, name):
    value = figures.get(part, {}).get(name)
    if value is None or not math.isfinite(value):
        raise ModelError(f"{part} gave no {name}")
    return value


def parameters(figures, corner_vdd):
    """The model's parameter file, from the figures that the block runs printed."""
    p = {}
    p["cint"] = need(figures, "chan_qc", "cint_pf") * 1e-12
    gain_db = need(figures, "ota", "gain_mid_db")
    p["gain_a"] = 10 ** (gain_db / 20)
    p["reset_offset"] = need(figures, "model_int", "vreset_mv") * 1e-3
    leaks = [need(figures, "model_leak", f"leak_{level}_pa") for level in ("lo", "mid", "hi")]
    # the deck reads current into the summing node; the model takes it out
    p["i_leak"] = -sum(leaks) / len(leaks) * 1e-12
    p["vcm"], p["vthh"], p["vthl"] = 0.8, 0.85, 0.55
    p["vout_min"], p["vout_max"] = 0.05, corner_vdd - 0.1
    p["reset_tau"] = 50e-9
    # model_cmp.sp reads the offset on inp; the low comparator has vout on inn, so it trips at vthl less it
    offset = need(figures, "model_cmp", "cmp_offset_mv") * 1e-3
    p["cmp_hi_offset"], p["cmp_lo_offset"] = offset, -offset
    p["cmp_delay"] = need(figures, "model_cmp", "cmp_delay_ps") * 1e-12
    for code in range(1, 8):
        p[f"qc_up_{code}"] = need(figures, "model_qc", f"qc_up_{code}_ff") * 1e-15
        p[f"qc_dn_{code}"] = need(figures, "model_qc", f"qc_dn_{code}_ff") * 1e-15
    gains = packet_gains(dict(figures.get("model_int", {}), **figures.get("model_int_groups", {})))
    for index, spacing in enumerate(sorted(gains), start=1):
        p[f"packet_spacing_{index}"] = spacing * 1e-9
        p[f"packet_gain_{index}"] = gains[spacing]
    p["packet_settled"] = SETTLED_NS * 1e-9
    return p


def packet_gains(steps):
    """Charge of one packet against an isolated one, by its spacing from the one before, both signs averaged.

    model_int reads packets 500, 200 and 100 ns apart one by one. At 50, 30 and 20 ns model_int_groups
    reads a group: an opening packet 100 ns after one of its sign, then BURST_PACKETS more at the spacing.
    """
    def step(name):
        value = steps.get(name)
        if value is None or not math.isfinite(value):
            raise ModelError(f"model_int and model_int_groups gave no {name}")
        return value

    gains = {spacing: [] for spacing in SINGLE_NS + BURST_NS}
    for sign in ("up", "dn"):
        isolated = step(f"step_{sign}_iso_mv")
        if abs(isolated) < 1.0:
            raise ModelError(f"model_int: isolated {sign} packet of {isolated:.3g} mV")
        single = {}
        for spacing in SINGLE_NS:
            single[spacing] = step(f"step_{sign}_{spacing}ns_mv") / isolated
            gains[spacing].append(single[spacing])
        for spacing in BURST_NS:
            group = step(f"burst_{sign}_{spacing}ns_mv") / isolated
            gains[spacing].append((group - single[100]) / BURST_PACKETS)
    averaged = {}
    for spacing, values in gains.items():
        averaged[spacing] = sum(values) / len(values)
        if not 0.0 < averaged[spacing] < 2.0:
            raise ModelError(f"model_int: packet gain {averaged[spacing]:.4g} at {spacing} ns")
    return averaged


def write_parameters(path, values):
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} {value:.9e}\n")


def compile_model(directory):
    """The model and kf_ctrl's RTL as they stand, built by Icarus into the run's own folder."""
    image = os.path.join(os.path.abspath(directory), "kf_run.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", image] + [os.path.join(ROOT, f) for f in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return image


def compile_fast(directory):
    """The same sources built by Verilator on one job, for the long sweep runs."""
    build = os.path.join(os.path.abspath(directory), "kf_run_verilator")
    result = subprocess.run(["verilator", "--binary", "-j", "1", "--sched-zero-delay", "--Mdir", build,
                             "--top-module", "kf_run", "-o", "kf_run"] + [os.path.join(ROOT, f) for f in SOURCES],
                            capture_output=True, text=True)
    image = os.path.join(build, "kf_run")
    if result.returncode != 0 or not os.path.isfile(image):
        raise ModelError(f"verilator failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return image


def run_model(image, params, current, stop, table_step=None, en_at=None, clock_start=None):
    simulator = ["vvp", "-n", image] if image.endswith(".vvp") else [image]
    command = simulator + [f"+kf_params={params}", f"+current={current:.9e}", "+qsel=1", f"+stop={stop:.9e}"]
    if table_step:
        command.append(f"+table={table_step:.3e}")
    if en_at is not None:
        command.append(f"+en_at={en_at:.6e}")
    if clock_start is not None:
        command.append(f"+clock_start={clock_start:.6e}")
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or "fatal" in result.stderr.lower():
        raise ModelError(f"model run failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return result.stdout


def strobe_rows(output, kind="up"):
    """(time, vout) at each strobe of one sign, as the model prints them."""
    rows = []
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0] == kind:
            if len(fields) != 3:
                raise ModelError(f"unreadable strobe line: {line}")
            try:
                rows.append((float(fields[1]), float(fields[2])))
            except ValueError:
                raise ModelError(f"unreadable strobe line: {line}") from None
    return rows


def model_table(output, current, en_at):
    """The model's rows as the columns that chanmeas reads."""
    table = {name: [] for name in ("time", "up", "dn", "vout", "iin", "en", "idd")}
    for line in output.splitlines():
        fields = line.split()
        if not fields or fields[0] != "row":
            continue
        if len(fields) != 5:
            raise ModelError(f"unreadable row: {line}")
        try:
            time, vout = float(fields[1]), float(fields[4])
            # strobes are unknown until the synchroniser has seen en low
            if time < 100e-9 and fields[2] in "xz" and fields[3] in "xz":
                up, dn = 0, 0
            else:
                up, dn = int(fields[2]), int(fields[3])
        except ValueError:
            raise ModelError(f"unreadable row: {line}") from None
        table["time"].append(time)
        table["up"].append(1.2 * up)
        table["dn"].append(1.2 * dn)
        table["vout"].append(vout)
        table["iin"].append(current)
        table["en"].append(1.2 if time > en_at else 0.0)
        table["idd"].append(0.0)
    if len(table["time"]) < 2:
        raise ModelError("the model wrote no waveform rows")
    return table


def sweep_rate(output, cint, qc, kind="up"):
    """Strobes per second after wake-up, corrected by the integrator residue between the first and last strobe.

    Both ends are read at a strobe, so the packet that starts there is in the same state at each end.
    """
    rows = [row for row in strobe_rows(output, kind) if row[0] > 2e-6]
    if len(rows) < SWEEP_STROBES:
        raise ModelError(f"{len(rows)} {kind} strobes, fewer than {SWEEP_STROBES}")
    (first, v_first), (last, v_last) = rows[0], rows[-1]
    # up packets raise vout and down packets lower it, so a move in their direction over the window is
    # charge counted ahead of the input
    direction = 1.0 if kind == "up" else -1.0
    packets = len(rows) - 1 - direction * cint * (v_last - v_first) / qc
    return packets / (last - first)


def sweep(image, params, values, kind):
    """Residue-corrected count rate of one sign at each sweep current, and its straight-line fit."""
    sign = 1.0 if kind == "up" else -1.0
    qc = values[f"qc_{kind}_1"]
    currents, rates = [], []
    for nanoamps in SWEEP_NA:
        current = nanoamps * 1e-9
        stop = 2e-6 + 1.3 * SWEEP_STROBES * qc / current
        output = run_model(image, params, sign * current, stop)
        rates.append(sweep_rate(output, values["cint"], qc, kind))
        currents.append(current)
    return currents, rates, fit(currents, rates)


def fit(currents, rates):
    """Least-squares gain and offset, and the largest deviation from them in % of reading."""
    n = len(currents)
    if n < 8:
        raise ModelError("the sweep needs at least eight points")
    mean_i = sum(currents) / n
    mean_r = sum(rates) / n
    sxx = sum((i - mean_i) ** 2 for i in currents)
    if sxx == 0:
        raise ModelError("the sweep currents are all equal")
    gain = sum((i - mean_i) * (r - mean_r) for i, r in zip(currents, rates)) / sxx
    offset = mean_r - gain * mean_i
    worst = 0.0
    for i, r in zip(currents, rates):
        deviation = 100.0 * (r - (gain * i + offset)) / r
        if abs(deviation) > abs(worst):
            worst = deviation
    return gain, offset, worst


def model_rate_error(image, params, qc, cint, current, stop, en_at, clock_start):
    """The model's residue-corrected rate error over the last 40 up strobes, as chanmeas reads chan_run."""
    output = run_model(image, params, current, stop, table_step=0.5e-9, en_at=en_at, clock_start=clock_start)
    table = model_table(output, current, en_at)
    run = chanmeas.Run(table, {"qc": qc, "cint": cint, "vlogic": 0.6})
    value = chanmeas.figures(run, "chan_run").get("rate_error_pct")
    if not isinstance(value, float):
        raise ModelError(f"model rate not measured: {value}")
    return value


def block_figures(logs):
    return {part: decks.printed(logs[part]) for part in BLOCKS}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--measure-only", action="store_true", help="read the block runs of an earlier run")
    parser.add_argument("--gains-of", nargs=2, metavar=("MODEL_INT_LOG", "GROUPS_LOG"),
                        help="print the packet gains of a model_int and a model_int_groups log and stop")
    args = parser.parse_args(argv)
    if args.gains_of:
        try:
            steps = {}
            for path in args.gains_of:
                with open(path) as handle:
                    steps.update(decks.printed(handle.read()))
            gains = packet_gains(steps)
        except (ModelError, decks.BenchError, OSError) as error:
            print(f"model_bench: {error}", file=sys.stderr)
            return 1
        for spacing, gain in sorted(gains.items()):
            print(f"packet_gain_{spacing}ns = {gain:.6g}")
        return 0
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    try:
        if "SIGNOFF_VDD" not in os.environ:
            raise ModelError("SIGNOFF_VDD must be set")
        vdd = float(os.environ["SIGNOFF_VDD"])
        image = compile_fast(args.dir)
        if not args.measure_only:
            logs = decks.simulate(args.dir, kit, BLOCKS)
        else:
            logs = decks.read_logs(args.dir, BLOCKS)
        values = parameters(block_figures(logs), vdd)
        params = os.path.join(os.path.abspath(args.dir), "kf_channel.params")
        write_parameters(params, values)
        fits = {kind: sweep(image, params, values, kind) for kind in ("up", "dn")}
    except (ModelError, decks.BenchError, chanmeas.MeasureError, OSError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"param_{name} = {value:.6g}")
    for index in range(1, len(SINGLE_NS + BURST_NS) + 1):
        spacing = values[f"packet_spacing_{index}"] * 1e9
        print(f"packet_gain_{spacing:.0f}ns = {values[f'packet_gain_{index}']:.6g}")
    for kind, (currents, rates, (gain, offset, deviation)) in fits.items():
        for current, rate in zip(currents, rates):
            print(f"sweep_{kind}_{current * 1e9:g}na_mhz = {rate * 1e-6:.6g}")
        print(f"fit_{kind}_qc_ff = {1e15 / gain:.6g}")
        print(f"fit_{kind}_offset_khz = {offset * 1e-3:.6g}")
        print(f"nonlinearity_{kind}_pct = {abs(deviation):.6g}")
    print(f"nonlinearity_pct = {worse(fit[2] for _, _, fit in fits.values()):.6g}")
    return 0


def worse(deviations):
    """The larger magnitude of the signs' deviations."""
    values = [abs(value) for value in deviations]
    if not values:
        raise ModelError("no sweep to judge")
    return max(values)


if __name__ == "__main__":
    sys.exit(main())
