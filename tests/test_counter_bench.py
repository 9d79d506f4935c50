import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import counter_bench  # noqa: E402


class LastFigureTest(unittest.TestCase):

    def test_summary_as_the_last_figure(self):
        text = "counter_bench: WINDOW_LOG2 6, N 64\nFAIL at 1 us: lock\nfailures = 3\n" \
               "tb/counter_bench.sv:520: $finish called at 13072000000 (1ps)\n"
        self.assertEqual(counter_bench.last_figure(text, "failures"), 3)

    def test_no_summary(self):
        text = "counter_bench: WINDOW_LOG2 6, N 64\nFATAL: model: garbled line\n"
        self.assertIsNone(counter_bench.last_figure(text, "failures"))

    def test_summary_not_last(self):
        text = "failures = 0\nunknown_outputs = 2\n"
        self.assertIsNone(counter_bench.last_figure(text, "failures"))
        self.assertEqual(counter_bench.last_figure(text, "unknown_outputs"), 2)

    def test_garbled_summary(self):
        self.assertIsNone(counter_bench.last_figure("failures = many\n", "failures"))


class MissingSourceTest(unittest.TestCase):

    def test_missing_model_fails_without_figures(self):
        output = io.StringIO()
        with tempfile.TemporaryDirectory() as out, redirect_stdout(output):
            status = counter_bench.main(["--out", out, "--model", os.path.join(out, "none.sv")])
        self.assertEqual(status, 1)
        self.assertNotIn("failures =", output.getvalue())


if __name__ == "__main__":
    unittest.main()
