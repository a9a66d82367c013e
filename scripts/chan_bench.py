#!/usr/bin/env python3
"""Whole-channel benches: each runs its decks a few at a time with chan_qc, then gives its strobe figures.

chan runs chan_run (wake-up at +1 uA, 40 up strobes, then ten down strobes at -1 uA) and chan_pd, and
the model's block decks, from which it runs the model on chan_run's input up to the reversal. rate40 runs
the mode decks, overrange, which ends on 40 strobes at 2 uA, and enable. chan_qc meters the packet charge
and Cint of a kf_core of the same netlist, and its qc and cint are the scale of every strobe count of the run.
"""

import argparse
import os
import sys

import chanmeas
import model_bench
import modesmeas
from decks import BenchError, printed, read_logs, simulate

# longest first, since the decks share a few workers
BENCHES = {
    "chan": ("chan_run", "model_int", "model_int_groups", "chan_pd", "model_qc", "model_cmp", "model_leak", "ota"),
    "rate40": ("overrange", "enable"),
}
SCALE = "chan_qc"
# decks that set the length of their bench; they leave the niceness that CI runs signoff at
LONG_DECKS = ("chan_run", "overrange", "enable")
# chan_run's input up to its reversal, enable and first clock edge, for the model run of the agreement figure
AGREEMENT_CURRENT = 1e-6
AGREEMENT_STOP = 3.6e-6
AGREEMENT_EN = 103.05e-9
AGREEMENT_CLOCK = 2.05e-9
def sign_difference(figures):
    """rate_sign_diff_pct, the down-strobe rate error less the up-strobe one."""
    for name in ("rate_error_pct", "rate_error_dn_pct"):
        if isinstance(figures.get(name), (Exception, type(None))):
            return chanmeas.MeasureError(f"needs {name}")
    return figures["rate_error_dn_pct"] - figures["rate_error_pct"]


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
    results["rate_sign_diff_pct"] = sign_difference(results)
    results.update(agreement(directory, scaled, results.get("rate_error_pct")))
    return results


def agreement(directory, scaled, transistor):
    """The model on parameters from this run's block decks, on chan_run's input and window, against chan_run."""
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
            logs = simulate(args.dir, kit, parts, LONG_DECKS)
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
