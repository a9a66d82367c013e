#!/usr/bin/env python3
"""Draws chan_run of a chan run, vout and the strobes (doc/plots/chan_typical.png)."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
import chan_bench  # noqa: E402
import chanmeas  # noqa: E402
import plotdata  # noqa: E402

# window thresholds of benches/channel_bench.inc
THRESHOLDS = ((0.85, "vthh"), (0.55, "vthl"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="chan run folder, holding chan_run/ and chan_qc/")
    parser.add_argument("-o", "--output", default="doc/plots/chan_typical.png")
    parser.add_argument("--title", help="default: chan_run and the corner that names the run folder")
    args = parser.parse_args(argv)

    try:
        if not os.path.isdir(args.run):
            raise plotdata.PlotError(f"missing run folder {args.run}")
        scaled = chan_bench.scale(args.run)
        _, run = chan_bench.run_of(args.run, "chan_run", scaled)
        deck = os.path.join(args.run, "chan_run", "chan_run.cir")
        plotdata.check_span(os.path.join(args.run, "chan_run", "chan_run.dat"), run.time,
                            max(plotdata.analysis_stops(deck, "tran")))
        if not run.up or not run.dn:
            raise plotdata.PlotError(f"chan_run in {args.run} has {len(run.up)} up and {len(run.dn)} down strobes")
    except (chanmeas.MeasureError, plotdata.PlotError) as error:
        print(f"plot_chan: {error}", file=sys.stderr)
        return 1

    title = args.title
    if title is None:
        corner = os.path.basename(os.path.normpath(args.run))
        title = f"chan_run, {corner} corner" if corner in plotdata.CORNERS else "chan_run"
    time_us = [t * 1e6 for t in run.time]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4), height_ratios=[3, 1])
    top.plot(time_us, run.vout, linewidth=0.7, color="tab:blue", label="vout")
    for level, name in THRESHOLDS:
        top.axhline(level, color="grey", linewidth=0.6, linestyle="--")
        top.text(time_us[-1], level, f" {name}", va="center", fontsize=8)
    top.set_ylabel("vout (V)")
    top.set_title(title, fontsize=9)
    top.legend(loc="upper right", fontsize=8)

    bottom.eventplot([[t * 1e6 for t in run.up], [t * 1e6 for t in run.dn]], colors=["tab:green", "tab:red"],
                     lineoffsets=[1, 0], linelengths=0.8, linewidths=0.7)
    bottom.set_yticks([1, 0], ["up", "dn"])
    bottom.set_xlabel("time (us)")
    if run.en is not None:
        for axis in (top, bottom):
            axis.axvline(run.en * 1e6, color="black", linewidth=0.6)
        top.text(run.en * 1e6, 0.05, " en", fontsize=8)

    plotdata.save(figure, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
