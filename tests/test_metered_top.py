"""Tests of the metered copy of the top netlist."""

import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "metered_top.py")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import metered_top  # noqa: E402

TOP = """* Two-block top
.include first.sp
.include second.sp

.subckt pair vdd vss a b
* blocks
xfirst vdd vss a mid first
xsecond vss mid b
+ vdd second
cwire mid vss 10f
.ends
"""


class MeterTest(unittest.TestCase):
    def test_each_block_gets_its_own_ammeter(self):
        print("metered_top: two blocks, one instance on a continuation line")
        body, blocks = metered_top.meter(TOP, "pair", "../circuits/")
        lines = body.splitlines()
        self.assertEqual(blocks, ["first", "second"])
        self.assertIn(".include ../circuits/first.sp", lines)
        self.assertIn(".subckt pair_metered vdd vss a b", lines)
        self.assertIn("vmeter_first vdd vdd_first 0", lines)
        self.assertIn("xfirst vdd_first vss a mid first", lines)
        self.assertIn("vmeter_second vdd vdd_second 0", lines)
        self.assertIn("xsecond vss mid b vdd_second second", lines)
        self.assertIn("cwire mid vss 10f", lines)
        self.assertEqual(lines[-1], ".ends pair_metered")

    def test_ammeter_sits_before_its_block(self):
        print("metered_top: the ammeter runs from the supply into the block")
        body, _ = metered_top.meter(TOP, "pair", "")
        lines = body.splitlines()
        meter = lines.index("vmeter_second vdd vdd_second 0")
        self.assertEqual(lines[meter + 1].split()[0], "xsecond")

    def test_subcircuit_name_is_not_a_node(self):
        print("metered_top: a block named like the supply keeps its model name")
        text = ".subckt top vdd vss\nxvdd vdd vss vdd\n.ends\n"
        body, blocks = metered_top.meter(text, "top", "")
        self.assertEqual(blocks, ["vdd"])
        self.assertIn("xvdd vdd_vdd vss vdd", body.splitlines())

    def test_missing_top_fails(self):
        print("metered_top: a netlist without the top subcircuit is refused")
        with self.assertRaises(ValueError):
            metered_top.meter(TOP, "cuscycleadc", "")

    def test_garbled_top_fails(self):
        print("metered_top: a top without .ends or without a supply port is refused")
        with self.assertRaises(ValueError):
            metered_top.meter(".subckt pair vdd vss\nxfirst vdd vss first\n", "pair", "")
        with self.assertRaises(ValueError):
            metered_top.meter(".subckt pair vcc vss\nxfirst vcc vss first\n.ends\n", "pair", "")
        with self.assertRaises(ValueError):
            metered_top.meter(".subckt pair vdd vss\nr1 vdd vss 1k\n.ends\n", "pair", "")

    def test_missing_file_fails(self):
        print("metered_top: a missing netlist file makes the script exit with an error")
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run(
                [sys.executable, SCRIPT, os.path.join(folder, "none.sp"),
                 "--output", os.path.join(folder, "out.sp")],
                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
