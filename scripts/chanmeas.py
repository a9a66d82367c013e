#!/usr/bin/env python3
"""Strobe-count figures of the whole-channel decks (chan_run, rate40)."""

import argparse
import math
import os
import sys

CLOCK_PERIOD = 10e-9
SAMPLE_LEAD = 2e-9
RATE_INTERVALS = 40
# up strobes this close to the input's change of sign are left out of the up rate
REVERSAL_MARGIN = 20e-9
DOWN_INTERVALS = 9
BENCHES = ("chan_run", "rate40")


class MeasureError(Exception):
    pass


def read_table(path):
    """Reads a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise MeasureError(f"{path} is empty")
        columns = {name: [] for name in header}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: unreadable number") from None
            for name, value in zip(header, values):
                columns[name].append(value)
    if len(columns[header[0]]) < 2:
        raise MeasureError(f"{path} holds fewer than two time points")
    return columns


def read_scalars(path):
    """Reads 'name value' lines."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing scalar file {path}")
    scalars = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: expected 'name value'")
            try:
                value = float(fields[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: unreadable number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {fields[0]} is not finite")
            scalars[fields[0]] = value
    return scalars


def column(table, name):
    if name not in table:
        raise MeasureError(f"waveform column {name} missing")
    return table[name]


def rising_edges(time, signal, threshold):
    """Times at which signal rises through threshold, interpolated."""
    edges = []
    for k in range(1, len(time)):
        if signal[k - 1] < threshold <= signal[k]:
            fraction = (threshold - signal[k - 1]) / (signal[k] - signal[k - 1])
            edges.append(time[k - 1] + fraction * (time[k] - time[k - 1]))
    return edges


def value_at(time, signal, instant):
    if instant < time[0] or instant > time[-1]:
        raise MeasureError(f"instant {instant:.4e} s lies outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span <= 0:
        return signal[low]
    return signal[low] + (signal[high] - signal[low]) * (instant - time[low]) / span


def integral(time, signal, start, stop, magnitude=False):
    """Trapezoidal integral of signal (or of its magnitude) from start to stop."""
    if start < time[0] or stop > time[-1] or stop < start:
        raise MeasureError(f"integration window {start:.4e} to {stop:.4e} s lies outside the run")
    points = [(start, value_at(time, signal, start))]
    points += [(t, v) for t, v in zip(time, signal) if start < t < stop]
    points.append((stop, value_at(time, signal, stop)))
    total = 0.0
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if magnitude and v0 * v1 < 0:
            crossing = t0 + (t1 - t0) * v0 / (v0 - v1)
            total += 0.5 * abs(v0) * (crossing - t0) + 0.5 * abs(v1) * (t1 - crossing)
        elif magnitude:
            total += 0.5 * (abs(v0) + abs(v1)) * (t1 - t0)
        else:
            total += 0.5 * (v0 + v1) * (t1 - t0)
    return total


class Run:
    """One whole-channel transient: strobes, input current and integrator output."""

    def __init__(self, table, scalars):
        self.time = column(table, "time")
        self.vout = column(table, "vout")
        self.current = column(table, "iin")
        for name in ("qc", "cint", "vlogic"):
            if name not in scalars:
                raise MeasureError(f"scalar {name} missing")
        self.qc = scalars["qc"]
        self.cint = scalars["cint"]
        if self.qc <= 0 or self.cint <= 0:
            raise MeasureError("qc and cint must be positive")
        threshold = scalars["vlogic"]
        self.threshold = threshold
        self.supply = table.get("idd")
        self.up_signal = column(table, "up")
        self.dn_signal = table.get("dn", [0.0] * len(self.time))
        self.up = rising_edges(self.time, self.up_signal, threshold)
        self.dn = rising_edges(self.time, self.dn_signal, threshold)
        self.en = None
        if "en" in table:
            edges = rising_edges(self.time, table["en"], threshold)
            self.en = edges[0] if edges else None
        # the up strobes at a steady positive input: those before the input first turns negative
        self.reversal = None
        if self.up:
            later = [t for t, i in zip(self.time, self.current) if t > self.up[0] and i < 0]
            self.reversal = later[0] if later else None
        self.steady_up = [t for t in self.up if self.reversal is None or t < self.reversal - REVERSAL_MARGIN]

    def balance(self, start, stop):
        """Input charge, and the same corrected by the integrator residue."""
        charge = integral(self.time, self.current, start, stop)
        residue = self.cint * (value_at(self.time, self.vout, stop) - value_at(self.time, self.vout, start))
        return charge, charge + residue

    def rate_error(self, strobes, sign, least, most=None):
        """Rate error in percent over the last intervals between strobes, with at least `least` of them."""
        intervals = len(strobes) - 1 if most is None else min(most, len(strobes) - 1)
        if intervals < max(least, 1):
            raise MeasureError(f"{len(strobes)} strobes of one sign, {least} intervals needed")
        start = strobes[-intervals - 1] - SAMPLE_LEAD
        stop = strobes[-1] - SAMPLE_LEAD
        charge, corrected = self.balance(start, stop)
        if sign * corrected <= 0:
            raise MeasureError("input charge has the wrong sign for these strobes")
        current = charge / (stop - start)
        return 100.0 * (sign * intervals * self.qc / corrected - 1.0), current, intervals

    def supply_current(self):
        """Mean analog supply current over the up strobes of the rate figure."""
        if self.supply is None:
            raise MeasureError("waveform column idd missing")
        intervals = min(RATE_INTERVALS, len(self.steady_up) - 1)
        if intervals < 1:
            raise MeasureError("fewer than two up strobes")
        start, stop = self.steady_up[-intervals - 1], self.steady_up[-1]
        return integral(self.time, self.supply, start, stop) / (stop - start)

    def wake_time(self, after=None, qc=None):
        """From enable to the first strobe whose next interval is within a clock of Qc/I."""
        enable = self.en if after is None else after
        qc = self.qc if qc is None else qc
        if enable is None:
            raise MeasureError("no enable edge in the run")
        strobes = sorted([t for t in self.up + self.dn if t > enable])
        for first, second in zip(strobes, strobes[1:]):
            current = integral(self.time, self.current, first, second) / (second - first)
            if current == 0:
                continue
            if abs((second - first) - qc / abs(current)) <= CLOCK_PERIOD:
                return first - enable
        raise MeasureError("no valid count after enable")

    def count_error(self):
        """Signed count against signed input charge, first to last strobe, in percent."""
        if not self.up or not self.dn:
            raise MeasureError("count error needs up and down strobes")
        strobes = sorted(self.up + self.dn)
        start = strobes[0] - SAMPLE_LEAD
        stop = strobes[-1] - SAMPLE_LEAD
        net = sum(1 for t in self.up if start <= t < stop) - sum(1 for t in self.dn if start <= t < stop)
        _, corrected = self.balance(start, stop)
        gross = integral(self.time, self.current, start, stop, magnitude=True)
        if gross <= 0:
            raise MeasureError("no input charge in the window")
        return 100.0 * (net * self.qc - corrected) / gross


def figures(run, bench):
    """Every figure of the bench, or the reason it could not be measured."""
    out = {}

    def take(names, measure):
        try:
            values = measure()
        except MeasureError as error:
            for name in names:
                out[name] = error
            return
        out.update(zip(names, values))

    def forty(strobes, sign):
        rate, current, intervals = run.rate_error(strobes, sign, RATE_INTERVALS, RATE_INTERVALS)
        return rate, current * 1e9, intervals, len(strobes)

    def down_rate():
        rate, current, intervals = run.rate_error(run.dn, -1, DOWN_INTERVALS)
        return rate, current * 1e9, intervals, len(run.dn)

    if bench not in BENCHES:
        raise MeasureError(f"no figures are defined for {bench}")
    take(("rate_error_pct", "iin_up_na", "up_intervals", "up_strobes"), lambda: forty(run.steady_up, +1))
    if bench == "chan_run":
        take(("wake_us",), lambda: (run.wake_time() * 1e6,))
        take(("idd_ma",), lambda: (run.supply_current() * 1e3,))
        take(("rate_error_dn_pct", "iin_dn_na", "dn_intervals", "dn_strobes"), down_rate)
        take(("count_error_pct",), lambda: (run.count_error(),))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        table = read_table(os.path.join(args.dir, f"{args.bench}.dat"))
        scalars = read_scalars(os.path.join(args.dir, f"{args.bench}.scalars"))
        results = figures(Run(table, scalars), args.bench)
    except MeasureError as error:
        print(f"chanmeas: {error}", file=sys.stderr)
        return 1

    # a figure that could not be measured is left out, so its row fails
    for name, value in results.items():
        if isinstance(value, Exception):
            print(f"chanmeas: {name} not measured: {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
