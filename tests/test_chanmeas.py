import contextlib
import io
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import chanmeas  # noqa: E402
import chan_bench  # noqa: E402
import decks  # noqa: E402

QC = 50e-15
CINT = 2e-12
STEP = 0.5e-9


def ideal_channel(segments, packet=QC, stop=None, enable=100e-9):
    """Ideal recycling integrator clocked at 100 MHz; segments are (start time, current)."""
    vout, vcm, low, high = 0.8, 0.8, 0.55, 0.85
    rows = []
    pending = None
    strobe_until = {"up": -1.0, "dn": -1.0}
    t = 0.0
    while t <= stop:
        current = 0.0
        for start, value in segments:
            if t >= start:
                current = value
        on_edge = abs(t / 10e-9 - round(t / 10e-9)) < 1e-6 and t > enable
        if on_edge and pending is None and t > strobe_until["up"] + 10e-9 and t > strobe_until["dn"] + 10e-9:
            if vout < low:
                strobe_until["up"] = t + 10e-9
                pending = (t + 3e-9, +1)
            elif vout > high:
                strobe_until["dn"] = t + 10e-9
                pending = (t + 3e-9, -1)
        if pending and t >= pending[0]:
            vout += pending[1] * packet / CINT
            pending = None
        up = 1.2 if t < strobe_until["up"] and t >= strobe_until["up"] - 10e-9 + 0.2e-9 else 0.0
        dn = 1.2 if t < strobe_until["dn"] and t >= strobe_until["dn"] - 10e-9 + 0.2e-9 else 0.0
        en = 1.2 if t >= enable else 0.0
        rows.append((t, up, dn, vout, current, en, 0.5e-3))
        vout -= current * STEP / CINT
        t += STEP
    del vcm
    return rows


def write_run(folder, rows, bench="chan", scalars=None, header="time up dn vout iin en idd"):
    with open(os.path.join(folder, f"{bench}.dat"), "w") as handle:
        handle.write(header + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    values = {"qc": QC, "cint": CINT, "vlogic": 0.6}
    values.update(scalars or {})
    with open(os.path.join(folder, f"{bench}.scalars"), "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} {value}\n")


def measure(rows, bench="chan", scalars=None):
    with tempfile.TemporaryDirectory() as folder:
        write_run(folder, rows, bench, scalars)
        table = chanmeas.read_table(os.path.join(folder, f"{bench}.dat"))
        values = chanmeas.read_scalars(os.path.join(folder, f"{bench}.scalars"))
        run = chanmeas.Run(table, values)
    if bench != "chan":
        return chanmeas.figures(run, bench)
    figures = chanmeas.figures(run, "chan_run")
    figures["rate_sign_diff_pct"] = chan_bench.sign_difference(figures)
    return figures


SEGMENTS = [(0.0, 1e-6), (2.9e-6, -1e-6)]


class ChannelFigures(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.exact = measure(ideal_channel(SEGMENTS, stop=4.4e-6))
        rows = ideal_channel(SEGMENTS, packet=1.02 * QC, stop=4.4e-6)
        cls.large = measure(rows)
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, rows)
            cls.large_run = chanmeas.Run(chanmeas.read_table(os.path.join(folder, "chan.dat")),
                                         chanmeas.read_scalars(os.path.join(folder, "chan.scalars")))

    def test_exact_packets_read_zero(self):
        self.assertAlmostEqual(self.exact["rate_error_pct"], 0.0, delta=0.05)
        self.assertAlmostEqual(self.exact["rate_error_dn_pct"], 0.0, delta=0.05)
        self.assertAlmostEqual(self.exact["count_error_pct"], 0.0, delta=0.05)

    def test_strobes_and_current(self):
        self.assertEqual(self.exact["up_intervals"], 40)
        self.assertGreaterEqual(self.exact["dn_strobes"], 10)
        self.assertAlmostEqual(self.exact["iin_up_na"], 1000.0, delta=0.5)
        self.assertAlmostEqual(self.exact["iin_dn_na"], -1000.0, delta=0.5)
        self.assertAlmostEqual(self.exact["idd_ma"], 0.5, delta=1e-6)

    def test_large_packets_read_slow(self):
        # a 2% larger packet lowers the rate by 1/1.02 on both signs
        self.assertAlmostEqual(self.large["rate_error_pct"], 100 * (1 / 1.02 - 1), delta=0.05)
        self.assertAlmostEqual(self.large["rate_error_dn_pct"], 100 * (1 / 1.02 - 1), delta=0.05)
        self.assertAlmostEqual(self.large["rate_sign_diff_pct"], 0.0, delta=0.05)

    def test_count_error_sign(self):
        # each real packet is 2% above the nominal Qc, so the count falls short of the input
        run = self.large_run
        strobes = sorted(run.up + run.dn)
        start, stop = strobes[0] - chanmeas.SAMPLE_LEAD, strobes[-1] - chanmeas.SAMPLE_LEAD
        net = sum(1 for t in run.up if start <= t < stop) - sum(1 for t in run.dn if start <= t < stop)
        gross = chanmeas.integral(run.time, run.current, start, stop, magnitude=True)
        expected = -100.0 * 0.02 * net * QC / gross
        self.assertLess(expected, -0.3)
        self.assertAlmostEqual(self.large["count_error_pct"], expected, delta=0.03)

    def test_wake_time(self):
        # the ramp from 0.8 V to 0.55 V takes 500 ns at 1 uA from t = 0, enable at 100 ns
        self.assertAlmostEqual(self.exact["wake_us"], 0.41, delta=0.011)

    def test_swapped_strobes_read_far_off(self):
        rows = ideal_channel(SEGMENTS, stop=4.4e-6)
        swapped = [(t, dn, up, v, i, en, idd) for t, up, dn, v, i, en, idd in rows]
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, swapped)
            run = chanmeas.Run(chanmeas.read_table(os.path.join(folder, "chan.dat")),
                               chanmeas.read_scalars(os.path.join(folder, "chan.scalars")))
            with self.assertRaises(chanmeas.MeasureError):
                run.rate_error(run.up, +1, 40, 40)
            self.assertLess(run.count_error(), -40.0)

    def test_too_few_strobes_fail(self):
        # 0.9 us of ramp gives fewer than 41 up strobes
        figures = measure(ideal_channel([(0.0, 1e-6)], stop=2.3e-6))
        self.assertIsInstance(figures["rate_error_pct"], chanmeas.MeasureError)

    def test_up_rate_stops_before_the_reversal(self):
        # strobes kept from a steady 1 uA while the input turns negative at 3.6 us must not enter the up rate
        rows = []
        for t, up, dn, vout, current, en, idd in ideal_channel([(0.0, 1e-6)], stop=4.0e-6):
            rows.append((t, up, dn, vout, current if t < 3.6e-6 else -1e-6, en, idd))
        figures = measure(rows)
        self.assertAlmostEqual(figures["rate_error_pct"], 0.0, delta=0.05)
        self.assertAlmostEqual(figures["iin_up_na"], 1000.0, delta=0.5)

    def test_rate40_prints_rate_only(self):
        rows = ideal_channel([(0.0, 2e-6)], stop=2.6e-6)
        figures = measure([row for row in rows], bench="rate40")
        self.assertAlmostEqual(figures["rate_error_pct"], 0.0, delta=0.05)
        self.assertAlmostEqual(figures["iin_up_na"], 2000.0, delta=1.0)
        self.assertNotIn("count_error_pct", figures)


class Integration(unittest.TestCase):
    def test_integral_and_magnitude(self):
        time = [0.0, 1.0, 2.0]
        signal = [1.0, -1.0, -1.0]
        self.assertAlmostEqual(chanmeas.integral(time, signal, 0.0, 2.0), -1.0)
        self.assertAlmostEqual(chanmeas.integral(time, signal, 0.0, 2.0, magnitude=True), 1.5)
        self.assertAlmostEqual(chanmeas.integral(time, signal, 0.5, 1.5), -0.75)

    def test_rising_edges_only(self):
        time = [0.0, 1.0, 2.0, 3.0, 4.0]
        signal = [0.0, 1.0, 0.0, 0.0, 1.0]
        self.assertEqual(chanmeas.rising_edges(time, signal, 0.5), [0.5, 3.5])

    def test_window_outside_run_fails(self):
        with self.assertRaises(chanmeas.MeasureError):
            chanmeas.integral([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)


class BadInput(unittest.TestCase):
    def test_missing_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(chanmeas.main(["chan_run", "--dir", folder]), 1)

    def damaged_run_fails(self, name, text, mode="a"):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, ideal_channel(SEGMENTS, stop=1e-6), bench="chan_run")
            with open(os.path.join(folder, name), mode) as handle:
                handle.write(text)
            self.assertEqual(chanmeas.main(["chan_run", "--dir", folder]), 1)

    def test_garbled_line_fails(self):
        self.damaged_run_fails("chan_run.dat", "1e-6 0 0 nonsense 0 0 0\n")

    def test_short_line_fails(self):
        self.damaged_run_fails("chan_run.dat", "1e-6 0 0\n")

    def test_missing_scalar_fails(self):
        self.damaged_run_fails("chan_run.scalars", "qc 5e-14\nvlogic 0.6\n", mode="w")

    def test_garbled_scalar_fails(self):
        self.damaged_run_fails("chan_run.scalars", "cint two\n")

    def test_missing_column_fails(self):
        rows = [row[:4] + row[5:] for row in ideal_channel(SEGMENTS, stop=1e-6)]
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, rows, bench="chan_run", header="time up dn vout en idd")
            self.assertEqual(chanmeas.main(["chan_run", "--dir", folder]), 1)

    def test_no_strobes_leave_figures_out(self):
        figures = measure(ideal_channel([(0.0, 0.0)], stop=1e-6))
        for name in ("rate_error_pct", "rate_error_dn_pct", "rate_sign_diff_pct", "wake_us", "count_error_pct"):
            self.assertIsInstance(figures[name], chanmeas.MeasureError)

    def test_unmeasured_figure_is_not_printed(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, ideal_channel([(0.0, 0.0)], stop=1e-6), bench="chan_run")
            printed = io.StringIO()
            with contextlib.redirect_stdout(printed):
                self.assertEqual(chanmeas.main(["chan_run", "--dir", folder]), 0)
        self.assertNotIn("rate_error_pct =", printed.getvalue())
        self.assertIn("rate_error_pct not measured", printed.getvalue())



class TwoDecks(unittest.TestCase):
    def test_sign_difference_is_down_less_up(self):
        self.assertAlmostEqual(chan_bench.sign_difference({"rate_error_pct": 0.2, "rate_error_dn_pct": -0.3}), -0.5)
        self.assertAlmostEqual(chan_bench.sign_difference({"rate_error_pct": -0.3, "rate_error_dn_pct": 0.2}), 0.5)

    def test_sign_difference_needs_both(self):
        missing = chan_bench.sign_difference({"rate_error_pct": chanmeas.MeasureError("x"), "rate_error_dn_pct": 0.1})
        self.assertIsInstance(missing, chanmeas.MeasureError)
        self.assertIsInstance(chan_bench.sign_difference({"rate_error_pct": 0.1}), chanmeas.MeasureError)

    @staticmethod
    def write_parts(folder, rows, parts=("chan_run",), qc=QC, cint=CINT, own=None):
        """Parts with only vlogic of their own, and chan_qc with the run's qc and cint."""
        for part in parts:
            os.makedirs(os.path.join(folder, part))
            write_run(os.path.join(folder, part), rows, bench=part)
            with open(os.path.join(folder, part, f"{part}.scalars"), "w") as handle:
                handle.write("vlogic 0.6\n")
                for name, value in (own or {}).items():
                    handle.write(f"{name} {value}\n")
        os.makedirs(os.path.join(folder, "chan_qc"))
        with open(os.path.join(folder, "chan_qc", "chan_qc.scalars"), "w") as handle:
            if qc is not None:
                handle.write(f"qc {qc}\n")
            handle.write(f"cint {cint}\n")

    def test_both_parts_read(self):
        rows = ideal_channel(SEGMENTS, stop=4.4e-6)
        with tempfile.TemporaryDirectory() as folder:
            self.write_parts(folder, rows)
            figures = chan_bench.measure(folder, "chan")
        for name in ("rate_error_pct", "wake_us", "idd_ma", "rate_error_dn_pct", "count_error_pct"):
            self.assertAlmostEqual(figures[name], self.expected(name), delta=0.05)
        self.assertAlmostEqual(figures["rate_sign_diff_pct"], 0.0, delta=0.05)

    def test_qc_of_the_replica_scales_the_rate(self):
        # the channel packs 50 fC; a replica reading 55 fC makes each strobe 10% too large a count
        rows = ideal_channel(SEGMENTS, stop=4.4e-6)
        with tempfile.TemporaryDirectory() as folder:
            self.write_parts(folder, rows, qc=1.1 * QC)
            figures = chan_bench.measure(folder, "chan")
        self.assertAlmostEqual(figures["rate_error_pct"], 10.0, delta=0.1)
        self.assertAlmostEqual(figures["rate_error_dn_pct"], 10.0, delta=0.1)
        with tempfile.TemporaryDirectory() as folder:
            self.write_parts(folder, rows, parts=("overrange", "enable"), qc=0.9 * QC)
            figures = chan_bench.measure(folder, "rate40")
        self.assertAlmostEqual(figures["rate_error_pct"], -10.0, delta=0.1)

    @staticmethod
    def write_blocks(folder, qc_up_ff=50.0, skip=None):
        """Block-deck logs of an ideal integrator, as the decks print them."""
        blocks = {
            "model_int": {"vreset_mv": 0.0},
            "model_int_groups": {},
            "model_cmp": {"cmp_offset_mv": 0.0, "cmp_delay_ps": 100.0},
            "model_qc": {f"qc_{sign}_{code}_ff": 50.0 * code for sign in ("up", "dn") for code in range(1, 8)},
            "model_leak": {"leak_lo_pa": 0.0, "leak_mid_pa": 0.0, "leak_hi_pa": 0.0},
            "chan_qc": {"cint_pf": CINT * 1e12},
            "ota": {"gain_mid_db": 200.0},
        }
        blocks["model_qc"]["qc_up_1_ff"] = qc_up_ff
        for sign, polarity in (("up", 1.0), ("dn", -1.0)):
            for name in ("iso", "500ns", "200ns", "100ns"):
                blocks["model_int"][f"step_{sign}_{name}_mv"] = polarity * 25.0
            for spacing in (50, 30, 20):
                blocks["model_int_groups"][f"burst_{sign}_{spacing}ns_mv"] = polarity * 125.0
        for part, figures in blocks.items():
            if part == skip:
                continue
            os.makedirs(os.path.join(folder, part), exist_ok=True)
            with open(os.path.join(folder, part, f"{part}.log"), "w") as handle:
                handle.write("".join(f"{name} = {value}\n" for name, value in figures.items()))

    def test_model_agreement_against_chan_run(self):
        # model packets 1% above the replica's qc count 1% slow; the ideal transistor rows are exact
        rows = ideal_channel(SEGMENTS, stop=4.4e-6)
        saved = os.environ.get("SIGNOFF_VDD")
        os.environ["SIGNOFF_VDD"] = "1.2"
        try:
            for qc_up_ff, expected in ((50.0, 0.0), (50.5, -0.99)):
                with tempfile.TemporaryDirectory() as folder:
                    self.write_parts(folder, rows)
                    self.write_blocks(folder, qc_up_ff)
                    figures = chan_bench.measure(folder, "chan")
                self.assertAlmostEqual(figures["model_agreement_pct"], expected, delta=0.1)
                self.assertAlmostEqual(figures["model_packet_gain_20ns"], 1.0, places=9)
            with tempfile.TemporaryDirectory() as folder:
                self.write_parts(folder, rows)
                self.write_blocks(folder, skip="model_cmp")
                figures = chan_bench.measure(folder, "chan")
            self.assertIsInstance(figures["model_agreement_pct"], chanmeas.MeasureError)
            self.assertAlmostEqual(figures["rate_error_pct"], 0.0, delta=0.05)
        finally:
            if saved is None:
                del os.environ["SIGNOFF_VDD"]
            else:
                os.environ["SIGNOFF_VDD"] = saved

    def test_rate40_needs_its_mode_decks(self):
        rows = ideal_channel([(0.0, 2e-6)], stop=2.6e-6)
        with tempfile.TemporaryDirectory() as folder:
            self.write_parts(folder, rows, parts=("overrange",))
            with self.assertRaises(chanmeas.MeasureError):
                chan_bench.measure(folder, "rate40")

    def test_unmeasured_mode_leaves_the_rate(self):
        # a steady 2 uA has no episode above full scale and no second wake-up
        rows = ideal_channel([(0.0, 2e-6)], stop=2.6e-6)
        with tempfile.TemporaryDirectory() as folder:
            self.write_parts(folder, rows, parts=("overrange", "enable"))
            figures = chan_bench.measure(folder, "rate40")
        self.assertAlmostEqual(figures["rate_error_pct"], 0.0, delta=0.05)
        self.assertIsInstance(figures["enable"], chanmeas.MeasureError)
        self.assertNotIn("wake_again_us", figures)

    @staticmethod
    def expected(name):
        return {"wake_us": 0.41, "idd_ma": 0.5}.get(name, 0.0)

    def test_missing_part_fails(self):
        rows = ideal_channel(SEGMENTS, stop=4.4e-6)
        with tempfile.TemporaryDirectory() as folder:
            self.write_parts(folder, rows, parts=())
            with self.assertRaises(chanmeas.MeasureError):
                chan_bench.measure(folder, "chan")
            self.assertEqual(chan_bench.main(["chan", "--dir", folder, "--measure-only"]), 1)

    def test_missing_or_doubled_scale_fails(self):
        rows = ideal_channel(SEGMENTS, stop=4.4e-6)
        with tempfile.TemporaryDirectory() as folder:
            self.write_parts(folder, rows, qc=None)
            with self.assertRaises(chanmeas.MeasureError):
                chan_bench.measure(folder, "chan")
        with tempfile.TemporaryDirectory() as folder:
            self.write_parts(folder, rows, own={"qc": QC})
            with self.assertRaises(chanmeas.MeasureError):
                chan_bench.measure(folder, "chan")
        with tempfile.TemporaryDirectory() as folder:
            self.write_parts(folder, rows)
            os.remove(os.path.join(folder, "chan_qc", "chan_qc.scalars"))
            with self.assertRaises(chanmeas.MeasureError):
                chan_bench.measure(folder, "chan")

    def test_printed_figures(self):
        self.assertEqual(decks.printed("x\nidd_pd_na = 13.1\n rate = 1e-3 \n"), {"idd_pd_na": 13.1, "rate": 1e-3})
        with self.assertRaises(decks.BenchError):
            decks.printed("idd_pd_na = 1.3.1\n")

    def test_given_subcircuits_dropped(self):
        text = ".subckt kf_a x\nr1 x 0 1k\n.ends kf_a\n.subckt kf_b y\nr2 y 0 2k\n.ENDS\nv1 x 0 1\n"
        kept = decks.without(text, {"kf_a"})
        self.assertNotIn("r1", kept)
        self.assertIn("r2 y 0 2k", kept)
        self.assertIn("v1 x 0 1", kept)
        self.assertEqual(decks.subcircuits(kept), {"kf_b"})

    def test_includes_read_in(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "inner.inc"), "w") as handle:
                handle.write(".subckt kf_a x\nr1 x 0 1k\n.ends\nc1 x 0 1p\n")
            with open(os.path.join(folder, "top.sp"), "w") as handle:
                handle.write("title\n.include inner.inc\nv1 x 0 1\n")
            text = decks.expand(os.path.join(folder, "top.sp"), {"kf_a"})
            self.assertEqual(text.splitlines(), ["title", "c1 x 0 1p", "v1 x 0 1"])
            with open(os.path.join(folder, "top.sp"), "a") as handle:
                handle.write(".include missing.inc\n")
            with self.assertRaises(decks.BenchError):
                decks.expand(os.path.join(folder, "top.sp"), set())

    def test_simulation_without_signoff_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            saved = {name: os.environ.pop(name, None) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
            try:
                self.assertEqual(chan_bench.main(["chan", "--dir", folder]), 1)
            finally:
                for name, value in saved.items():
                    if value is not None:
                        os.environ[name] = value


if __name__ == "__main__":
    unittest.main()
