"""Tests of the residue cycle bench's phase schedule."""

import io
import os
import re
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import phases  # noqa: E402

PERIOD_NS = 250.0
START_NS = 1000.0


def edges(lines, name):
    """(time in ns, new level) of every edge of one control's PWL source."""
    source = next(line for line in lines if line.startswith(f"v{name} "))
    corners = re.findall(r"([0-9.]+)n (\{vdd\}|0)", source)
    points = [(float(time), level != "0") for time, level in corners]
    return [(time, level) for (time, level), (_, previous) in zip(points[1:], points)
            if level != previous]


class CycleSchedule(unittest.TestCase):

    def setUp(self):
        self.periods = phases.cycle_schedule()
        self.lines = phases.cycle_sources(PERIOD_NS, START_NS, 39.05)

    def test_parking_switches(self):
        print("cycle phases: each copier parks exactly when it neither samples nor drives")
        for state in self.periods:
            for side in ("n", "p"):
                for copier in ("1", "2"):
                    busy = state[f"{side}_s{copier}"] or state[f"{side}_o{copier}"]
                    self.assertEqual(state[f"{side}_d{copier}"], int(not busy))
            self.assertEqual(state["n_id"], int(not state["n_in"]))

    def test_source_dumps(self):
        print("cycle phases: each steered source is on its dump exactly when off every bus")
        for state in self.periods:
            for dump, switches in phases.CYCLE_DUMPS.items():
                self.assertEqual(state[dump], int(not any(state[s] for s in switches)))

    def test_residue_cycle_steering(self):
        print("cycle phases: P samples with the Ib and Iref sources on bus_p, as for d = +1")
        sampling_p = [state for state in self.periods if state["p_s1"] or state["p_s2"]]
        self.assertEqual(len(sampling_p), 3)
        for state in sampling_p:
            self.assertTrue(state["n_o1"] and state["n_o2"])
            self.assertTrue(state["iso_p"] and state["rso_p"])
            self.assertFalse(state["rsi_p"] or state["isi_p"])
        driving_p = [state for state in self.periods if state["p_o1"]]
        self.assertEqual(len(driving_p), 2)
        for state in driving_p:
            self.assertTrue(state["p_o2"] and state["isi_n"] and state["rsi_n"])
            self.assertTrue(state["rf1"] and state["hold"] and state["sink_ga"])

    def test_gate_opens_first_and_break_before_make(self):
        print("cycle phases: gate switches open first, every switch breaks before make")
        for index in range(1, len(self.periods)):
            edge = START_NS + index * PERIOD_NS
            # Parking switches close as the others open and open after they close.
            switches = [name for name in phases.N_FINE + phases.P_FINE + phases.CYCLE_STEERING
                        if not re.search(r"_d[12]$|_id$", name)]
            window = [(time - edge, name, level)
                      for name in switches
                      for time, level in edges(self.lines, name)
                      if edge <= time < edge + 20]
            openings = [time for time, name, level in window if not level]
            closings = [time for time, name, level in window if level]
            gate_openings = [time for time, name, level in window
                             if not level and "_g" in name]
            if openings and closings:
                self.assertLess(max(openings), min(closings), f"period {index}")
            if gate_openings:
                others = [time for time, name, level in window if "_g" not in name]
                if others:
                    self.assertLess(max(gate_openings), min(others), f"period {index}")

    def test_garbled_input_fails(self):
        print("cycle phases: a garbled input current is refused")
        with tempfile.TemporaryDirectory() as folder:
            output = os.path.join(folder, "cycle.inc")
            with redirect_stderr(io.StringIO()), redirect_stdout(io.StringIO()):
                with self.assertRaises(SystemExit):
                    phases.main(["cycle", "--input-ua", "39,05", "--output", output])
            self.assertFalse(os.path.exists(output))


if __name__ == "__main__":
    unittest.main()
