"""Tests of the edge order figures of the phase drivers."""

import io
import os
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

HERE = os.path.dirname(os.path.abspath(__file__))
# Synthetic waveforms are written afresh on every run, so they live in a scratch folder.
CASES = tempfile.mkdtemp(prefix="edge_order_cases_")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import edge_order  # noqa: E402

SUPPLY = 1.8
PERIOD_NS = 250.0
START_NS = 20.0
INPUT_RAMP_NS = 1.0
OUTPUT_RAMP_NS = 0.2

# Period 20 of a calibration word, then periods 1 to 6 of the first valid word
PERIODS = [20, 1, 2, 3, 4, 5, 6]
HIGH = {
    "smp_n1": {1, 5, 9, 13, 17, 20}, "smp_n2": {2, 6, 10, 14, 18, 20},
    "smp_p1": {1, 2, 3, 7, 11, 15, 19}, "smp_p2": {1, 2, 4, 8, 12, 16},
    "out_n": {3, 4, 7, 8, 11, 12, 15, 16, 19}, "out_p": {5, 6, 9, 10, 13, 14, 17, 18},
    "pre_n": {20}, "pre_p": {1, 2}, "first": {1, 2},
    "odd": {3, 4, 7, 8, 11, 12, 15, 16, 19, 20}, "pd": set(),
    "rf1": {5, 6}, "rf2": {7, 8}, "rf3": {9, 10}, "word": set(range(1, 21)),
    "cal": {20},
}
# Comparator outputs left by the strobes of periods 1, 3 and 5
Q_HI = [1, 0, 1]
Q_LO = [1, 1, 0]

# Switches whose control is high while they are open
OPEN_HIGH = {"hold"}

TIMING = {"gate_open": 0.5, "open": 3.0, "close": 7.0, "gate_close": 7.1,
          "clock": 2.8, "register": 3.5, "skew": 0.1}


def reference(inputs, dp, dq, ignore_cal=False):
    """Output levels written out from the equations, one line each."""
    first, odd, pre_n, pd = (inputs[name] for name in ("first", "odd", "pre_n", "pd"))
    out_n, out_p = inputs["out_n"], inputs["out_p"]
    rf1, rf2, rf3, word = (inputs[name] for name in ("rf1", "rf2", "rf3", "word"))
    cells = (ignore_cal or not inputs["cal"]) and not pd
    level = {
        "n_g1": inputs["smp_n1"], "n_s1": inputs["smp_n1"], "n_o1": out_n,
        "n_d1": not inputs["smp_n1"] and not out_n and not pd,
        "n_g2": inputs["smp_n2"], "n_s2": inputs["smp_n2"], "n_o2": out_n,
        "n_d2": not inputs["smp_n2"] and not out_n and not pd,
        "p_g1": inputs["smp_p1"], "p_s1": inputs["smp_p1"], "p_o1": out_p,
        "p_d1": not inputs["smp_p1"] and not out_p and not pd,
        "p_g2": inputs["smp_p2"], "p_s2": inputs["smp_p2"], "p_o2": out_p,
        "p_d2": not inputs["smp_p2"] and not out_p and not pd,
        "n_in": first, "n_id": not first,
        "iso_n": first or pre_n, "iso_p": odd and not pre_n, "iso_r": rf3,
        "iso_d": not first and not pre_n and not odd and not rf3,
        "isi_n": cells and not odd and not first, "isi_p": cells and first,
        "isi_d": not cells or (odd and not first),
        "rsi_n": cells and (first or (not odd and dp)), "rsi_p": cells and odd and not pre_n and dq,
        "rso_n": cells and not odd and not first and dq, "rso_p": cells and odd and not pre_n and dp,
        "side": odd, "trk": inputs["cmp"], "pdq": pd, "dp": dp, "dq": dq,
        "c_rf1": rf1, "c_rf2": rf2, "c_rf3": rf3, "c_word": word, "hold": rf1,
        "sink_ga": rf1 and not word, "sink_gb": rf1 and word,
        "src_ga": rf2 and not word, "src_gb": rf2 and word,
        "ib_ga": rf3 and not word, "ib_gb": rf3 and word,
    }
    level["rsi_d"] = not level["rsi_n"] and not level["rsi_p"]
    level["rso_d"] = not level["rso_n"] and not level["rso_p"]
    return level


def segments(high=None):
    """Return [(start in ns, input levels, dp, dq)], one entry for each stretch between edges."""
    high = high or HIGH
    stretches = []
    strobes = 0
    dp = dq = False
    for index, period in enumerate(PERIODS):
        begin = START_NS + (index - 1) * PERIOD_NS if index else 0.0
        levels = {name: period in periods for name, periods in high.items()}
        if index and period % 2 == 1:
            # Register the comparator outputs left by the previous strobe
            if strobes:
                dp, dq = bool(Q_HI[strobes - 1]), not Q_LO[strobes - 1]
            stretches.append((begin, dict(levels, cmp=True), dp, dq))
            stretches.append((begin + PERIOD_NS / 2, dict(levels, cmp=False), dp, dq))
            strobes += 1
        else:
            stretches.append((begin, dict(levels, cmp=False), dp, dq))
    return stretches


def synthesize(overrides=None, extra=None, high=None, ignore_cal=False):
    """Build piecewise-linear waveforms: {name: [(time_ns, volts), ...]}."""
    overrides = overrides or {}
    waves = {name: [] for name in edge_order.REQUIRED}
    waves["vdd"] = [(0.0, SUPPLY)]
    stretches = segments(high)
    previous = None
    for number, (begin, inputs, dp, dq) in enumerate(stretches):
        for name in edge_order.COARSE:
            level = SUPPLY if inputs[name] else 0.0
            if previous is None:
                waves[name].append((0.0, level))
            elif inputs[name] != previous[1][name]:
                waves[name] += [(begin, waves[name][-1][1]), (begin + INPUT_RAMP_NS, level)]
        for name in ("q_hi", "q_lo"):
            if previous is None:
                waves[name].append((0.0, SUPPLY if name == "q_lo" else 0.0))
        edge = begin + INPUT_RAMP_NS / 2
        timing = dict(TIMING, **overrides.get(number, {}))
        levels = reference(inputs, dp, dq, ignore_cal)
        for pair in edge_order.PAIRS + edge_order.REGISTERS:
            names = [pair] if pair in edge_order.REGISTERS else [pair, pair + "b"]
            for name in names:
                high = levels[pair] if name == pair else not levels[pair]
                target = SUPPLY if high else 0.0
                if previous is None:
                    waves[name].append((0.0, target))
                    continue
                old = waves[name][-1][1]
                if old == target:
                    continue
                closing = levels[pair] != (pair in OPEN_HIGH)
                if pair in edge_order.REGISTERS:
                    delay = timing["register"]
                elif pair in edge_order.GATES or (pair == "trk" and not closing):
                    delay = timing["gate_close" if closing else "gate_open"]
                elif pair in edge_order.LEVELS:
                    delay = timing["open"]
                else:
                    delay = timing["close" if closing else "open"]
                if name != pair:
                    delay += timing["skew"]
                moment = edge + delay - OUTPUT_RAMP_NS / 2
                waves[name] += [(moment, old), (moment + OUTPUT_RAMP_NS, target)]
        clock = SUPPLY if inputs["cmp"] else 0.0
        if previous is None:
            waves["clk_reg"].append((0.0, clock))
        elif clock != waves["clk_reg"][-1][1]:
            moment = edge + timing["clock"] - OUTPUT_RAMP_NS / 2
            waves["clk_reg"] += [(moment, waves["clk_reg"][-1][1]), (moment + OUTPUT_RAMP_NS, clock)]
        previous = (begin, inputs)

    # Comparator outputs change 5 ns after each strobe
    for strobe, (hi, lo) in enumerate(zip(Q_HI, Q_LO)):
        moment = START_NS + 2 * strobe * PERIOD_NS + PERIOD_NS / 2 + 5.0
        for name, level in (("q_hi", hi), ("q_lo", lo)):
            old = waves[name][-1][1]
            waves[name] += [(moment, old), (moment + INPUT_RAMP_NS, SUPPLY if level else 0.0)]
    for name, points in (extra or {}).items():
        waves[name] = sorted(waves[name] + points)
    end = START_NS + (len(PERIODS) - 1) * PERIOD_NS + 60.0
    for name in waves:
        waves[name].append((end, waves[name][-1][1]))
    return waves


def value_at(points, moment):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= moment <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
    return points[-1][1]


def write_case(name, waves, labels=None):
    """Write waves as a wrdata table in CASES/NAME/edges.dat and return the folder."""
    folder = os.path.join(CASES, name)
    os.makedirs(folder, exist_ok=True)
    names = list(edge_order.REQUIRED)
    labels = labels or ["time"] + [f"v(xglue.{n})" if n in edge_order.PROBES else f"v({n})" for n in names]
    times = sorted({t for n in names for t, _ in waves[n]})
    with open(os.path.join(folder, "edges.dat"), "w") as handle:
        handle.write(" ".join(labels) + "\n")
        for moment in times:
            values = [value_at(waves[n], moment) for n in names]
            handle.write(f"{moment * 1e-9:.12e} " + " ".join(f"{v:.6g}" for v in values) + "\n")
    return folder


def run(folder):
    """Run the script on a folder and return (exit code, {figure: value}, stdout)."""
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        code = edge_order.main(["--folder", folder])
    figures = {}
    for line in out.getvalue().splitlines():
        if " = " in line and not line.startswith("*"):
            key, _, value = line.partition(" = ")
            figures[key] = float(value)
    return code, figures, out.getvalue()


class KnownAnswer(unittest.TestCase):
    def test_nominal_timing(self):
        print("* nominal timing case")
        code, figures, _ = run(write_case("edge_order_nominal", synthesize()))
        self.assertEqual(code, 0)
        # Earliest other event is the register clock at 2.8 ns, gate fully open at 0.5 + 0.1 ns
        self.assertAlmostEqual(figures["gate_lead_ns"], 2.2, delta=0.01)
        # First closing at 7.0 ns, last opening (a complement) at 3.1 ns
        self.assertAlmostEqual(figures["break_ns"], 3.9, delta=0.01)
        # Gate complement falls last, at 7.1 + 0.1 ns
        self.assertAlmostEqual(figures["close_delay_ns"], 7.2, delta=0.01)
        self.assertAlmostEqual(figures["gate_open_ns"], 0.6, delta=0.01)
        self.assertAlmostEqual(figures["pair_skew_ns"], 0.1, delta=0.01)
        # Gate switches close 0.1 ns after their sample switches
        self.assertAlmostEqual(figures["gate_close_lag_ns"], 0.1, delta=0.01)
        self.assertEqual(figures["glitches"], 0)
        self.assertEqual(figures["logic_errors"], 0)

    def test_crossing_interpolation(self):
        print("* crossing interpolation")
        found = edge_order.crossings([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 1.8, 0.0], 0.9)
        self.assertEqual(len(found), 2)
        self.assertAlmostEqual(found[0][0], 1.5)
        self.assertEqual(found[0][1], 1)
        self.assertAlmostEqual(found[1][0], 2.5)
        self.assertEqual(found[1][1], -1)


class WorstOfEdges(unittest.TestCase):
    """Each worst case is placed on an early edge and on a late edge."""

    def check(self, name, change, figure, expected, numbers=(1, 4)):
        for number in numbers:
            print(f"* {name} on stretch {number}")
            folder = write_case(f"edge_order_{name}_{number}", synthesize({number: change}))
            code, figures, _ = run(folder)
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures[figure], expected, delta=0.01)

    def test_late_gate(self):
        # Stretches 1 and 4 start at edges where a gate opens and cmp rises
        self.check("late_gate", {"gate_open": 1.0}, "gate_lead_ns", 2.8 - 1.1)

    def test_early_close(self):
        self.check("early_close", {"close": 5.0}, "break_ns", 5.0 - 3.1)

    def test_slow_close(self):
        # Gates close at the edges of stretches 1 and 3
        self.check("slow_close", {"gate_close": 9.0}, "close_delay_ns", 9.1, (1, 3))

    def test_early_gate_close(self):
        self.check("early_gate_close", {"gate_close": 6.8}, "gate_close_lag_ns", -0.2, (1, 3))

    def test_wide_skew(self):
        self.check("wide_skew", {"skew": 0.25}, "pair_skew_ns", 0.25)


class Faults(unittest.TestCase):
    def test_short_pulse_counts(self):
        print("* short and long pulses")
        moment = START_NS + 3 * PERIOD_NS + 20.0
        level = value_at(synthesize()["n_o1"], moment)
        for width, count in ((1.0, 1), (3.0, 0)):
            pulse = [(moment, level), (moment + 0.1, SUPPLY - level),
                     (moment + width, SUPPLY - level), (moment + width + 0.1, level)]
            waves = synthesize(extra={"n_o1": pulse})
            code, figures, _ = run(write_case(f"edge_order_pulse_{width:g}ns", waves))
            self.assertEqual(code, 0)
            self.assertEqual(figures["glitches"], count)

    def test_wrong_level_counts(self):
        print("* one output wrong for a period")
        begin = START_NS + 3 * PERIOD_NS + 0.5
        end = begin + PERIOD_NS
        waves = synthesize()
        level = value_at(waves["iso_d"], begin + 100.0)
        flipped = SUPPLY - level
        waves["iso_d"] = sorted(waves["iso_d"] + [(begin + 3.0, level), (begin + 3.2, flipped),
                                                 (end + 3.0, flipped), (end + 3.2, level)])
        code, figures, _ = run(write_case("edge_order_wrong_level", waves))
        self.assertEqual(code, 0)
        self.assertEqual(figures["logic_errors"], 1)

    def test_cells_held_in_calibration(self):
        print("* cell steering in the calibration word")
        high = dict(HIGH, cal={20, 1, 2})
        code, figures, _ = run(write_case("edge_order_calibration", synthesize(high=high)))
        self.assertEqual(code, 0)
        self.assertEqual(figures["logic_errors"], 0)
        print("* a glue that steers the cells onto the buses in the calibration word")
        waves = synthesize(high=high, ignore_cal=True)
        code, figures, _ = run(write_case("edge_order_calibration_ignored", waves))
        self.assertEqual(code, 0)
        self.assertGreater(figures["logic_errors"], 0)

    def test_refresh_with_source_on_a_bus(self):
        print("* Ib sink refresh while the Ib source feeds a bus")
        high = dict(HIGH, rf3={3, 4})
        code, figures, _ = run(write_case("edge_order_refresh_overlap", synthesize(high=high)))
        self.assertEqual(code, 0)
        # periods 3 and 4 hold three sample times, two of them in period 3 around its strobe
        self.assertEqual(figures["logic_errors"], 3)

    def test_missing_file(self):
        print("* missing data")
        folder = os.path.join(CASES, "edge_order_missing")
        shutil.rmtree(folder, ignore_errors=True)
        os.makedirs(folder)
        code, figures, _ = run(folder)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_garbled_files(self):
        folder = write_case("edge_order_garbled_source", synthesize())
        with open(os.path.join(folder, "edges.dat")) as handle:
            lines = handle.read().splitlines()
        variants = {
            "word": lines[:40] + [lines[40].replace(lines[40].split()[3], "abc", 1)] + lines[41:],
            "short_row": lines[:40] + [" ".join(lines[40].split()[:-5])] + lines[41:],
            "no_column": [lines[0].replace("v(n_d2b)", "v(other)")] + lines[1:],
            "backwards": lines[:40] + [lines[41], lines[40]] + lines[42:],
            "header_only": lines[:1],
        }
        for name, text in variants.items():
            print(f"* garbled data: {name}")
            case = os.path.join(CASES, f"edge_order_garbled_{name}")
            os.makedirs(case, exist_ok=True)
            with open(os.path.join(case, "edges.dat"), "w") as handle:
                handle.write("\n".join(text) + "\n")
            code, figures, _ = run(case)
            self.assertNotEqual(code, 0, name)
            self.assertEqual(figures, {}, name)


def tearDownModule():
    shutil.rmtree(CASES, ignore_errors=True)


if __name__ == "__main__":
    unittest.main()
