import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import logic_bench  # noqa: E402

BENCH_OUTPUT = """ok   wake_rdy
miss up_rate: 39.00 packets of input charge over 40 strobes
failures = 1
tb/kf_logic_tb.sv:329: $finish called at 18355000 (1ps)
"""


class ReadFigure(unittest.TestCase):
    def test_value(self):
        self.assertEqual(logic_bench.read_figure(BENCH_OUTPUT, "failures"), 1)
        self.assertEqual(logic_bench.read_figure("unknown_outputs = 0\n", "unknown_outputs"), 0)

    def test_missing_line(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.read_figure("ok   wake_rdy\n", "failures")

    def test_garbled_line(self):
        for text in ("failures = many\n", "failures = -1\n", "failures = 2.5\n", "failures=0\n"):
            with self.assertRaises(logic_bench.BenchError, msg=text):
                logic_bench.read_figure(text, "failures")

    def test_repeated_line(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.read_figure("failures = 0\nfailures = 0\n", "failures")

    def test_other_names_ignored(self):
        text = "unknown_outputs = 3\nfailures = 0\n"
        self.assertEqual(logic_bench.read_figure(text, "failures"), 0)


if __name__ == "__main__":
    unittest.main()
