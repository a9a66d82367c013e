import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import chanmeas  # noqa: E402
import modesmeas  # noqa: E402
from test_chanmeas import CINT, QC, ideal_channel, write_run  # noqa: E402

STEP = 0.5e-9


def write(folder, bench, names, rows):
    write_run(folder, rows, bench=bench, header=" ".join(names))


def overrange_rows(packet=QC, swap=False, swap_after=0.0):
    segments = [(0.0, 0.0), (1.3e-6, 3e-6), (1.9e-6, 1e-6), (2.5e-6, 2e-6)]
    rows = []
    for t, up, dn, vout, current, en, _ in ideal_channel(segments, packet=packet, stop=3.8e-6, enable=53e-9):
        if swap and t >= swap_after:
            up, dn = dn, up
        rows.append((t, up, dn, en, 1.2 if t > 0.75e-6 else 0.0, vout, current))
    return rows


def enable_rows(strobe_list, fall=1.6e-6, wake=2.0e-6, stop=3.8e-6, strobe_end=None, pwr_glitch=False):
    """1 uA throughout; strobe_list holds (time, packet charge) of up strobes, each 10 ns long."""
    rows = []
    t = 0.0
    while t <= stop:
        en = 1.2 if (53e-9 <= t < fall or t >= wake) else 0.0
        up = 0.0
        for time, _ in strobe_list:
            end = strobe_end if (strobe_end and time < fall < time + 10e-9) else time + 10e-9
            if time <= t < end:
                up = 1.2
        delivered = sum(charge for time, charge in strobe_list if time + 3e-9 <= t)
        vout = 0.8 - 1e-6 * t / CINT + delivered / CINT
        rdy = 1.2 if (0.75e-6 < t < fall or t > wake + 0.7e-6) else 0.0
        pwr_on = 1.2 if (0.1e-6 < t < fall + 30e-9 or t > wake + 40e-9) else 0.0
        if pwr_glitch and 1.852e-6 < t < 1.862e-6:
            pwr_on = 1.2
        rows.append((t, up, 0.0, en, rdy, vout, 1e-6, pwr_on))
        t += STEP
    return rows


def standard_strobes(extra=()):
    first = [(1.25e-6 + 50e-9 * k, QC) for k in range(7)]
    second = [(3.2e-6 + 100e-9 * k, 2 * QC) for k in range(6)]
    return sorted(first + second + list(extra))


ENABLE_NAMES = ("time", "up", "dn", "en", "rdy", "vout", "iin", "pwr_on")
OVERRANGE_NAMES = ("time", "up", "dn", "en", "rdy", "vout", "iin")


def measure(bench, rows, names):
    with tempfile.TemporaryDirectory() as folder:
        write(folder, bench, names, rows)
        table = chanmeas.read_table(os.path.join(folder, f"{bench}.dat"))
        scalars = chanmeas.read_scalars(os.path.join(folder, f"{bench}.scalars"))
        return modesmeas.MEASURES[bench](chanmeas.Run(table, scalars), table)


class Overrange(unittest.TestCase):
    def test_known_answer(self):
        figures = measure("overrange", overrange_rows(), OVERRANGE_NAMES)
        self.assertEqual(figures["no_input_strobes"], 0)
        self.assertAlmostEqual(figures["over_rate_mhz"], 50.0, delta=0.3)
        self.assertAlmostEqual(figures["over_count_error_pct"], 0.0, delta=0.1)
        self.assertAlmostEqual(figures["qsel_zero_code"], 1.0, delta=0.02)

    def test_double_packet(self):
        figures = measure("overrange", overrange_rows(packet=2 * QC), OVERRANGE_NAMES)
        self.assertAlmostEqual(figures["qsel_zero_code"], 2.0, delta=0.04)
        self.assertLess(figures["over_count_error_pct"], -40.0)

    def test_swapped_strobes(self):
        figures = measure("overrange", overrange_rows(swap=True), OVERRANGE_NAMES)
        self.assertLess(figures["over_count_error_pct"], -150.0)

    def test_count_ends_at_the_2ua_step(self):
        # strobes swapped only once the input is at 2 uA must leave the overrange count alone
        figures = measure("overrange", overrange_rows(swap=True, swap_after=2.5e-6), OVERRANGE_NAMES)
        self.assertAlmostEqual(figures["over_count_error_pct"], 0.0, delta=0.1)
        self.assertAlmostEqual(figures["qsel_zero_code"], 1.0, delta=0.02)

    def test_no_saturation_fails(self):
        rows = [row for row in overrange_rows() if row[0] < 1.5e-6]
        with self.assertRaises(chanmeas.MeasureError):
            measure("overrange", rows, OVERRANGE_NAMES)


class Enable(unittest.TestCase):
    def test_known_answer(self):
        figures = measure("enable", enable_rows(standard_strobes()), ENABLE_NAMES)
        self.assertAlmostEqual(figures["en_fall_us"], 1.6, delta=0.002)
        self.assertAlmostEqual(figures["qsel_count_code"], 1.0, delta=0.02)
        self.assertAlmostEqual(figures["qsel_wake_code"], 2.0, delta=0.04)
        self.assertAlmostEqual(figures["last_strobe_ns"], 10.0, delta=0.6)
        self.assertEqual(figures["en_low_strobes"], 0)
        self.assertEqual(figures["short_high_pwr_on"], 0)
        self.assertAlmostEqual(figures["wake_again_us"], 1.2, delta=0.01)
        self.assertEqual(figures["short_low_rdy_drops"], 0)
        self.assertEqual(figures["short_low_strobes_after"], 5)

    def test_faults_show(self):
        cut = standard_strobes([(1.597e-6, QC)])
        figures = measure("enable", enable_rows(cut, strobe_end=1.6e-6), ENABLE_NAMES)
        self.assertAlmostEqual(figures["last_strobe_ns"], 3.0, delta=0.6)
        late = standard_strobes([(1.7e-6, QC)])
        figures = measure("enable", enable_rows(late, pwr_glitch=True), ENABLE_NAMES)
        self.assertEqual(figures["en_low_strobes"], 1)
        self.assertEqual(figures["short_high_pwr_on"], 1)

    def test_no_second_wake_fails(self):
        rows = enable_rows(standard_strobes(), wake=5e-6)
        with self.assertRaises(chanmeas.MeasureError):
            measure("enable", rows, ENABLE_NAMES)


class BadInput(unittest.TestCase):
    def test_missing_and_garbled(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(modesmeas.main(["enable", "--dir", folder]), 1)
            write(folder, "enable", ENABLE_NAMES[:-1], [row[:-1] for row in enable_rows(standard_strobes())])
            self.assertEqual(modesmeas.main(["enable", "--dir", folder]), 1)
            with open(os.path.join(folder, "enable.dat"), "a") as handle:
                handle.write("4e-6 x 0 0 0 0 0\n")
            self.assertEqual(modesmeas.main(["enable", "--dir", folder]), 1)


if __name__ == "__main__":
    unittest.main()
