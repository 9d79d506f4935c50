import io
import os
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import cosim_check  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def run(name, window=10):
    output, errors = io.StringIO(), io.StringIO()
    with redirect_stdout(output), redirect_stderr(errors):
        status = cosim_check.main([os.path.join(CASES, name), "--window", str(window)])
    figures = {}
    for line in output.getvalue().splitlines():
        key, value = line.split(" = ")
        figures[key] = int(value)
    return status, figures, errors.getvalue()


class CosimCheckTest(unittest.TestCase):

    def test_matching_windows(self):
        status, figures, _ = run("cosim_good.vcd.txt")
        self.assertEqual(status, 0)
        self.assertEqual(figures, {"windows": 4, "count_error": 0, "lock_error": 0,
                                   "locked": 1, "last_count": 4})

    def test_doubled_count(self):
        status, figures, _ = run("cosim_double.vcd.txt")
        self.assertEqual(status, 0)
        self.assertEqual(figures["count_error"], 4)

    def test_worst_error_in_either_order(self):
        for name in ("cosim_worst_late.vcd.txt", "cosim_worst_early.vcd.txt"):
            status, figures, _ = run(name)
            self.assertEqual(status, 0)
            self.assertEqual(figures["count_error"], 3, name)

    def test_unreadable_last_window_is_left_out(self):
        status, figures, _ = run("cosim_trailing.vcd.txt")
        self.assertEqual(status, 0)
        self.assertEqual(figures["windows"], 4)
        self.assertEqual(figures["count_error"], 0)

    def test_lock_on_first_window(self):
        _, figures, _ = run("cosim_early_lock.vcd.txt")
        self.assertEqual(figures["lock_error"], 1)

    def test_counts_rising_edges_only(self):
        # the first window holds four rising and five falling fptat edges
        _, figures, _ = run("cosim_opening_pulse.vcd.txt")
        self.assertEqual(figures["count_error"], 0)

    def test_window_length_matters(self):
        _, figures, _ = run("cosim_good.vcd.txt", window=5)
        self.assertGreater(figures["count_error"], 0)

    def test_bad_inputs_fail(self):
        for name in ("cosim_no_lock.vcd.txt", "cosim_garbled.vcd.txt", "cosim_unknown.vcd.txt",
                     "cosim_cut.vcd.txt", "no_such_file.vcd.txt"):
            status, figures, errors = run(name)
            self.assertEqual(status, 1, name)
            self.assertEqual(figures, {}, name)
            self.assertIn("cosim_check:", errors)


if __name__ == "__main__":
    unittest.main()
