#!/usr/bin/env python3
"""Draws the loop gain of the pm bench at every corner (doc/plots/loop_gain.png)."""

import argparse
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
import plotdata  # noqa: E402

COLORS = {"typical": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
LOOPS = (("a", "dump", "-"), ("b", "precharge", "--"), ("r", "reset", ":"))


def read_corner(folder):
    log = os.path.join(folder, "run.log")
    figures = plotdata.printed(log)
    # the deck prints phase_margin_deg for the dump, then for the precharge
    dump, precharge = plotdata.numbers(figures, "phase_margin_deg", log, count=2)
    corner = {
        "margin": {"a": dump, "b": precharge, "r": plotdata.number(figures, "reset_margin_deg", log)},
        "ugf": {
            "a": plotdata.number(figures, "ugf_mhz", log) * 1e6,
            "b": plotdata.number(figures, "ugf_precharge_mhz", log) * 1e6,
            "r": plotdata.number(figures, "reset_ugf_mhz", log) * 1e6,
        },
    }

    path = os.path.join(folder, "pm_loop.dat")
    names = ["frequency"] + [f"{kind}_{loop}" for loop, _, _ in LOOPS for kind in ("mag", "ph")]
    columns = plotdata.table(path, names)
    frequency = columns["frequency"]
    if frequency[0] <= 0 or any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise plotdata.PlotError(f"{path}: frequency is not positive and rising")
    plotdata.check_span(path, frequency, max(plotdata.analysis_stops(os.path.join(folder, "run.sp"), "ac")))
    if any(value <= 0 for loop, _, _ in LOOPS for value in columns[f"mag_{loop}"]):
        raise plotdata.PlotError(f"{path}: a loop gain magnitude is not positive")
    corner["columns"] = columns
    return corner


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help="pm folder of a signoff run, holding typical/, slow/ and fast/")
    parser.add_argument("-o", "--output", default="doc/plots/loop_gain.png")
    args = parser.parse_args(argv)
    try:
        corners = {name: read_corner(plotdata.corner_folder(args.bench, name)) for name in plotdata.CORNERS}
    except plotdata.PlotError as error:
        print(f"plot_loop: {error}", file=sys.stderr)
        return 1

    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.6))
    handles = []
    for name, corner in corners.items():
        color = COLORS[name]
        columns = corner["columns"]
        for loop, _, style in LOOPS:
            magnitude = [20 * math.log10(value) for value in columns[f"mag_{loop}"]]
            gain.semilogx(columns["frequency"], magnitude, color=color, linestyle=style, linewidth=0.8)
            phase.semilogx(columns["frequency"], columns[f"ph_{loop}"], color=color, linestyle=style,
                           linewidth=0.8)
            gain.plot(corner["ugf"][loop], 0, "o", color=color, markersize=3)
            phase.plot(corner["ugf"][loop], corner["margin"][loop], "o", color=color, markersize=3)
        margin = min(corner["margin"]["a"], corner["margin"]["b"])
        ugf = corner["ugf"]["a" if margin == corner["margin"]["a"] else "b"]
        handles.append(Line2D([], [], color=color, marker="o", markersize=3, linewidth=0.8,
                              label=f"{name}: {margin:.1f} deg at {ugf / 1e6:.1f} MHz, "
                                    f"reset {corner['margin']['r']:.1f} deg"))

    styles = [Line2D([], [], color="black", linestyle=style, linewidth=0.8, label=label) for _, label, style in LOOPS]
    gain.axhline(0, color="grey", linewidth=0.5)
    gain.set_ylabel("loop gain (dB)")
    gain.legend(handles=handles, loc="lower left", fontsize=7, frameon=False)
    gain.grid(True, which="major", linewidth=0.3)

    phase.axhline(0, color="grey", linewidth=0.5)
    phase.set_ylabel("phase + 180 (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.legend(handles=styles, loc="lower left", fontsize=7, frameon=False)
    phase.grid(True, which="major", linewidth=0.3)
    phase.set_xlim(corners["typical"]["columns"]["frequency"][0], corners["typical"]["columns"]["frequency"][-1])

    plotdata.save(figure, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
