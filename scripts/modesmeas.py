#!/usr/bin/env python3
"""Figures of the whole-channel mode decks (overrange, enable)."""

import argparse
import os
import sys

from chanmeas import CLOCK_PERIOD, SAMPLE_LEAD, MeasureError, Run, column, read_scalars, read_table, rising_edges

UNIT_CHARGE = 50e-15
NO_INPUT_END = 1.3e-6
RATE_STEP = 2.5e-6
SATURATION = (1.55e-6, 1.9e-6)
CODE_CHANGE = 1.3e-6
SECOND_WAKE = 1.9e-6
SHORT_HIGH = (1.84e-6, 1.99e-6)
SHORT_LOW = 3.3e-6


def falling_edges(time, signal, threshold):
    return rising_edges(time, [-value for value in signal], -threshold)


def strobes(run, start, stop):
    return sorted(t for t in run.up + run.dn if start <= t < stop)


def code(run, times):
    """Charge of one packet over 50 fC, from the residue-corrected input between the strobes."""
    if len(times) < 3:
        raise MeasureError(f"{len(times)} strobes, at least three needed for a packet size")
    _, corrected = run.balance(times[0] - SAMPLE_LEAD, times[-1] - SAMPLE_LEAD)
    return abs(corrected) / (len(times) - 1) / UNIT_CHARGE


def count_error(run, times):
    """Signed count against the residue-corrected input over the strobes, in percent of the input."""
    if len(times) < 2:
        raise MeasureError("fewer than two strobes in the window")
    start, stop = times[0] - SAMPLE_LEAD, times[-1] - SAMPLE_LEAD
    net = sum(1 for t in run.up if start <= t < stop) - sum(1 for t in run.dn if start <= t < stop)
    charge, corrected = run.balance(start, stop)
    if charge == 0:
        raise MeasureError("no input charge in the window")
    return 100.0 * (net * run.qc - corrected) / abs(charge)


def overrange(run, table):
    if run.en is None:
        raise MeasureError("no enable edge in the run")
    out = {"no_input_strobes": len(strobes(run, run.en, NO_INPUT_END))}
    saturated = strobes(run, *SATURATION)
    if len(saturated) < 2:
        raise MeasureError("no strobes while the input is above full scale")
    out["over_rate_mhz"] = (len(saturated) - 1) / (saturated[-1] - saturated[0]) / 1e6
    counted = strobes(run, NO_INPUT_END, RATE_STEP)
    out["over_count_error_pct"] = count_error(run, counted)
    out["over_packets"] = len(counted)
    out["qsel_zero_code"] = code(run, counted[-6:])
    return out


def enable(run, table):
    threshold = run.threshold
    en = column(table, "en")
    falls = [t for t in falling_edges(run.time, en, threshold) if t > run.en]
    if not falls:
        raise MeasureError("en never falls after the first wake-up")
    fall = falls[0]
    rises = [t for t in rising_edges(run.time, en, threshold) if t > SECOND_WAKE]
    if not rises:
        raise MeasureError("no second wake-up")
    wake = rises[0]
    out = {"en_fall_us": fall * 1e6}
    out["qsel_count_code"] = code(run, strobes(run, CODE_CHANGE, fall))

    before = [t for t in run.up + run.dn if t < fall]
    if not before:
        raise MeasureError("no strobe before en falls")
    last = max(before)
    line = run.up_signal if last in run.up else run.dn_signal
    ends = [t for t in falling_edges(run.time, line, threshold) if t > last]
    if not ends:
        raise MeasureError("the last strobe before en falls never ends")
    out["last_strobe_ns"] = (ends[0] - last) * 1e9
    out["en_low_strobes"] = len(strobes(run, fall + 2 * CLOCK_PERIOD + 2e-9, wake))

    pwr_on = column(table, "pwr_on")
    inside = [v for t, v in zip(run.time, pwr_on) if SHORT_HIGH[0] <= t <= SHORT_HIGH[1]]
    if not inside:
        raise MeasureError("no samples around the short high pulse")
    out["short_high_pwr_on"] = 1 if max(inside) > threshold else 0

    again = strobes(run, wake, run.time[-1])
    out["wake_again_us"] = run.wake_time(after=wake, qc=2 * run.qc) * 1e6
    out["qsel_wake_code"] = code(run, again)
    rdy = column(table, "rdy")
    out["short_low_rdy_drops"] = len([t for t in falling_edges(run.time, rdy, threshold) if t > wake])
    out["short_low_strobes_after"] = len([t for t in again if t > SHORT_LOW])
    return out


MEASURES = {"overrange": overrange, "enable": enable}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(MEASURES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        table = read_table(os.path.join(args.dir, f"{args.bench}.dat"))
        scalars = read_scalars(os.path.join(args.dir, f"{args.bench}.scalars"))
        results = MEASURES[args.bench](Run(table, scalars), table)
    except MeasureError as error:
        print(f"modesmeas: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
