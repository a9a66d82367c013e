#!/usr/bin/env python3
"""Draws the packet charge error of the qc bench at every code and corner (doc/plots/qc_codes.png)."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
import plotdata  # noqa: E402

CODES = (1, 2, 4, 7)
SIGNS = (("up", "^"), ("dn", "v"))
LIMIT_PCT = 1.0
COLORS = {"typical": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}


def read_corner(folder):
    log = os.path.join(folder, "run.log")
    figures = plotdata.printed(log)
    return {(code, sign): plotdata.number(figures, f"qc_c{code}_{sign}_pct", log)
            for code in CODES for sign, _ in SIGNS}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help="qc folder of a signoff run, holding typical/, slow/ and fast/")
    parser.add_argument("-o", "--output", default="doc/plots/qc_codes.png")
    args = parser.parse_args(argv)
    try:
        corners = {name: read_corner(plotdata.corner_folder(args.bench, name)) for name in plotdata.CORNERS}
    except plotdata.PlotError as error:
        print(f"plot_qc: {error}", file=sys.stderr)
        return 1

    figure, axis = plt.subplots(figsize=(7, 3.6))
    positions = range(len(CODES))
    for offset, (name, errors) in zip((-0.25, 0.0, 0.25), corners.items()):
        for shift, (sign, marker) in zip((-0.05, 0.05), SIGNS):
            axis.plot([p + offset + shift for p in positions], [errors[(code, sign)] for code in CODES], marker,
                      color=COLORS[name], markersize=6, label=f"{name}, {'down' if sign == 'dn' else sign}")

    for level in (-LIMIT_PCT, LIMIT_PCT):
        axis.axhline(level, color="tab:red", linewidth=0.8, linestyle="--")
        axis.text(len(CODES) - 0.55, level, f"{level:+.0f}% limit", color="tab:red", fontsize=7,
                  ha="right", va="bottom" if level > 0 else "top")
    axis.axhline(0, color="grey", linewidth=0.5)
    worst = max(abs(value) for errors in corners.values() for value in errors.values())
    span = max(1.3 * LIMIT_PCT, 1.1 * worst)
    axis.set_ylim(-span, span)
    axis.set_xticks(list(positions), [str(code) for code in CODES])
    axis.set_xlabel("code")
    axis.set_ylabel("packet charge error (%)")
    axis.grid(True, axis="y", linewidth=0.3)
    axis.legend(loc="center left", bbox_to_anchor=(1.0, 0.5), fontsize=7, frameon=False)

    plotdata.save(figure, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
