"""Tests of the code rebuild from registered decisions."""

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import rebuild_codes as rebuild  # noqa: E402

START = 2e-6
PERIOD = 250e-9
SUPPLY = 1.8


def reference_digits(current_ua, bits):
    """The algorithm on ideal copiers: J = 30 uA + x, thresholds at 25 and 35 uA."""
    residue = current_ua - 20.0
    digits = []
    for _ in range(bits):
        copied = 30.0 + residue
        value = 1 if copied > 35.0 else (-1 if copied < 25.0 else 0)
        digits.append(value)
        residue = 2 * residue - value * 20.0
    return digits


def write_schedule(path, words, period=PERIOD, calibration=0):
    modes = ",".join(str(bits) for bits, _, _ in words)
    currents = ",".join(f"{current}" for _, current, _ in words)
    with open(path, "w") as handle:
        handle.write("* Generated for a test\n")
        handle.write(f"* schedule start_ns={START * 1e9:g} period_ns={period * 1e9:g} bits={modes} "
                     f"inputs_ua={currents} calibration_words={calibration}\n")


def write_case(folder, words, calibration=0):
    """Write a schedule and decisions.txt for words of (bits, current, digits)."""
    write_schedule(os.path.join(folder, "phases.inc"), words, calibration=calibration)
    points = [(0.0, 0, 0)]
    for word, (bits, _, digits) in enumerate(words):
        for cycle, value in enumerate(digits):
            begin = START + (word * 20 + 2 * cycle + 2) * PERIOD
            plus, minus = int(value > 0), int(value < 0)
            points.append((begin + 5e-9, plus, minus))
            points.append((begin + 2 * PERIOD - 5e-9, plus, minus))
    points.append((START + (len(words) * 20 + 2) * PERIOD, 0, 0))
    with open(os.path.join(folder, "decisions.txt"), "w") as handle:
        for time, plus, minus in points:
            handle.write(f"{time:.9e} {plus * SUPPLY} {time:.9e} {minus * SUPPLY} {time:.9e} {SUPPLY}\n")


def run_main(arguments):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = rebuild.main(arguments)
    return status, out.getvalue(), err.getvalue()


class CodeMapping(unittest.TestCase):
    def test_known_codes(self):
        print("rebuild: known codes from digits")
        self.assertEqual(rebuild.code_from_digits([0] * 10), 512)
        self.assertEqual(rebuild.code_from_digits([1] + [0] * 9), 768)
        self.assertEqual(rebuild.code_from_digits([-1] + [0] * 9), 256)
        self.assertEqual(rebuild.code_from_digits([0, 1, 0, 0, 0, 0]), 40)
        self.assertEqual(rebuild.code_from_digits([1] * 10), 1023)
        self.assertEqual(rebuild.code_from_digits([-1] * 10), 0)

    def test_ideal_codes(self):
        print("rebuild: ideal codes of the five inputs")
        self.assertEqual([rebuild.ideal_code(i, 10) for i in (0.95, 10.30, 20.30, 30.30, 39.05)],
                         [24, 263, 519, 775, 999])
        self.assertEqual([rebuild.ideal_code(i, 6) for i in (0.95, 10.30, 20.30, 30.30, 39.05)],
                         [1, 16, 32, 48, 62])
        self.assertEqual(rebuild.ideal_code(45.0, 10), 1023)
        self.assertEqual(rebuild.ideal_code(-1.0, 10), 0)

    def test_reference_algorithm_lands_on_ideal(self):
        print("rebuild: algorithm on ideal copiers within quantization")
        for bits in (6, 10):
            for current in (0.95, 10.30, 20.30, 30.30, 39.05, 13.7, 27.1):
                code = rebuild.code_from_digits(reference_digits(current, bits))
                self.assertLessEqual(abs(code - rebuild.ideal_code(current, bits)), 1, (bits, current))

    def test_worst_in_both_orders(self):
        print("rebuild: worst error in both orders")
        self.assertEqual(rebuild.worst_error([3, -5]), 5)
        self.assertEqual(rebuild.worst_error([-5, 3]), 5)
        self.assertEqual(rebuild.worst_error([5, -3]), 5)
        self.assertEqual(rebuild.worst_error([-3, 5]), 5)
        with self.assertRaises(rebuild.BenchDataError):
            rebuild.worst_error([])

    def test_both_flags_high_is_an_error(self):
        with self.assertRaises(rebuild.BenchDataError):
            rebuild.digit(1, 1)


class Waveforms(unittest.TestCase):
    def test_known_words_from_waveforms(self):
        print("rebuild: two words from written waveforms")
        words = [(10, 20.30, reference_digits(20.30, 10)), (6, 39.05, reference_digits(39.05, 6))]
        with tempfile.TemporaryDirectory() as folder:
            write_case(folder, words)
            results, worst = rebuild.rebuild(folder, os.path.join(folder, "phases.inc"), 10)
        self.assertEqual(results[0][4], rebuild.code_from_digits(words[0][2]))
        self.assertEqual(results[1][4], rebuild.code_from_digits(words[1][2]))
        self.assertEqual(results[0][3], words[0][2])
        self.assertLessEqual(worst, 1)

    def test_swapped_flags_are_caught(self):
        print("rebuild: dp and dq exchanged move the code")
        digits = reference_digits(30.30, 10)
        swapped = [-value for value in digits]
        with tempfile.TemporaryDirectory() as folder:
            write_case(folder, [(10, 30.30, swapped)])
            _, worst = rebuild.rebuild(folder, os.path.join(folder, "phases.inc"), 10)
        self.assertGreater(worst, 100)

    def wrong_first_word(self, calibration):
        """Rebuild a wrong word at 30.30 uA then a right one at 0.95 uA, and run main on it."""
        wrong = [-value for value in reference_digits(30.30, 10)]
        words = [(10, 30.30, wrong), (10, 0.95, reference_digits(0.95, 10))]
        with tempfile.TemporaryDirectory() as folder:
            write_case(folder, words, calibration=calibration)
            results, worst = rebuild.rebuild(folder, os.path.join(folder, "phases.inc"), 10)
            status, out, _ = run_main(["--bits", "10", "--folder", folder,
                                       "--schedule", os.path.join(folder, "phases.inc")])
        return results, worst, status, out

    def test_calibration_word_is_skipped(self):
        print("rebuild: a wrong calibration word is printed but not judged")
        results, worst, status, out = self.wrong_first_word(calibration=1)
        self.assertLessEqual(worst, 1)
        self.assertFalse(results[0][6])
        self.assertTrue(results[1][6])
        self.assertEqual(status, 0)
        self.assertIn("calibration", out)
        self.assertNotIn("code10_word1 =", out)
        self.assertIn("code10_word2 =", out)

    def test_judged_wrong_word_is_caught(self):
        print("rebuild: the same wrong word without calibration counts")
        _, worst, _, _ = self.wrong_first_word(calibration=0)
        self.assertGreater(worst, 100)

    def test_wrong_period_is_caught(self):
        print("rebuild: a period off by a factor of 2 is caught")
        words = [(10, 10.30, reference_digits(10.30, 10)), (10, 30.30, reference_digits(30.30, 10))]
        with tempfile.TemporaryDirectory() as folder:
            write_case(folder, words)
            write_schedule(os.path.join(folder, "phases.inc"), words, PERIOD / 2)
            try:
                _, worst = rebuild.rebuild(folder, os.path.join(folder, "phases.inc"), 10)
                self.assertGreater(worst, 6)
            except rebuild.BenchDataError:
                pass

    def test_garbled_schedule_fails(self):
        print("rebuild: garbled schedule line fails")
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "phases.inc")
            garbled = [
                "start_ns=2000 period_ns=250 bits=10,12 inputs_ua=1,2 calibration_words=1",
                "start_ns=2000 bits=10 inputs_ua=1 calibration_words=0",
                "start_ns=2000 period_ns=250 bits=6,10 inputs_ua=1,2",
                "start_ns=2000 period_ns=250 bits=6,10 inputs_ua=1,2 calibration_words=2",
                "start_ns=2000 period_ns=250 bits=6,10 inputs_ua=1,2 calibration_words=one",
            ]
            for fields in garbled:
                with open(path, "w") as handle:
                    handle.write(f"* schedule {fields}\n")
                with self.assertRaises(rebuild.BenchDataError, msg=fields):
                    rebuild.read_schedule(path)

    def test_undecided_level_fails(self):
        with self.assertRaises(rebuild.BenchDataError):
            rebuild.logic_level(0.9, 1.8)


class BadInput(unittest.TestCase):
    def test_missing_file_fails(self):
        print("rebuild: missing decisions fail")
        folder = os.path.join(HERE, "cases", "rebuild_missing")
        status, out, err = run_main(["--bits", "10", "--folder", folder,
                                     "--schedule", os.path.join(folder, "phases.inc")])
        self.assertEqual(status, 1)
        self.assertNotIn("code_error", out)
        self.assertIn("missing", err)

    def test_garbled_file_fails(self):
        print("rebuild: garbled decisions fail")
        folder = os.path.join(HERE, "cases", "rebuild_garbled")
        status, out, err = run_main(["--bits", "10", "--folder", folder,
                                     "--schedule", os.path.join(folder, "phases.inc")])
        self.assertEqual(status, 1)
        self.assertNotIn("code_error", out)

    def test_short_record_fails(self):
        print("rebuild: a record that ends early fails")
        with tempfile.TemporaryDirectory() as folder:
            write_case(folder, [(10, 20.30, reference_digits(20.30, 10))])
            write_schedule(os.path.join(folder, "phases.inc"),
                           [(10, 20.30, None), (10, 30.30, None)], calibration=1)
            status, out, _ = run_main(["--bits", "10", "--folder", folder,
                                       "--schedule", os.path.join(folder, "phases.inc")])
        self.assertEqual(status, 1)
        self.assertNotIn("code_error", out)


if __name__ == "__main__":
    unittest.main()
