#!/usr/bin/env python3
"""Draws the datasheet's whole-channel plot from a chan run folder (doc/plots/chan_typical.png)."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
import chanmeas  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder holding chan_down.dat and chan_down.scalars")
    parser.add_argument("-o", "--output", default="doc/plots/chan_typical.png")
    parser.add_argument("--title", default="chan, typical corner (tt, 1.2 V, 27 C), schematic")
    args = parser.parse_args(argv)

    table = chanmeas.read_table(os.path.join(args.run, "chan_down.dat"))
    run = chanmeas.Run(table, chanmeas.read_scalars(os.path.join(args.run, "chan_down.scalars")))
    time_us = [t * 1e6 for t in run.time]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 4.8), height_ratios=[3, 1])
    top.plot(time_us, run.vout, linewidth=0.7, color="tab:blue", label="vout")
    for level, name in ((0.85, "vthh"), (0.55, "vthl")):
        top.axhline(level, color="grey", linewidth=0.6, linestyle="--")
        top.text(time_us[-1], level, f" {name}", va="center", fontsize=8)
    top.set_ylabel("vout (V)")
    top.set_title(args.title, fontsize=10)
    top.legend(loc="upper right", fontsize=8)

    bottom.eventplot([[t * 1e6 for t in run.up], [t * 1e6 for t in run.dn]], colors=["tab:green", "tab:red"],
                     lineoffsets=[1, 0], linelengths=0.8, linewidths=0.7)
    bottom.set_yticks([1, 0], ["up", "dn"])
    bottom.set_xlabel("time (us)")
    if run.en is not None:
        for axis in (top, bottom):
            axis.axvline(run.en * 1e6, color="black", linewidth=0.6)
        top.text(run.en * 1e6, 0.9, " en", fontsize=8)

    figure.tight_layout()
    os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
    figure.savefig(args.output, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
