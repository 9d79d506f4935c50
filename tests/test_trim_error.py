import io
import os
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import trim_error  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")

# Three samples trimmed at 35 C. Sample 1 reads exactly 1 C high at 0 C and 1 C low at 70 C,
# sample 2 is sample 1 at twice the frequency (a pure gain), and sample 3 differs at one end.
# At that end the errors are 1, 1, 2 (or -1, -1, -2): mean 4/3, sigma sqrt(1/3).
WORST = 4 / 3 + 3 * (1 / 3) ** 0.5
MILD = 2 / 3 + 3 * (1 / 3) ** 0.5


def run(name, *options):
    output, errors = io.StringIO(), io.StringIO()
    with redirect_stdout(output), redirect_stderr(errors):
        status = trim_error.main([os.path.join(CASES, name), *options])
    figures = {}
    for line in output.getvalue().splitlines():
        key, value = line.split(" = ")
        figures[key] = float(value)
    return status, figures, errors.getvalue()


class TrimErrorTest(unittest.TestCase):

    def test_known_errors_and_signs(self):
        status, figures, _ = run("trim_worst_cold.csv")
        self.assertEqual(status, 0)
        self.assertEqual(figures["samples"], 3)
        self.assertAlmostEqual(figures["error_mean_0c"], 4 / 3, places=3)
        self.assertAlmostEqual(figures["error_mean_70c"], -2 / 3, places=3)
        self.assertAlmostEqual(figures["error_sigma_0c"], (1 / 3) ** 0.5, places=3)
        self.assertAlmostEqual(figures["error_3sigma_high_0c"], WORST, places=3)
        self.assertAlmostEqual(figures["error_3sigma_low_70c"], -MILD, places=3)

    def test_pure_gain_is_trimmed(self):
        samples = trim_error.read_values(os.path.join(CASES, "trim_worst_cold.csv"), "fptat_mismatch")
        errors = trim_error.trimmed_errors(samples, 35.0)
        self.assertEqual(errors[1], errors[2])
        self.assertAlmostEqual(errors[1][0.0], 1.0, places=9)
        self.assertAlmostEqual(errors[1][70.0], -1.0, places=9)
        self.assertEqual(errors[1][35.0], 0.0)

    def test_worst_end_in_either_order(self):
        _, cold, _ = run("trim_worst_cold.csv")
        _, hot, _ = run("trim_worst_hot.csv")
        self.assertAlmostEqual(cold["trimmed_error_3sigma_c"], WORST, places=3)
        self.assertAlmostEqual(hot["trimmed_error_3sigma_c"], WORST, places=3)
        self.assertAlmostEqual(hot["error_mean_70c"], -4 / 3, places=3)
        self.assertAlmostEqual(hot["error_mean_0c"], 2 / 3, places=3)

    def test_trim_spread(self):
        _, figures, _ = run("trim_worst_cold.csv")
        self.assertAlmostEqual(figures["fptat_trim_mean_khz"], 410.867, places=3)

    def test_bad_inputs_fail(self):
        for name in ("trim_lost_sample.csv", "trim_garbled.csv", "trim_no_trim_point.csv",
                     "no_such_file.csv"):
            status, figures, errors = run(name)
            self.assertEqual(status, 1, name)
            self.assertEqual(figures, {}, name)
            self.assertIn("trim_error:", errors, name)

    def test_unknown_row_fails(self):
        status, figures, errors = run("trim_worst_cold.csv", "--row", "fptat_typical")
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})
        self.assertIn("no values of row", errors)


if __name__ == "__main__":
    unittest.main()
