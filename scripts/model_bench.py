#!/usr/bin/env python3
"""Model bench: block runs at the corner, the real-number model on their figures, and its own transistor channel."""

import argparse
import math
import os
import subprocess
import sys

import chan_bench
import chanmeas

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = ("model_qc", "model_int", "model_leak", "cmp", "ota", "model_chan", "chan_qc")
SOURCES = ("model/kf_run.sv", "model/kf_channel.sv", "rtl/kf_ctrl.sv")
SWEEP_NA = (10, 19.3, 37.3, 72, 139, 268, 518, 1000)
SWEEP_STROBES = 2500
# benches/model_chan.sp runs at -1 uA to 3.1 us. At slow the model's first strobe came 0.09 us after the
# transistor channel's, so the model runs on to 3.6 us; both rates are taken over the last 40 intervals
AGREEMENT_CURRENT = -1e-6
AGREEMENT_STOP = 3.6e-6
SPACINGS_NS = (20, 30, 50)
SETTLED_NS = 100
EN_RISE = 53e-9  # as model/kf_run.sv raises en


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
    p["vos"] = need(figures, "model_int", "vreset_mv") * 1e-3
    leaks = [need(figures, "model_leak", f"leak_{level}_pa") for level in ("lo", "mid", "hi")]
    # the deck reads current into the summing node; the model takes it out
    p["i_leak"] = -sum(leaks) / len(leaks) * 1e-12
    p["vcm"], p["vthh"], p["vthl"] = 0.8, 0.85, 0.55
    p["vout_min"], p["vout_max"] = 0.05, corner_vdd - 0.1
    p["reset_tau"] = 50e-9
    offset = need(figures, "cmp", "cmp_offset_mv") * 1e-3
    p["cmp_hi_offset"], p["cmp_lo_offset"] = offset, offset
    p["cmp_delay"] = need(figures, "cmp", "cmp_delay_ps") * 1e-12
    for code in range(1, 8):
        p[f"qc_up_{code}"] = need(figures, "model_qc", f"qc_up_{code}_ff") * 1e-15
        p[f"qc_dn_{code}"] = need(figures, "model_qc", f"qc_dn_{code}_ff") * 1e-15
    for index, spacing in enumerate(SPACINGS_NS, start=1):
        gains = []
        for sign in ("up", "dn"):
            settled = need(figures, "model_int", f"gain_{sign}_{SETTLED_NS}ns")
            gains.append(need(figures, "model_int", f"gain_{sign}_{spacing}ns") / settled)
        p[f"packet_spacing_{index}"] = spacing * 1e-9
        p[f"packet_gain_{index}"] = sum(gains) / len(gains)
    p["packet_settled"] = SETTLED_NS * 1e-9
    return p


def write_parameters(path, values):
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} {value:.9e}\n")


def compile_model(directory):
    """The model and kf_ctrl's RTL as they stand, built into the run's own folder."""
    image = os.path.join(os.path.abspath(directory), "kf_run.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", image] + [os.path.join(ROOT, f) for f in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return image


def run_model(image, params, current, stop, table_step=None):
    command = ["vvp", "-n", image, f"+kf_params={params}", f"+current={current:.9e}",
               "+qsel=1", f"+stop={stop:.9e}"]
    if table_step:
        command.append(f"+table={table_step:.3e}")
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


def model_table(output, current):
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
        table["en"].append(1.2 if time > EN_RISE else 0.0)
        table["idd"].append(0.0)
    if len(table["time"]) < 2:
        raise ModelError("the model wrote no waveform rows")
    return table


def sweep_rate(output, cint, qc):
    """Strobes per second after wake-up, corrected by the integrator residue between the first and last strobe.

    Both ends are read at a strobe, so the packet that starts there is in the same state at each end.
    """
    rows = [row for row in strobe_rows(output) if row[0] > 2e-6]
    if len(rows) < SWEEP_STROBES:
        raise ModelError(f"{len(rows)} strobes, fewer than {SWEEP_STROBES}")
    (first, v_first), (last, v_last) = rows[0], rows[-1]
    # up packets raise vout, so a rise over the window is charge counted ahead of the input
    packets = len(rows) - 1 - cint * (v_last - v_first) / qc
    return packets / (last - first)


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


def transistor_rate_error(directory, scaled):
    run = chan_bench.run_of(directory, "model_chan", scaled)[1]
    figures = chanmeas.figures(run, "model_chan")
    value = figures.get("rate_error_pct")
    if not isinstance(value, float):
        raise ModelError(f"transistor rate not measured: {value}")
    return value


def model_rate_error(image, params, qc, cint):
    output = run_model(image, params, AGREEMENT_CURRENT, AGREEMENT_STOP, table_step=0.5e-9)
    table = model_table(output, AGREEMENT_CURRENT)
    run = chanmeas.Run(table, {"qc": qc, "cint": cint, "vlogic": 0.6})
    value = chanmeas.figures(run, "model_chan").get("rate_error_pct")
    if not isinstance(value, float):
        raise ModelError(f"model rate not measured: {value}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--measure-only", action="store_true", help="read the block runs of an earlier run")
    args = parser.parse_args(argv)
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    try:
        if "SIGNOFF_VDD" not in os.environ:
            raise ModelError("SIGNOFF_VDD must be set")
        vdd = float(os.environ["SIGNOFF_VDD"])
        image = compile_model(args.dir)
        if not args.measure_only:
            logs = chan_bench.simulate(args.dir, kit, BLOCKS)
        else:
            logs = {}
            for part in BLOCKS:
                with open(os.path.join(args.dir, part, part + ".log")) as handle:
                    logs[part] = handle.read()
        figures = {part: chan_bench.printed(logs[part]) for part in BLOCKS}
        values = parameters(figures, vdd)
        params = os.path.join(os.path.abspath(args.dir), "kf_channel.params")
        write_parameters(params, values)

        scaled = chan_bench.scale(args.dir)
        transistor = transistor_rate_error(args.dir, scaled)
        model = model_rate_error(image, params, scaled["qc"], values["cint"])

        currents, rates = [], []
        for nanoamps in SWEEP_NA:
            current = nanoamps * 1e-9
            stop = 2e-6 + 1.3 * SWEEP_STROBES * values["qc_up_1"] / current
            rates.append(sweep_rate(run_model(image, params, current, stop), values["cint"], values["qc_up_1"]))
            currents.append(current)
        gain, offset, worst = fit(currents, rates)
    except (ModelError, chan_bench.BenchError, chanmeas.MeasureError, OSError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"param_{name} = {value:.6g}")
    print(f"transistor_rate_error_pct = {transistor:.6g}")
    print(f"model_rate_error_pct = {model:.6g}")
    print(f"agreement_pct = {model - transistor:.6g}")
    for current, rate in zip(currents, rates):
        print(f"sweep_{current * 1e9:g}na_mhz = {rate * 1e-6:.6g}")
    print(f"fit_qc_ff = {1e15 / gain:.6g}")
    print(f"fit_offset_khz = {offset * 1e-3:.6g}")
    print(f"nonlinearity_pct = {abs(worst):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
