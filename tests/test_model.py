import os
import subprocess
import sys
import unittest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_blocks  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
MODEL = os.path.join(ROOT, "build", "model", "kalvin_tick_accuracy.vvp")

# one count of the normal window at 300 kHz, in kelvin, with the trim's own count
QUANTUM_C = 0.1


def run_model(case):
    done = subprocess.run(["vvp", "-n", MODEL, f"+params={os.path.join(CASES, case)}"],
                          capture_output=True, text=True, cwd=ROOT)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name.strip()] = float(value)
    return done.returncode, figures, done.stdout + done.stderr


class ModelTest(unittest.TestCase):

    def setUp(self):
        self.assertTrue(os.path.exists(MODEL), f"{MODEL} is not built (make model)")

    def test_balance(self):
        # fREF * (CS1/CS2) * dV/VX * kp * rc / kf = 1 MHz * 2.5 * 60 mV / 0.5 V
        status, figures, _ = run_model("model_flat.params")
        self.assertEqual(status, 0)
        for temp in (0, 35, 70):
            self.assertAlmostEqual(figures[f"fptat_{temp}c_khz"], 300.0, places=3)

    def test_flat_frequency_reads_the_trim_temperature(self):
        status, figures, _ = run_model("model_flat.params")
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["error_0c_c"], 35.0, delta=QUANTUM_C)
        self.assertAlmostEqual(figures["error_70c_c"], -35.0, delta=QUANTUM_C)

    def test_known_ptat_input_reads_its_temperature(self):
        status, figures, _ = run_model("model_exact.params")
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["fptat_35c_khz"], 308.15, places=3)
        self.assertLess(figures["trimmed_error_c"], QUANTUM_C)
        for temp in (0, 35, 70):
            self.assertAlmostEqual(figures[f"error_{temp}c_c"], 0.0, delta=QUANTUM_C)

    def test_worst_is_cold_and_high_at_one_supply(self):
        # +1.0 C at 0 C on 1.62 and 1.8 V, +1.3 C at 1.98 V; -0.5 C at 70 C
        status, figures, _ = run_model("model_worst_cold.params")
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["trimmed_error_signed_c"], 1.3, delta=QUANTUM_C)
        self.assertAlmostEqual(figures["trimmed_error_c"], 1.3, delta=QUANTUM_C)
        self.assertAlmostEqual(figures["error_0c_c"], 1.0, delta=QUANTUM_C)

    def test_worst_is_hot_and_low(self):
        status, figures, _ = run_model("model_worst_hot.params")
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["trimmed_error_signed_c"], -1.0, delta=QUANTUM_C)
        self.assertAlmostEqual(figures["trimmed_error_c"], 1.0, delta=QUANTUM_C)

    def test_bad_parameter_files_fail(self):
        for case in ("model_garbled.params", "model_short.params", "model_unknown_constant.params",
                     "model_missing.params"):
            status, figures, text = run_model(case)
            self.assertNotEqual(status, 0, case)
            self.assertNotIn("trimmed_error_c", figures, case)
            self.assertIn("kalvin_tick_params", text, case)


class ModelBlocksTest(unittest.TestCase):

    def tables(self, name):
        return [os.path.join(CASES, f"model_table_{name}.{index}") for index in range(3)]

    def test_rotated_means_weigh_each_state_alike(self):
        points = model_blocks.parse(self.tables("known"))
        means = model_blocks.means(points[(35.0, 1.8)])
        self.assertAlmostEqual(means["dv_mv"], 60.0, places=9)
        self.assertAlmostEqual(means["kp"], 0.25, places=12)
        self.assertAlmostEqual(means["kf"], 0.25, places=12)
        self.assertAlmostEqual(means["rc"], 1.0, places=12)

    def test_supply_ends_follow_state_0(self):
        points = model_blocks.parse(self.tables("known"))
        path = os.path.join(os.environ.get("TMPDIR", "/tmp"), "model_blocks_test.params")
        model_blocks.write_params(path, points, "tt", "1")
        with open(path) as params:
            rows = {tuple(line.split()[1:3]): float(line.split()[3]) for line in params if line.startswith("point")}
        self.assertAlmostEqual(rows[("0", "1.62")], 59.4, places=6)
        self.assertAlmostEqual(rows[("70", "1.98")], 60.6, places=6)

    def test_missing_state_fails(self):
        with self.assertRaises(ValueError):
            model_blocks.parse(self.tables("missing_state"))

    def test_garbled_table_fails(self):
        with self.assertRaises(ValueError):
            model_blocks.parse(self.tables("garbled"))


if __name__ == "__main__":
    unittest.main()
