import io
import os
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import lockin_steps  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def run(name, *options):
    output, errors = io.StringIO(), io.StringIO()
    with redirect_stdout(output), redirect_stderr(errors):
        status = lockin_steps.main([os.path.join(CASES, name), *options])
    figures = {}
    for line in output.getvalue().splitlines():
        key, value = line.split(" = ")
        figures[key] = float(value)
    return status, figures, errors.getvalue()


class LockinStepsTest(unittest.TestCase):

    def test_straight_line_in_two_spans(self):
        # 1 kHz/C from 280 kHz and from 294 kHz, rows out of order
        status, figures, _ = run("lockin_smooth.csv")
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["slope_pct_per_c_32_33c"], 100 / 280.5, places=3)
        self.assertAlmostEqual(figures["slope_pct_per_c_46_47c"], 100 / 294.5, places=3)
        self.assertAlmostEqual(figures["step_ratio_min"], 1.0, places=3)
        self.assertAlmostEqual(figures["step_ratio_max"], 1.0, places=3)
        self.assertAlmostEqual(figures["residual_max_c"], 0.0, places=4)

    def test_staircase(self):
        # two flat steps, then a step three times the nominal; the fitted slope is 13/14 kHz/C
        status, figures, _ = run("lockin_staircase.csv")
        self.assertEqual(status, 0)
        self.assertEqual(figures["step_ratio_min"], 0.0)
        self.assertAlmostEqual(figures["step_ratio_max"], 3 * 14 / 13, places=3)
        self.assertGreater(figures["residual_max_c"], 0.2)

    def test_bad_inputs_fail(self):
        for name in ("lockin_off_grid.csv", "lockin_garbled.csv", "no_such_file.csv"):
            status, figures, errors = run(name)
            self.assertEqual(status, 1, name)
            self.assertEqual(figures, {}, name)
            self.assertIn("lockin_steps:", errors, name)

    def test_mismatch_values_are_refused(self):
        status, _, errors = run("trim_worst_cold.csv", "--row", "fptat_mismatch")
        self.assertEqual(status, 1)
        self.assertIn("cannot read where", errors)


if __name__ == "__main__":
    unittest.main()
