import io
import math
import os
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import settle_check  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")

# tau = 20 us from a 10 % error: the band of 0.3 % is reached after 20 us * ln(33.3) = 70.1 us,
# and the 4-period frequency samples end up to about 14 us later
SETTLE_US = 70.1


def run(name, *options):
    output, errors = io.StringIO(), io.StringIO()
    with redirect_stdout(output), redirect_stderr(errors):
        status = settle_check.main([os.path.join(CASES, name), "--nodes", "slow", *options])
    figures = {}
    for line in output.getvalue().splitlines():
        key, value = line.split(" = ")
        figures[key] = float(value)
    return status, figures, errors.getvalue()


class SettleCheckTest(unittest.TestCase):

    def test_settling_from_either_side(self):
        for name in ("settle_from_above.txt", "settle_from_below.txt"):
            status, figures, _ = run(name)
            self.assertEqual(status, 0)
            self.assertGreater(figures["settle_us"], SETTLE_US, name)
            self.assertLess(figures["settle_us"], SETTLE_US + 14, name)
            self.assertAlmostEqual(figures["fptat_final_khz"], 280, delta=0.1)
            self.assertAlmostEqual(figures["tail_tau_us"], 20, delta=1.5)

    def test_slow_node(self):
        # 100 mV decaying with tau = 20 us is within 5 mV after 20 us * ln(20) = 59.9 us
        _, figures, _ = run("settle_from_above.txt")
        self.assertAlmostEqual(figures["slow_final_us"], 59.9, delta=4)

    def test_wider_band_settles_sooner(self):
        _, narrow, _ = run("settle_from_above.txt")
        _, wide, _ = run("settle_from_above.txt", "--band-pct", "0.6")
        self.assertAlmostEqual(narrow["settle_us"] - wide["settle_us"], 20 * 0.693, delta=4)

    def test_trace(self):
        # 10 % decaying with tau = 20 us: 10 % * exp(-50/20) = 0.821 % at 50 us, from a
        # 4-period sample (14 us) that ends at or up to one period after that moment
        for name, sign in (("settle_from_above.txt", 1), ("settle_from_below.txt", -1)):
            _, figures, _ = run(name, "--trace-us", "10")
            self.assertIn("error_010us_pct", figures)
            self.assertNotIn("error_005us_pct", figures)
            # its 14 us window ends between 50 us and one period (3.6 us) later
            def window(end):
                return 10 * 20 / 14 * (math.exp(-(end - 14) / 20) - math.exp(-end / 20))
            self.assertLess(abs(figures["error_050us_pct"]), window(50.0) * 1.02)
            self.assertGreater(abs(figures["error_050us_pct"]), window(53.6) * 0.98)
            self.assertEqual(figures["error_050us_pct"] > 0, sign > 0)

    def test_bad_inputs_fail(self):
        for name in ("settle_no_supply.txt", "settle_garbled.txt", "no_such_file.txt"):
            status, figures, errors = run(name)
            self.assertEqual(status, 1, name)
            self.assertEqual(figures, {}, name)
            self.assertIn("settle_check:", errors)

    def test_run_too_short_for_its_final_value(self):
        status, figures, errors = run("settle_short.txt")
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})
        self.assertIn("too short", errors)


if __name__ == "__main__":
    unittest.main()
