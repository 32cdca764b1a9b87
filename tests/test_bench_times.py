"""Tests of the bench time table."""

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import bench_times  # noqa: E402


def make_run(root, path, seconds, log=True):
    folder = os.path.join(root, "spec", path)
    os.makedirs(folder)
    command = os.path.join(folder, "run.log.cmd")
    open(command, "w").close()
    os.utime(command, (1000.0, 1000.0))
    if log:
        record = os.path.join(folder, "run.log")
        open(record, "w").close()
        os.utime(record, (1000.0 + seconds, 1000.0 + seconds))


def run_main(root):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = bench_times.main([root])
    return status, out.getvalue(), err.getvalue()


class BenchTimesTest(unittest.TestCase):
    def test_sums(self):
        print("bench_times: runs of one bench add up, shortest and longest in either order")
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "threshold/tt", 90)
            make_run(root, "threshold/ss_cold/sample3", 30)
            make_run(root, "adc10/tt", 600)
            status, out, _ = run_main(root)
        self.assertEqual(status, 0)
        self.assertIn("| threshold | 2 | 0.5 | 1.5 | 2.0 |", out)
        self.assertIn("| adc10 | 1 | 10.0 | 10.0 | 10.0 |", out)
        self.assertIn("| all runs | 3 | | | 12.0 |", out)

    def test_unfinished_run_fails(self):
        print("bench_times: a run without its log fails")
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "adc10/tt", 600, log=False)
            status, _, err = run_main(root)
        self.assertEqual(status, 1)
        self.assertIn("no run.log", err)

    def test_missing_folder_fails(self):
        print("bench_times: a folder with no runs fails")
        with tempfile.TemporaryDirectory() as root:
            status, _, _ = run_main(root)
        self.assertEqual(status, 1)


if __name__ == "__main__":
    unittest.main()
