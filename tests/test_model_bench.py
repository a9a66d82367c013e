import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_bench  # noqa: E402

CURRENTS = [n * 1e-9 for n in (10, 19.3, 37.3, 72, 139, 268, 518, 1000)]


class Fit(unittest.TestCase):
    def test_straight_line_has_no_deviation(self):
        rates = [i / 50e-15 + 1e3 for i in CURRENTS]
        gain, offset, worst = model_bench.fit(CURRENTS, rates)
        self.assertAlmostEqual(1e15 / gain, 50.0, places=6)
        self.assertAlmostEqual(offset, 1e3, delta=1e-3)
        self.assertAlmostEqual(worst, 0.0, places=9)

    def test_one_point_off_is_found_at_either_end(self):
        for index in (0, len(CURRENTS) - 1):
            rates = [i / 50e-15 for i in CURRENTS]
            rates[index] *= 1.01
            _, _, worst = model_bench.fit(CURRENTS, rates)
            self.assertGreater(worst, 0.5)
            other = [i / 50e-15 for i in CURRENTS]
            other[index] *= 0.99
            _, _, low = model_bench.fit(CURRENTS, other)
            self.assertLess(low, -0.5)

    def test_short_sweep_fails(self):
        with self.assertRaises(model_bench.ModelError):
            model_bench.fit(CURRENTS[:7], [i / 50e-15 for i in CURRENTS[:7]])


class Parsing(unittest.TestCase):
    def test_strobes_read(self):
        output = "up 1.0e-06 0.55\nup 1.05e-06 0.56\ndn 2e-6 0.85\nup_strobes = 2\n"
        self.assertEqual(model_bench.strobe_rows(output), [(1.0e-06, 0.55), (1.05e-06, 0.56)])
        self.assertEqual(model_bench.strobe_rows(output, "dn"), [(2e-6, 0.85)])
        with self.assertRaises(model_bench.ModelError):
            model_bench.strobe_rows("up 1.0e-6x 0.5\n")
        with self.assertRaises(model_bench.ModelError):
            model_bench.strobe_rows("up 1.0e-6\n")

    def test_sweep_rate_known_answer_and_short_run(self):
        times = [2e-6 + k * 50e-9 for k in range(model_bench.SWEEP_STROBES + 1)]
        output = "".join(f"up {t:.9e} 0.55\n" for t in [1e-6] + times)
        self.assertAlmostEqual(model_bench.sweep_rate(output, 2e-12, 50e-15), 20e6, delta=1.0)
        with self.assertRaises(model_bench.ModelError):
            model_bench.sweep_rate("".join(f"up {t:.9e} 0.55\n" for t in times[:100]), 2e-12, 50e-15)

    def test_sweep_rate_residue_sign(self):
        # vout 25 mV further in the direction of the packets at the last strobe is one 50 fC packet on
        # 2 pF counted ahead of the input; 25 mV against it is one packet behind
        times = [2e-6 + k * 50e-9 for k in range(model_bench.SWEEP_STROBES + 1)]
        span = times[-1] - times[0]
        for kind, level, step in (("up", 0.55, 0.025), ("dn", 0.85, -0.025)):
            for end, packets in ((level + step, len(times) - 2), (level - step, len(times))):
                levels = [level] * (len(times) - 1) + [end]
                output = "".join(f"{kind} {t:.9e} {v}\n" for t, v in zip(times, levels))
                rate = model_bench.sweep_rate(output, 2e-12, 50e-15, kind)
                self.assertAlmostEqual(rate, packets / span, delta=20.0)
        with self.assertRaises(model_bench.ModelError):
            model_bench.sweep_rate(output, 2e-12, 50e-15, "up")

    def test_rows_read_and_garbled_rows_fail(self):
        table = model_bench.model_table("row 0 x x 0.8\nrow 2e-7 1 0 0.7\nnoise\n", 1e-6, 1e-7)
        self.assertEqual(table["up"], [0.0, 1.2])
        self.assertEqual(table["en"], [0.0, 1.2])
        self.assertEqual(table["vout"], [0.8, 0.7])
        with self.assertRaises(model_bench.ModelError):
            model_bench.model_table("row 2e-7 x 0 0.7\nrow 3e-7 0 0 0.7\n", 1e-6, 1e-7)
        with self.assertRaises(model_bench.ModelError):
            model_bench.model_table("row 2e-7 0 0\n", 1e-6, 1e-7)
        with self.assertRaises(model_bench.ModelError):
            model_bench.model_table("", 1e-6, 1e-7)


def steps(gains, opening=1.0, isolated=25.0):
    """model_int figures for packets whose charge is gains[spacing] of an isolated one, for both signs."""
    figures = {}
    for sign, polarity in (("up", 1.0), ("dn", -1.0)):
        figures[f"step_{sign}_iso_mv"] = polarity * isolated
        for spacing in (500, 200):
            figures[f"step_{sign}_{spacing}ns_mv"] = polarity * isolated * gains.get((sign, spacing), 1.0)
        figures[f"step_{sign}_100ns_mv"] = polarity * isolated * opening
        for spacing in (50, 30, 20):
            per_packet = gains.get((sign, spacing), 1.0)
            figures[f"burst_{sign}_{spacing}ns_mv"] = polarity * isolated * (opening + 4 * per_packet)
    return figures


class PacketGains(unittest.TestCase):
    def test_per_packet_gain_of_a_group(self):
        # four packets 20 ns apart at 0.9 behind an opening packet at 0.99: the group is 4.59 packets
        gains = model_bench.packet_gains(steps({("up", 20): 0.9, ("dn", 20): 0.9}, opening=0.99))
        self.assertAlmostEqual(gains[20], 0.9, places=9)
        self.assertAlmostEqual(gains[100], 0.99, places=9)
        self.assertAlmostEqual(gains[50], 1.0, places=9)

    def test_signs_averaged_and_single_packets_read(self):
        gains = model_bench.packet_gains(steps({("up", 500): 0.98, ("dn", 500): 0.96, ("up", 30): 0.94}))
        self.assertAlmostEqual(gains[500], 0.97, places=9)
        self.assertAlmostEqual(gains[30], 0.97, places=9)
        self.assertAlmostEqual(gains[200], 1.0, places=9)

    def test_missing_or_empty_step_fails(self):
        figures = steps({})
        del figures["burst_dn_30ns_mv"]
        with self.assertRaises(model_bench.ModelError):
            model_bench.packet_gains(figures)
        figures = steps({})
        figures["step_up_iso_mv"] = 0.01
        with self.assertRaises(model_bench.ModelError):
            model_bench.packet_gains(figures)


class Worse(unittest.TestCase):
    def test_either_order(self):
        self.assertEqual(model_bench.worse([0.1, -0.3]), 0.3)
        self.assertEqual(model_bench.worse([-0.3, 0.1]), 0.3)
        with self.assertRaises(model_bench.ModelError):
            model_bench.worse([])


class Parameters(unittest.TestCase):
    @staticmethod
    def figures():
        qc = {f"qc_{s}_{c}_ff": 50.0 * c for s in ("up", "dn") for c in range(1, 8)}
        gains = steps({("up", 20): 0.98, ("dn", 20): 0.96})
        return {
            "chan_qc": {"cint_pf": 2.0},
            "ota": {"gain_mid_db": 80.0},
            "model_int": dict({name: value for name, value in gains.items() if name.startswith("step_")},
                              vreset_mv=0.5),
            "model_int_groups": {name: value for name, value in gains.items() if name.startswith("burst_")},
            "model_leak": {"leak_lo_pa": -300.0, "leak_mid_pa": -500.0, "leak_hi_pa": -700.0},
            "model_cmp": {"cmp_offset_mv": 1.0, "cmp_delay_ps": 400.0},
            "model_qc": qc,
        }

    def test_known_values(self):
        values = model_bench.parameters(self.figures(), 1.2)
        self.assertAlmostEqual(values["cint"], 2e-12)
        self.assertAlmostEqual(values["gain_a"], 1e4)
        self.assertAlmostEqual(values["i_leak"], 500e-12)
        self.assertAlmostEqual(values["qc_dn_7"], 350e-15)
        self.assertAlmostEqual(values["packet_spacing_1"], 20e-9)
        self.assertAlmostEqual(values["packet_gain_1"], 0.97)
        self.assertAlmostEqual(values["packet_spacing_6"], 500e-9)
        self.assertAlmostEqual(values["packet_settled"], 1e-6)
        self.assertAlmostEqual(values["reset_offset"], 0.5e-3)
        self.assertAlmostEqual(values["cmp_delay"], 400e-12)
        # the low comparator sees vout on inn
        self.assertAlmostEqual(values["cmp_hi_offset"], 1e-3)
        self.assertAlmostEqual(values["cmp_lo_offset"], -1e-3)

    def test_missing_figure_fails(self):
        figures = self.figures()
        del figures["model_qc"]["qc_dn_4_ff"]
        with self.assertRaises(model_bench.ModelError):
            model_bench.parameters(figures, 1.2)
        figures = self.figures()
        figures["model_cmp"]["cmp_delay_ps"] = float("nan")
        with self.assertRaises(model_bench.ModelError):
            model_bench.parameters(figures, 1.2)



class Environment(unittest.TestCase):
    def test_missing_corner_supply_fails(self):
        saved = os.environ.pop("SIGNOFF_VDD", None)
        try:
            self.assertEqual(model_bench.main(["--dir", os.path.dirname(__file__), "--measure-only"]), 1)
        finally:
            if saved is not None:
                os.environ["SIGNOFF_VDD"] = saved


if __name__ == "__main__":
    unittest.main()


class Simulators(unittest.TestCase):
    def test_verilator_and_icarus_agree(self):
        # the sweep runs in Verilator and chan's agreement in Icarus; both must print the same strobes
        params = os.path.join(os.path.dirname(__file__), "cases", "short_spacing.params")
        with tempfile.TemporaryDirectory() as folder:
            outputs = [model_bench.run_model(image, params, 1e-6, 4e-6)
                       for image in (model_bench.compile_model(folder), model_bench.compile_fast(folder))]
        rows = [model_bench.strobe_rows(output) for output in outputs]
        self.assertEqual(rows[0], rows[1])
        times = [t for t, _ in rows[0]]
        self.assertAlmostEqual(40 / (times[-1] - times[-41]) / 22.22e6, 1.0, delta=0.005)
