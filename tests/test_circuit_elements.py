"""Tests that the product netlists use the kit's resistors."""

import glob
import os
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CIRCUITS = os.path.join(HERE, "..", "circuits")
KIT_RESISTOR = "sky130_fd_pr__res_"


def element_lines(path):
    """Return (line number, text) of every element, continuation lines joined."""
    elements = []
    with open(path) as netlist:
        for number, line in enumerate(netlist, 1):
            text = line.split("$")[0].strip()
            if not text or text.startswith("*"):
                continue
            if text.startswith("+") and elements:
                last_number, last_text = elements[-1]
                elements[-1] = (last_number, last_text + " " + text[1:].strip())
            else:
                elements.append((number, text))
    return elements


def ideal_resistors(path):
    """Return the R elements of a netlist that name no resistor model of the kit."""
    found = []
    for number, text in element_lines(path):
        fields = text.split()
        if text[0] not in "rR":
            continue
        if len(fields) > 3 and fields[3].lower().startswith(KIT_RESISTOR):
            continue
        found.append(f"{os.path.basename(path)}:{number}: {text}")
    return found


class CircuitElementTest(unittest.TestCase):
    def test_circuits_hold_no_ideal_resistor(self):
        paths = sorted(glob.glob(os.path.join(CIRCUITS, "*.sp")))
        print(f"circuit elements: {len(paths)} netlists in circuits/")
        self.assertTrue(paths, "no netlist found in circuits/")
        found = []
        for path in paths:
            found += ideal_resistors(path)
        for line in found:
            print(f"  ideal resistor {line}")
        self.assertEqual(found, [])

    def test_an_ideal_resistor_is_found(self):
        print("circuit elements: an ideal resistor on a continuation line beside kit resistors")
        path = os.path.join(HERE, "cases", "ideal_resistor.sp")
        found = ideal_resistors(path)
        self.assertEqual(len(found), 1)
        self.assertIn("rprobe a b 1", found[0])


if __name__ == "__main__":
    unittest.main()
