import os
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases")
SOURCES = ["model/kf_run.sv", "model/kf_channel.sv", "rtl/kf_ctrl.sv"]
QC = 50e-15


class Model(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if shutil.which("iverilog") is None or shutil.which("vvp") is None:
            raise RuntimeError("iverilog and vvp are needed to run the model")
        cls.folder = tempfile.TemporaryDirectory()
        cls.image = os.path.join(cls.folder.name, "kf_run.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", cls.image] + SOURCES, cwd=ROOT, check=True)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_model(self, case, current, stop, qsel=1):
        arguments = ["vvp", "-n", self.image, f"+kf_params={os.path.join(CASES, case)}",
                     f"+current={current}", f"+stop={stop}", f"+qsel={qsel}"]
        return subprocess.run(arguments, capture_output=True, text=True, timeout=60)

    def strobes(self, case, current, stop, qsel=1):
        result = self.run_model(case, current, stop, qsel)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        times = {"up": [], "dn": []}
        for line in result.stdout.splitlines():
            fields = line.split()
            if len(fields) == 3 and fields[0] in times:
                times[fields[0]].append(float(fields[1]))
        return times

    def assert_rate(self, times, current, charge, strobes):
        self.assertGreaterEqual(len(times), strobes + 1, f"{len(times)} strobes")
        first, last = times[-strobes - 1], times[-1]
        expected = abs(current) * (last - first) / charge
        self.assertLessEqual(abs(expected - strobes), 1.0, f"{expected:.3f} packets of input for {strobes} strobes")

    def test_known_answer(self):
        times = self.strobes("ideal.params", 1e-6, 3.5e-6)
        self.assert_rate(times["up"], 1e-6, QC, 40)
        self.assertAlmostEqual(40 / (times["up"][-1] - times["up"][-41]), 20e6, delta=0.5e6)
        self.assertEqual(times["dn"], [])

    def test_sign_swap(self):
        times = self.strobes("ideal.params", -1e-6, 3.5e-6)
        self.assert_rate(times["dn"], -1e-6, QC, 40)
        self.assertAlmostEqual(40 / (times["dn"][-1] - times["dn"][-41]), 20e6, delta=0.5e6)
        self.assertEqual(times["up"], [])

    def test_code(self):
        times = self.strobes("ideal.params", 2e-6, 3.5e-6, qsel=4)
        self.assert_rate(times["up"], 2e-6, 4 * QC, 20)

    def rate(self, times, strobes=40):
        self.assertGreaterEqual(len(times), strobes + 1, f"{len(times)} strobes")
        return strobes / (times[-1] - times[-strobes - 1])

    def test_spacing_gain(self):
        # packets 40 to 50 ns apart carry 0.9 of 50 fC, so 1 uA needs 1/0.9 as many
        times = self.strobes("short_spacing.params", 1e-6, 4e-6)
        self.assertAlmostEqual(self.rate(times["up"]) / 22.22e6, 1.0, delta=0.005)
        ideal = self.strobes("ideal.params", 1e-6, 4e-6)
        self.assertAlmostEqual(self.rate(ideal["up"]) / 20.0e6, 1.0, delta=0.005)

    def test_each_sign_has_its_own_charge(self):
        times = self.strobes("unequal_signs.params", 1e-6, 4e-6)
        self.assertAlmostEqual(self.rate(times["up"]) / 20.0e6, 1.0, delta=0.005)
        times = self.strobes("unequal_signs.params", -1e-6, 4e-6)
        self.assertAlmostEqual(self.rate(times["dn"]) / 18.18e6, 1.0, delta=0.005)

    def test_leakage(self):
        times = self.strobes("leaky.params", 1e-6, 4e-6)
        self.assert_rate(times["up"], 1e-6 - 1e-7, QC, 40)

    def test_missing_file(self):
        result = self.run_model("absent.params", 1e-6, 1e-6)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot open", result.stdout + result.stderr)

    def test_garbled_line(self):
        result = self.run_model("garbled.params", 1e-6, 1e-6)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("line 8", result.stdout + result.stderr)

    def test_missing_parameter(self):
        result = self.run_model("incomplete.params", 1e-6, 1e-6)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("qc_dn_4", result.stdout + result.stderr)


if __name__ == "__main__":
    unittest.main()
