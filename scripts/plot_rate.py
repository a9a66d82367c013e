#!/usr/bin/env python3
"""Draws the model bench's count rate sweep and its deviation from the fitted line (doc/plots/rate_sweep.png)."""

import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
import model_bench  # noqa: E402
import plotdata  # noqa: E402

SWEEP = re.compile(r"^sweep_(up|dn)_(.+)na_mhz$")
MARKERS = {"up": "o-", "dn": "s--"}
COLORS = {"typical": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
# the printed rates and fit carry six digits, which moves a deviation by a few thousandths of a percent
ROUNDING_PCT = 0.01


def read_corner(folder):
    log = os.path.join(folder, "command.log")
    figures = plotdata.printed(log)
    return {kind: read_sign(figures, log, kind) for kind in ("up", "dn")}


def read_sign(figures, log, kind):
    points = {}
    for name in figures:
        match = SWEEP.match(name)
        if not match or match.group(1) != kind:
            continue
        try:
            nanoamps = float(match.group(2))
        except ValueError:
            raise plotdata.PlotError(f"{log}: unreadable sweep current in {name}") from None
        points[nanoamps] = plotdata.number(figures, name, log)
    expected = sorted(model_bench.SWEEP_NA)
    if len(points) != len(expected) or any(abs(a - b) > 1e-6 * b for a, b in zip(sorted(points), expected)):
        found = ", ".join(f"{value:g}" for value in sorted(points))
        raise plotdata.PlotError(f"{log}: sweep at {found} nA, expected {', '.join(f'{v:g}' for v in expected)} nA")

    qc = plotdata.number(figures, f"fit_{kind}_qc_ff", log) * 1e-15
    offset = plotdata.number(figures, f"fit_{kind}_offset_khz", log) * 1e3
    nonlinearity = plotdata.number(figures, f"nonlinearity_{kind}_pct", log)
    if qc <= 0:
        raise plotdata.PlotError(f"{log}: fit_{kind}_qc_ff is not positive")
    if any(rate <= 0 for rate in points.values()):
        raise plotdata.PlotError(f"{log}: a sweep rate is not positive")

    currents = [nanoamps * 1e-9 for nanoamps in sorted(points)]
    rates = [points[nanoamps] * 1e6 for nanoamps in sorted(points)]
    deviations = [100.0 * (rate - (current / qc + offset)) / rate for current, rate in zip(currents, rates)]
    worst = max(abs(value) for value in deviations)
    if abs(worst - nonlinearity) > ROUNDING_PCT:
        raise plotdata.PlotError(f"{log}: the {kind} sweep deviates by up to {worst:.4f}% from the printed fit, "
                                 f"but nonlinearity_{kind}_pct = {nonlinearity}")
    return {"currents": currents, "rates": rates, "deviations": deviations, "qc": qc, "offset": offset,
            "nonlinearity": nonlinearity}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help="model folder of a signoff run, holding a folder for each corner run")
    parser.add_argument("-o", "--output", default="doc/plots/rate_sweep.png")
    args = parser.parse_args(argv)
    try:
        corners = {name: read_corner(plotdata.corner_folder(args.bench, name))
                   for name in plotdata.present_corners(args.bench)}
    except plotdata.PlotError as error:
        print(f"plot_rate: {error}", file=sys.stderr)
        return 1

    figure, (rate, deviation) = plt.subplots(1, 2, figsize=(7, 3.6))
    for name, signs in corners.items():
        color = COLORS[name]
        up = signs["up"]
        nanoamps = [current * 1e9 for current in up["currents"]]
        fitted = [(current / up["qc"] + up["offset"]) * 1e-6 for current in up["currents"]]
        rate.loglog(nanoamps, [value * 1e-6 for value in up["rates"]], "o", color=color, markersize=4,
                    label=f"{name}, up, fitted Qc {up['qc'] * 1e15:.2f} fC")
        rate.loglog(nanoamps, fitted, color=color, linewidth=0.7)
        for kind, sign in signs.items():
            deviation.semilogx([current * 1e9 for current in sign["currents"]], sign["deviations"], MARKERS[kind],
                               color=color, markersize=3, linewidth=0.7,
                               label=f"{name} {kind}, {sign['nonlinearity']:.3f}%")

    rate.set_xlabel("input current (nA)")
    rate.set_ylabel("up count rate (MHz)")
    rate.grid(True, which="major", linewidth=0.3)
    rate.legend(loc="upper left", fontsize=7, frameon=False)

    deviation.axhline(0, color="grey", linewidth=0.5)
    deviation.set_xlabel("input current (nA)")
    deviation.set_ylabel("deviation from the fit (% of reading)")
    deviation.grid(True, which="major", linewidth=0.3)
    deviation.legend(loc="best", fontsize=7, frameon=False)

    plotdata.save(figure, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
