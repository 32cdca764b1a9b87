"""Tests of the make convert table."""

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
sys.path.insert(0, HERE)

import convert_table  # noqa: E402
from test_rebuild_codes import reference_digits, write_case  # noqa: E402


def make_runs(root, benches, converted=None):
    """Write a calibration word and the judged words of each bench, in its run folder.

    converted maps an input current to the current whose digits the word carries instead.
    """
    converted = converted or {}
    phases = os.path.join(root, "phases")
    os.makedirs(phases, exist_ok=True)
    for bench, bits, currents in benches:
        folder = convert_table.run_folder(root, bench)
        os.makedirs(folder)
        words = [(10, 20.3, reference_digits(20.3, 10))]
        words += [(bits, current, reference_digits(converted.get(current, current), bits))
                  for current in currents]
        write_case(folder, words, calibration=1)
        os.replace(os.path.join(folder, "phases.inc"), os.path.join(phases, f"{bench}.inc"))
    return phases


def run_main(arguments):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = convert_table.main(arguments)
    return status, out.getvalue(), err.getvalue()


class ConvertTableTest(unittest.TestCase):
    def test_both_modes_listed(self):
        print("convert: both modes in the table, ideal codes from the inputs")
        with tempfile.TemporaryDirectory() as root:
            phases = make_runs(root, [("adc10", 10, [0.95, 39.05]), ("adc6", 6, [10.3])])
            status, out, _ = run_main([root, "--phases", phases])
        self.assertEqual(status, 0)
        self.assertIn("| adc10 | 10 | 0.95 | 24 | 24 | +0 |", out)
        self.assertIn("| adc10 | 10 | 39.05 | 999 | 999 | +0 |", out)
        self.assertIn("| adc6 | 6 | 10.30 | 16 | 16 | +0 |", out)
        self.assertNotIn("20.30", out)

    def test_error_sign(self):
        print("convert: a word that converts high shows a positive error")
        with tempfile.TemporaryDirectory() as root:
            phases = make_runs(root, [("adc10", 10, [0.95]), ("adc6", 6, [10.3, 30.3])],
                               converted={10.3: 11.0, 30.3: 29.0})
            status, out, _ = run_main([root, "--phases", phases])
        self.assertEqual(status, 0)
        self.assertIn("| adc6 | 6 | 10.30 | 17 | 16 | +1 |", out)
        self.assertIn("| adc6 | 6 | 30.30 | 46 | 48 | -2 |", out)

    def test_missing_run_fails(self):
        print("convert: a bench that did not run fails the table")
        with tempfile.TemporaryDirectory() as root:
            phases = make_runs(root, [("adc10", 10, [0.95])])
            status, _, err = run_main([root, "--phases", phases])
        self.assertEqual(status, 1)
        self.assertIn("adc6 did not convert", err)


if __name__ == "__main__":
    unittest.main()
