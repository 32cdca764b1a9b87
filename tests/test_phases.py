"""Tests of the coarse phase schedule of the converter benches."""

import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import phases  # noqa: E402


def words(modes):
    """Per-period levels of a word sequence, the calibration word first."""
    sequence = []
    for index, bits in enumerate(modes):
        levels = phases.calibration_periods() if index == 0 else dict(phases.word_periods(bits))
        levels["word"] = phases.word_toggle(index)
        sequence.append(levels)
    return sequence


def refresh_periods(levels):
    """Periods (from 1) in which each refresh step is high."""
    return {name: [p + 1 for p in range(20) if levels[name][p]] for name in ("rf1", "rf2", "rf3")}


def every_period():
    """(label, levels, period index) of every period of two word sequences."""
    for modes in ([10, 10, 6, 10], [10, 6, 6]):
        for number, levels in enumerate(words(modes)):
            for period in range(20):
                yield f"word {number + 1} period {period + 1}", levels, period


class CalibrationWordTest(unittest.TestCase):
    def test_both_sets_refreshed(self):
        print("phases: the calibration word refreshes cells b, then cells a")
        calibration = words([10])[0]
        refreshed = {}
        for period in range(20):
            if calibration["rf1"][period]:
                serving = "a" if calibration["word"][period] else "b"
                refreshed.setdefault("ab".replace(serving, ""), []).append(period + 1)
        self.assertEqual(refreshed, {"b": [5, 6], "a": [13, 14]})
        self.assertEqual(calibration["word"][19], 1, "cells a serve the first valid word")
        self.assertEqual(words([10, 10])[1]["word"][:19], [1] * 19)

    def test_steps_in_order(self):
        print("phases: each refresh set runs rf1, then rf2 for four periods with rf3 in its second half")
        calibration = words([10])[0]
        self.assertEqual(refresh_periods(calibration), {"rf1": [5, 6, 13, 14], "rf2": [7, 8, 9, 10, 15, 16, 17, 18], "rf3": [9, 10, 17, 18]})

    def test_copiers_parked(self):
        print("phases: no sample, output or input switch in the calibration word but the N preset")
        calibration = words([10])[0]
        for name in ("smp_p1", "smp_p2", "out_n", "out_p", "first", "pre_p", "pd"):
            self.assertEqual(sum(calibration[name]), 0, name)
        for name in ("smp_n1", "smp_n2", "pre_n"):
            self.assertEqual(calibration[name], [0] * 19 + [1], name)
        self.assertEqual(calibration["cal"], [1] * 20)


class RefreshStepsTest(unittest.TestCase):
    def test_pin_refresh_alone(self):
        print("phases: rf1 never overlaps rf2 or rf3, in any word")
        for label, levels, period in every_period():
            if levels["rf1"][period]:
                self.assertFalse(levels["rf2"][period] or levels["rf3"][period], label)

    def test_ordinary_words_keep_two_periods(self):
        print("phases: ordinary words refresh in periods 5 to 10, two periods a step")
        for levels in words([10, 10, 6])[1:]:
            self.assertEqual(refresh_periods(levels), {"rf1": [5, 6], "rf2": [7, 8], "rf3": [9, 10]})

    def test_calibration_refreshes_end_before_the_toggles(self):
        print("phases: in the calibration word rf2 and rf3 end together, before each word toggle")
        calibration = words([10])[0]
        for first, last in ((1, 11), (12, 19)):
            span = range(first - 1, last)
            ends = [max(p + 1 for p in span if calibration[name][p]) for name in ("rf2", "rf3")]
            self.assertEqual(ends[0], ends[1])
            self.assertLess(ends[0], last, "a refresh step runs into the word toggle")
            self.assertEqual(len({calibration["word"][p] for p in span}), 1, "word moves inside a refresh set")


class IbSourceTest(unittest.TestCase):
    def test_refresh_only_while_the_source_is_free(self):
        print("phases: rf3 never overlaps first, pre_n or odd, in any word")
        for label, levels, period in every_period():
            if levels["rf3"][period]:
                busy = [name for name in ("first", "pre_n", "odd") if levels[name][period]]
                self.assertEqual(busy, [], label)


if __name__ == "__main__":
    unittest.main()
