import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import decks  # noqa: E402

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

# stands in for ngspice: notes when it starts and ends, and fails on a deck named in FAKE_FAIL
FAKE = """#!/bin/sh
deck="$2"
echo "start $(date +%s.%N) $deck" >> "$FAKE_LOG"
echo "$deck $(nice)" >> "$FAKE_LOG.nice"
sleep 0.3
echo "end $(date +%s.%N) $deck" >> "$FAKE_LOG"
case "$deck" in "$FAKE_FAIL") echo "Error: fake failure"; exit 1 ;; esac
echo "done"
"""


class Pool(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        root = self.folder.name
        bin_dir = os.path.join(root, "bin")
        os.makedirs(bin_dir)
        with open(os.path.join(bin_dir, "ngspice"), "w") as handle:
            handle.write(FAKE)
        os.chmod(os.path.join(bin_dir, "ngspice"), 0o755)
        for name in ("header.spice", "netlist.spice"):
            with open(os.path.join(root, name), "w") as handle:
                handle.write("* empty\n")
        self.saved = {name: os.environ.get(name) for name in
                      ("PATH", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "KAOFLUX_WORKERS", "FAKE_LOG", "FAKE_FAIL")}
        os.environ["PATH"] = bin_dir + os.pathsep + os.environ["PATH"]
        os.environ["SIGNOFF_HEADER"] = os.path.join(root, "header.spice")
        os.environ["SIGNOFF_NETLIST"] = os.path.join(root, "netlist.spice")
        os.environ["FAKE_LOG"] = os.path.join(root, "fake.log")
        os.environ["FAKE_FAIL"] = "none"

    def tearDown(self):
        for name, value in self.saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value
        self.folder.cleanup()

    def most_at_once(self):
        events = []
        with open(os.environ["FAKE_LOG"]) as handle:
            for line in handle:
                kind, when, _ = line.split()
                events.append((float(when), 1 if kind == "start" else -1))
        running = most = 0
        for _, step in sorted(events, key=lambda event: (event[0], event[1])):
            running += step
            most = max(most, running)
        return most, sum(1 for _, step in events if step == 1)

    def test_workers_limit_the_decks_at_once(self):
        parts = ("chan_qc", "ota", "model_leak", "model_qc")
        for limit in ("1", "2"):
            os.environ["KAOFLUX_WORKERS"] = limit
            if os.path.exists(os.environ["FAKE_LOG"]):
                os.remove(os.environ["FAKE_LOG"])
            logs = decks.simulate(os.path.join(self.folder.name, "run" + limit), KIT, parts)
            most, started = self.most_at_once()
            self.assertEqual(started, 4)
            self.assertEqual(most, int(limit))
            self.assertTrue(all(part in logs for part in parts))

    def test_failed_deck_fails_the_bench(self):
        os.environ["KAOFLUX_WORKERS"] = "2"
        os.environ["FAKE_FAIL"] = "ota.cir"
        with self.assertRaises(decks.BenchError):
            decks.simulate(os.path.join(self.folder.name, "run"), KIT, ("chan_qc", "ota"))

    def test_long_decks_leave_the_inherited_niceness(self):
        # the bench runs at niceness 5; a long deck goes back to 0 where the system allows it
        os.environ["KAOFLUX_WORKERS"] = "2"
        script = ("import os, sys; sys.path.insert(0, 'scripts'); import decks; os.nice(5); "
                  f"decks.simulate({os.path.join(self.folder.name, 'run')!r}, {KIT!r}, ('chan_qc', 'ota'), ('ota',))")
        subprocess.run([sys.executable, "-c", script], cwd=ROOT, check=True, capture_output=True)
        with open(os.environ["FAKE_LOG"] + ".nice") as handle:
            niceness = dict(line.split() for line in handle)
        self.assertEqual(niceness["chan_qc.cir"], "5")
        self.assertEqual(niceness["ota.cir"], "0" if os.geteuid() == 0 else "5")

    def test_bad_worker_count_fails(self):
        for given in ("0", "two", "-1"):
            os.environ["KAOFLUX_WORKERS"] = given
            with self.assertRaises(decks.BenchError):
                decks.workers()
        os.environ.pop("KAOFLUX_WORKERS")
        self.assertGreaterEqual(decks.workers(), 1)


if __name__ == "__main__":
    unittest.main()
