"""Readers of the signoff run folders for the datasheet plots."""

import math
import os
import re

import chanmeas

CORNERS = ("typical", "slow", "fast")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)$")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.IGNORECASE)
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class PlotError(Exception):
    pass


def corner_folder(bench, corner):
    if not os.path.isdir(bench):
        raise PlotError(f"missing run folder {bench}")
    folder = os.path.join(bench, corner)
    if not os.path.isdir(folder):
        raise PlotError(f"no {corner} run in {bench}")
    return folder


def present_corners(bench):
    """Corner folders that a bench folder holds, in the order of CORNERS."""
    if not os.path.isdir(bench):
        raise PlotError(f"missing run folder {bench}")
    found = [corner for corner in CORNERS if os.path.isdir(os.path.join(bench, corner))]
    if not found:
        raise PlotError(f"{bench} holds no run of {', '.join(CORNERS)}")
    return found


def printed(path):
    """Every 'name = value' line of a log, each name with its values in the order printed."""
    if not os.path.isfile(path):
        raise PlotError(f"missing {path}")
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(match.group(2))
    return figures


def numbers(figures, name, path, count=1):
    """The values printed under name, which must be printed exactly count times."""
    values = figures.get(name, [])
    if len(values) != count:
        raise PlotError(f"{path}: {name} printed {len(values)} times, {count} expected")
    result = []
    for text in values:
        try:
            value = float(text)
        except ValueError:
            raise PlotError(f"{path}: {name} = {text} is not a number") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}: {name} = {text} is not finite")
        result.append(value)
    return result


def number(figures, name, path):
    return numbers(figures, name, path)[0]


def table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        columns = chanmeas.read_table(path)
    except chanmeas.MeasureError as error:
        raise PlotError(str(error)) from None
    for name in names:
        if name not in columns:
            raise PlotError(f"{path}: column {name} missing")
        if not all(math.isfinite(value) for value in columns[name]):
            raise PlotError(f"{path}: column {name} holds a value that is not finite")
    return columns


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise PlotError(f"unreadable number {text}")
    suffix = (match.group(2) or "").lower()
    return float(match.group(1)) * SCALES.get(suffix, 1.0)


def analysis_stops(deck, analysis):
    """Stop values of the deck's tran or ac lines, so that a waveform can be checked to cover its run."""
    if not os.path.isfile(deck):
        raise PlotError(f"missing deck {deck}")
    with open(deck, errors="replace") as handle:
        lines = handle.read().splitlines()
    # tran tstep tstop, ac dec points fstart fstop
    position = {"tran": 2, "ac": 4}[analysis]
    stops = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == analysis and len(fields) > position:
            stops.append(spice_number(fields[position]))
    if not stops:
        raise PlotError(f"{deck} holds no {analysis} line")
    return stops


def check_span(path, scale, stop):
    """The waveform must reach the stop of its analysis, or the run was cut short."""
    if scale[-1] < stop * (1 - 1e-6):
        raise PlotError(f"{path} ends at {scale[-1]:.6g}, short of the analysis stop {stop:.6g}")


def save(figure, path):
    figure.tight_layout()
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    figure.savefig(path, dpi=100)
