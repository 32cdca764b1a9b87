#!/usr/bin/env python3
"""Edge order of the phase drivers"""

import argparse
import math
import os
import sys

DATA_FILE = "edges.dat"
EDGE_GROUP_NS = 5.0
EDGE_WINDOW_NS = 50.0
GLITCH_NS = 2.0
LAST_SAMPLE_NS = 30.0

COARSE = ["smp_n1", "smp_n2", "smp_p1", "smp_p2", "out_n", "out_p",
          "pre_n", "pre_p", "first", "odd", "cmp", "pd", "rf1", "rf2", "rf3", "word", "cal"]
COMPARATOR = ["q_hi", "q_lo"]
COPIER_GATES = ["n_g1", "n_g2", "p_g1", "p_g2"]
CELL_GATES = ["sink_ga", "sink_gb", "src_ga", "src_gb", "ib_ga", "ib_gb"]
GATES = COPIER_GATES + CELL_GATES + ["hold"]
# The master hold switch is open while hold is high, the other way round from the rest
OPEN_HIGH = ["hold"]
SWITCHES = GATES + [
    "n_s1", "n_o1", "n_d1", "n_s2", "n_o2", "n_d2", "n_in", "n_id",
    "p_s1", "p_o1", "p_d1", "p_s2", "p_o2", "p_d2",
    "iso_n", "iso_p", "iso_r", "iso_d", "isi_n", "isi_p", "isi_d",
    "rso_n", "rso_p", "rso_d", "rsi_n", "rsi_p", "rsi_d",
    "c_rf1", "c_rf2", "c_rf3", "trk"]
# Parking switches hold a node while its other switches are open, so they close as
# those open and open just after one of them closes; break before make skips them.
PARKING = ["n_d1", "n_d2", "p_d1", "p_d2", "n_id", "iso_d", "isi_d", "rso_d", "rsi_d"]
LEVELS = ["side", "pdq", "c_word"]
REGISTERS = ["dp", "dq"]
PAIRS = SWITCHES + LEVELS
OUTPUTS = REGISTERS + [name + suffix for name in PAIRS for suffix in ("", "b")]
PROBES = ["clk_reg"]
REQUIRED = ["vdd"] + COARSE + COMPARATOR + OUTPUTS + PROBES


class BenchDataError(Exception):
    pass


def column_name(label):
    """Map a wrdata label such as v(xglue.clk_reg) to clk_reg."""
    name = label
    if name.lower().startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.split(".")[-1].lower()


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise BenchDataError(f"missing file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0].lower() != "time":
            raise BenchDataError(f"{path}: the first line is not a header that starts with time")
        names = [column_name(label) for label in header]
        columns = [[] for _ in names]
        for number, line in enumerate(handle, 2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(names):
                raise BenchDataError(f"{path}:{number}: expected {len(names)} columns, got {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise BenchDataError(f"{path}:{number}: not a number in {line.strip()[:60]!r}")
            if not all(math.isfinite(value) for value in values):
                raise BenchDataError(f"{path}:{number}: a value is not finite")
            for column, value in zip(columns, values):
                column.append(value)
    table = dict(zip(names, columns))
    missing = [name for name in REQUIRED if name not in table]
    if missing:
        raise BenchDataError(f"{path}: missing columns {' '.join(missing)}")
    time = table["time"]
    if len(time) < 2:
        raise BenchDataError(f"{path} holds fewer than two points")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise BenchDataError(f"{path}: time runs backwards")
    return table


def crossings(time, values, threshold):
    """Return (time, +1 or -1) for every crossing of the threshold, interpolated."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - threshold, values[index] - threshold
        if (before < 0) != (after < 0):
            fraction = before / (before - after)
            moment = time[index - 1] + fraction * (time[index] - time[index - 1])
            found.append((moment, 1 if after >= 0 else -1))
    return found


def level_at(time, values, moment, threshold):
    """Logic level of a waveform at a moment, by linear interpolation."""
    low, high = 0, len(time) - 1
    if moment <= time[0]:
        return values[0] > threshold
    if moment >= time[-1]:
        return values[-1] > threshold
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    fraction = 0.0 if span == 0 else (moment - time[low]) / span
    value = values[low] + fraction * (values[high] - values[low])
    return value > threshold


def group_edges(times, group):
    """Merge crossing times closer than `group` into edges, each at its earliest crossing."""
    edges = []
    for moment in sorted(times):
        if edges and moment - edges[-1][1] < group:
            edges[-1][1] = moment
        else:
            edges.append([moment, moment])
    return [first for first, _ in edges]


def expected_levels(inputs, dp, dq):
    """The glue's equations: output levels for input levels and register contents."""
    first, odd, pre_n, pd = inputs["first"], inputs["odd"], inputs["pre_n"], inputs["pd"]
    level = {}
    for side, out in (("n", inputs["out_n"]), ("p", inputs["out_p"])):
        for k in (1, 2):
            sample = inputs[f"smp_{side}{k}"]
            level[f"{side}_g{k}"] = sample
            level[f"{side}_s{k}"] = sample
            level[f"{side}_o{k}"] = out
            level[f"{side}_d{k}"] = not (sample or out) and not pd
    level["n_in"] = first
    level["n_id"] = not first
    level["iso_n"] = first or pre_n
    level["iso_p"] = odd and not pre_n
    level["iso_r"] = inputs["rf3"]
    level["iso_d"] = not (level["iso_n"] or level["iso_p"] or level["iso_r"])
    # calibrated cells stay on their dumps in the calibration word and in power-down
    cells = not (inputs["cal"] or pd)
    level["isi_n"] = not odd and not first and cells
    level["isi_p"] = first and cells
    level["isi_d"] = not (level["isi_n"] or level["isi_p"])
    level["side"] = odd
    level["trk"] = inputs["cmp"]
    level["pdq"] = pd
    word = inputs["word"]
    level["c_word"] = word
    level["hold"] = inputs["rf1"]
    for step, cell in ((1, "sink"), (2, "src"), (3, "ib")):
        refresh = inputs[f"rf{step}"]
        level[f"c_rf{step}"] = refresh
        level[f"{cell}_ga"] = refresh and not word
        level[f"{cell}_gb"] = refresh and word
    if dp is not None:
        level["rsi_n"] = (first or (not odd and not first and dp)) and cells
        level["rsi_p"] = odd and not pre_n and dq and cells
        level["rsi_d"] = not (level["rsi_n"] or level["rsi_p"])
        level["rso_n"] = not odd and not first and dq and cells
        level["rso_p"] = odd and not pre_n and dp and cells
        level["rso_d"] = not (level["rso_n"] or level["rso_p"])
        level["dp"] = dp
        level["dq"] = dq
    for name in PAIRS:
        if name in level:
            level[name + "b"] = not level[name]
    return level


def event_kind(signal, direction):
    """Classify one output crossing as a gate opening, opening, closing or change."""
    if signal in REGISTERS or signal in PROBES:
        return "register"
    pair = signal[:-1] if signal.endswith("b") and signal[:-1] in PAIRS else signal
    if pair in LEVELS:
        return "change"
    closing = ((direction > 0) == (signal == pair)) != (pair in OPEN_HIGH)
    if pair in PARKING:
        return "park_close" if closing else "park_open"
    if closing:
        return "close"
    return "gate_open" if pair in GATES else "open"


def measure(table):
    """Return the figures and a list of progress notes."""
    time = table["time"]
    supply = sorted(table["vdd"])[len(time) // 2]
    if supply <= 0.5:
        raise BenchDataError(f"supply {supply:.3f} V is too low to read logic levels")
    threshold = supply / 2
    scale = 1e9

    coarse_times = [moment for name in COARSE
                    for moment, _ in crossings(time, table[name], threshold)]
    edges = group_edges(coarse_times, EDGE_GROUP_NS / scale)
    if not edges:
        raise BenchDataError("no coarse edge in the data")

    outputs = {name: crossings(time, table[name], threshold) for name in OUTPUTS + PROBES}

    # Count short pulses on every output but the parking switches, which close only
    # for the break-before-make gap
    glitches = 0
    for name in OUTPUTS:
        if name in PARKING or name[:-1] in PARKING:
            continue
        moments = [moment for moment, _ in outputs[name]]
        glitches += sum(1 for a, b in zip(moments, moments[1:]) if (b - a) * scale < GLITCH_NS)

    # Assign each output crossing to its edge
    per_edge = [[] for _ in edges]
    strays = 0
    for name, found in outputs.items():
        for moment, direction in found:
            index = None
            for candidate in range(len(edges) - 1, -1, -1):
                if edges[candidate] <= moment:
                    index = candidate
                    break
            if index is None or (moment - edges[index]) * scale > EDGE_WINDOW_NS:
                strays += 1
                continue
            per_edge[index].append((moment, name, event_kind(name, direction)))

    leads, breaks, closes, gate_opens, skews, lags = [], [], [], [], [], []
    for edge, events in zip(edges, per_edge):
        gate = [moment for moment, _, kind in events if kind == "gate_open"]
        others = [moment for moment, _, kind in events if kind != "gate_open"]
        if gate and others:
            leads.append((min(others) - max(gate)) * scale)
        if gate:
            gate_opens.append((max(gate) - edge) * scale)
        opened = [moment for moment, _, kind in events if kind in ("gate_open", "open", "change")]
        closed = [moment for moment, _, kind in events if kind == "close"]
        if opened and closed:
            breaks.append((min(closed) - max(opened)) * scale)
        closes += [(moment - edge) * scale for moment in closed]
        for gate_name in COPIER_GATES:
            sample_name = gate_name.replace("_g", "_s")
            gate_close = [moment for moment, name, kind in events
                          if kind == "close" and name in (gate_name, gate_name + "b")]
            sample_close = [moment for moment, name, kind in events
                            if kind == "close" and name in (sample_name, sample_name + "b")]
            if gate_close and sample_close:
                lags.append((min(gate_close) - min(sample_close)) * scale)
        for pair in PAIRS:
            true = [moment for moment, name, _ in events if name == pair]
            complement = [moment for moment, name, _ in events if name == pair + "b"]
            if len(true) == 1 and len(complement) == 1:
                skews.append(abs(true[0] - complement[0]) * scale)

    if not leads or not breaks or not closes:
        raise BenchDataError("no edge with both a gate opening and a closing to measure")

    # Check every output in the middle of each quiet stretch
    rises = [moment for moment, direction in crossings(time, table["cmp"], threshold) if direction > 0]
    samples = [(a + b) / 2 for a, b in zip(edges, edges[1:])]
    if (time[-1] - edges[-1]) * scale >= LAST_SAMPLE_NS:
        samples.append(time[-1])
    errors = strays
    checked = 0
    for moment in samples:
        inputs = {name: level_at(time, table[name], moment, threshold) for name in COARSE}
        updates = [rise for rise in rises if rise < moment]
        dp = dq = None
        if updates:
            dp = level_at(time, table["q_hi"], updates[-1], threshold)
            dq = not level_at(time, table["q_lo"], updates[-1], threshold)
        for name, wanted in expected_levels(inputs, dp, dq).items():
            checked += 1
            if level_at(time, table[name], moment, threshold) != wanted:
                errors += 1

        # The Ib source refreshes the Ib sink only while no bus takes it
        refresh = level_at(time, table["iso_r"], moment, threshold)
        if refresh and any(level_at(time, table[name], moment, threshold) for name in ("iso_n", "iso_p")):
            errors += 1

    notes = [f"{len(time)} points, {len(edges)} coarse edges, {len(samples)} sample times, "
             f"{checked} levels checked, {strays} crossings away from any edge"]
    figures = [
        ("gate_lead_ns", min(leads)),
        ("break_ns", min(breaks)),
        ("close_delay_ns", max(closes)),
        ("gate_open_ns", max(gate_opens)),
        ("pair_skew_ns", max(skews) if skews else 0.0),
        ("gate_close_lag_ns", min(lags) if lags else 0.0),
        ("glitches", glitches),
        ("logic_errors", errors),
    ]
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder that holds edges.dat")
    args = parser.parse_args(argv)
    path = os.path.join(args.folder, DATA_FILE)
    print(f"* reading {path}")
    try:
        figures, notes = measure(read_table(path))
    except BenchDataError as error:
        print(f"edge_order: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"* {note}")
    for name, value in figures:
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
