#!/usr/bin/env python3
"""Phase sources for the benches.

Writes ngspice PWL sources for the copier benches (fine switch phases with
their own break-before-make timing) and for the converter benches (coarse
phases of the top level, one word after another, the first of them the
calibration word after power-up, which refreshes both cell sets).
"""

import argparse
import sys

EDGE_NS = 1.0

# Fine timing of the copier benches, from each clock edge
GATE_OPEN_NS = 0.0
OTHER_OPEN_NS = 3.0
CLOSE_NS = 7.0
PARK_OVERLAP_NS = 0.5
TRAILING_PERIODS = 2

COARSE = ["smp_n1", "smp_n2", "smp_p1", "smp_p2", "out_n", "out_p",
          "pre_n", "pre_p", "first", "odd", "cmp", "pd", "rf1", "rf2", "rf3", "word", "cal"]
CALIBRATION_WORDS = 1
TOGGLE_PERIOD = 20
# The calibration word swaps the cell sets between its two refresh sets.
CALIBRATION_TOGGLE_PERIOD = 12

N_FINE = ["n_g1", "n_s1", "n_o1", "n_d1", "n_g2", "n_s2", "n_o2", "n_d2",
          "n_in", "n_id"]
P_FINE = ["p_g1", "p_s1", "p_o1", "p_d1", "p_g2", "p_s2", "p_o2", "p_d2"]


def word_periods(bits):
    """Return the coarse phase levels of one word, a dict of 20-entry lists."""
    if bits not in (10, 6):
        raise ValueError("bits must be 10 or 6")
    high = {
        "smp_n1": {1, 5, 9, 13, 17, 20},
        "smp_n2": {2, 6, 10, 14, 18, 20},
        "smp_p1": {1, 2, 3, 7, 11, 15, 19},
        "smp_p2": {1, 2, 4, 8, 12, 16},
        "out_n": {3, 4, 7, 8, 11, 12, 15, 16, 19},
        "out_p": {5, 6, 9, 10, 13, 14, 17, 18},
        "pre_n": {20},
        "pre_p": {1, 2},
        "first": {1, 2},
        "odd": {3, 4, 7, 8, 11, 12, 15, 16, 19, 20},
        "pd": set(),
        "rf1": {5, 6},
        "rf2": {7, 8},
        "rf3": {9, 10},
    }
    if bits == 6:
        powered_down = set(range(12, 20))
        high["pd"] = powered_down
        for name in ("smp_n1", "smp_n2", "smp_p1", "smp_p2", "out_n", "out_p"):
            high[name] = high[name] - powered_down
    levels = {name: [1 if p in periods else 0 for p in range(1, 21)]
              for name, periods in high.items()}
    return levels


def calibration_periods():
    """Coarse phase levels of the calibration word.

    The copiers stay parked and the input and Ib source on their dumps, so that no cycle
    runs away without the cells, until the N preset of period 20. Both cell sets are
    refreshed in even cycles, where the Ib source is free: cells b in periods 5 to 10 and
    cells a in periods 13 to 18, with the word toggle between them in period 12.

    Each Iref source cell takes four periods here, overlapping the Ib sink refresh. From
    empty its memory gate slews from above vdd before its loop takes over, and in two
    periods it was still ringing when its gate switch opened at ss_cold.
    """
    pattern = word_periods(10)
    levels = {name: [0] * 19 + [pattern[name][19]] for name in pattern}
    for name, periods in (("rf1", {5, 6, 13, 14}), ("rf2", {7, 8, 9, 10, 15, 16, 17, 18}),
                          ("rf3", {9, 10, 17, 18})):
        levels[name] = [1 if period in periods else 0 for period in range(1, 21)]
    levels["cal"] = [1] * 20
    return levels


def word_toggle(index):
    """Level of word in each period of word `index`.

    Cells a serve while word is high. The calibration word starts high, refreshes cells b,
    toggles at the start of period 12, refreshes cells a and toggles back at the start of
    period 20, so cells a serve the first valid word and cells b the second. Every later
    word toggles at the start of period 20 only.
    """
    if index == 0:
        return ([1] * (CALIBRATION_TOGGLE_PERIOD - 1) + [0] * (TOGGLE_PERIOD - CALIBRATION_TOGGLE_PERIOD)
                + [1] * (21 - TOGGLE_PERIOD))
    serving = index % 2
    return [serving] * (TOGGLE_PERIOD - 1) + [1 - serving] * (21 - TOGGLE_PERIOD)


def cmp_waveform(words, period_ns, start_ns, trailing=0, skip=0):
    """Return the (time, level) corners of cmp: high in the first half of odd periods."""
    points = [(0.0, 0)]
    for index in range(skip, words * 20 + trailing):
        if index % 2 == 0:
            begin = start_ns + (index - skip) * period_ns
            middle = begin + period_ns / 2
            points += [(begin, 0), (begin + EDGE_NS, 1),
                       (middle, 1), (middle + EDGE_NS, 0)]
    return points


def level_waveform(levels, period_ns, start_ns, delay_ns, initial=0):
    """Turn per-period levels into PWL corners, each edge delay_ns after its clock edge."""
    points = [(0.0, initial)]
    previous = initial
    for index, level in enumerate(levels):
        if level != previous:
            edge = start_ns + index * period_ns + delay_ns
            points += [(edge, previous), (edge + EDGE_NS, level)]
            previous = level
    return points


def pwl_text(name, node, points):
    initial = "{vdd}" if points[0][1] else "0"
    corners = []
    for time, level in points:
        corners.append(f"{time:g}n {'{vdd}' if level else '0'}")
    body = " ".join(corners)
    return f"v{name} {node} 0 dc {initial} pwl({body})"


def coarse_sources(modes, period_ns, start_ns, skip=0):
    """Coarse phases for a sequence of words, each 10 or 6 bits, less the first skip periods."""
    if skip % 2:
        raise ValueError("skip a whole number of cycles")
    sequence = {name: [] for name in COARSE if name != "cmp"}
    for index, bits in enumerate(modes):
        if index < CALIBRATION_WORDS:
            levels = calibration_periods()
        else:
            levels = dict(word_periods(bits), cal=[0] * 20)
        levels["word"] = word_toggle(index)
        for name in sequence:
            sequence[name] += levels[name]
    # Append the first two periods of one more word, whose register edge takes d9 of the last.
    trailing = dict(word_periods(modes[-1]), word=word_toggle(len(modes)), cal=[0] * 20)
    for name in sequence:
        sequence[name] += trailing[name][:TRAILING_PERIODS]
    for name in sequence:
        sequence[name] = sequence[name][skip:]
    lines = []
    for name in COARSE:
        if name == "cmp":
            points = cmp_waveform(len(modes), period_ns, start_ns, TRAILING_PERIODS, skip)
        else:
            # word and cal start at their levels of period 1, so that word only moves at a
            # toggle and no cell is steered onto a bus before the calibration word; a run
            # that starts mid-stream starts every phase at its level
            initial = sequence[name][0] if skip or name in ("word", "cal") else 0
            points = level_waveform(sequence[name], period_ns, start_ns, 0.0, initial)
        lines.append(pwl_text(name, f"{name}_src", points))
        lines.append(f"r{name} {name}_src {name} 100")
    return lines


def input_source(currents, period_ns, start_ns):
    """Input current, each level set at the start of period 19 of the word before."""
    points = [(0.0, currents[0])]
    for word in range(1, len(currents)):
        edge = start_ns + ((word - 1) * 20 + 18) * period_ns
        points += [(edge, currents[word - 1]), (edge + EDGE_NS, currents[word])]
    corners = " ".join(f"{time:g}n {level:g}u" for time, level in points)
    return [f"iin_src 0 iin_node dc {currents[0]:g}u pwl({corners})"]


def fine_pair(name, levels, period_ns, start_ns, initial=0, timing=None):
    """One fine switch control and its complement, through 100 Ohm into kit cells.

    timing, if given, is the (opening, closing) delay of the falling and rising edges.
    """
    if timing is not None:
        opening, closing = timing
    elif "_g" in name:
        opening, closing = GATE_OPEN_NS, CLOSE_NS
    elif name.endswith("_d1") or name.endswith("_d2") or name in ("n_id", "b_id"):
        # Park the node: close as the others open, open just after the others close.
        opening, closing = CLOSE_NS + PARK_OVERLAP_NS, OTHER_OPEN_NS
    else:
        opening, closing = OTHER_OPEN_NS, CLOSE_NS
    points = [(0.0, initial)]
    previous = initial
    for index, level in enumerate(levels):
        if level != previous:
            edge = start_ns + index * period_ns + (closing if level else opening)
            points += [(edge, previous), (edge + EDGE_NS, level)]
            previous = level
    return [
        pwl_text(name, f"{name}_src", points),
        f"r{name} {name}_src {name}_in 100",
        f"x{name}_buf {name}_in vss vss vdd vdd {name} sky130_fd_sc_hd__buf_2",
        f"x{name}_inv {name}_in vss vss vdd vdd {name}b sky130_fd_sc_hd__inv_2",
    ]


def copier_schedule(side):
    """Per-period fine levels of a copier bench.

    Each trial samples one level on copier 1 or 2 of the side under test in one
    period and drives it out into copier 1 of the other side in the next.  A
    last trial holds copier 1 for four periods to show droop.  Period 0 is a
    lead-in with every copier on its dump.
    """
    trials = [(copier, level) for level in (10, 30, 50) for copier in (1, 2)]
    test = "n" if side == "n" else "p"
    load = "p" if side == "n" else "n"
    periods = []
    currents = []

    def idle():
        state = {name: 0 for name in N_FINE + P_FINE}
        for pre in ("n", "p"):
            state[f"{pre}_d1"] = 1
            state[f"{pre}_d2"] = 1
        state["n_id"] = 1
        state["b_in"] = 0
        state["b_id"] = 1
        return state

    periods.append(idle())
    currents.append(trials[0][1])
    for number, (copier, level) in enumerate(trials + [(1, 50)]):
        held = 4 if number == len(trials) else 1
        sample = idle()
        sample[f"{test}_g{copier}"] = 1
        sample[f"{test}_s{copier}"] = 1
        sample[f"{test}_d{copier}"] = 0
        if test == "n":
            sample["n_in"] = 1
            sample["n_id"] = 0
        else:
            sample["b_in"] = 1
            sample["b_id"] = 0
        periods.append(sample)
        currents.append(level)
        for _ in range(held):
            drive = idle()
            drive[f"{test}_o{copier}"] = 1
            drive[f"{test}_d{copier}"] = 0
            drive[f"{load}_g1"] = 1
            drive[f"{load}_s1"] = 1
            drive[f"{load}_d1"] = 0
            periods.append(drive)
            following = trials[number + 1][1] if number + 1 < len(trials) else 50
            currents.append(following)
    return periods, currents


def copier_sources(side, period_ns, start_ns):
    periods, currents = copier_schedule(side)
    lines = []
    bench_switches = ["b_in", "b_id"] if side == "p" else []
    for name in N_FINE + P_FINE + bench_switches:
        levels = [state[name] for state in periods]
        lines += fine_pair(name, levels, period_ns, start_ns, initial=levels[0])
    # Step the input halfway into a drive period, while it runs into its dump. On the
    # period edge it would move the sense node while the gate switch opens.
    points = []
    for index, level in enumerate(currents):
        edge = start_ns + index * period_ns + period_ns / 2
        if index == 0:
            points.append((0.0, level))
        elif level != currents[index - 1]:
            points += [(edge, currents[index - 1]), (edge + EDGE_NS, level)]
    corners = " ".join(f"{time:g}n {level}u" for time, level in points)
    lines.append(f"* input current, {len(periods)} periods")
    pins = "0 iin_node" if side == "n" else "iin_node 0"
    lines.append(f"iin_src {pins} dc {currents[0]}u pwl({corners})")
    return lines


# Edge delays of the residue cycle bench, (falling, rising), as the glue forms them
CYCLE_TIMING = {
    "gate": (GATE_OPEN_NS, CLOSE_NS),
    "switch": (OTHER_OPEN_NS, CLOSE_NS),
    "park": (CLOSE_NS + PARK_OVERLAP_NS, OTHER_OPEN_NS),
    "hold": (CLOSE_NS, GATE_OPEN_NS),
    "late": (OTHER_OPEN_NS, OTHER_OPEN_NS),
}
CYCLE_STEERING = ["iso_n", "iso_p", "iso_r", "rsi_n", "rsi_p", "rso_n", "rso_p",
                  "isi_n", "isi_p"]
CYCLE_DUMPS = {"iso_d": ("iso_n", "iso_p", "iso_r"), "rsi_d": ("rsi_n", "rsi_p"),
               "rso_d": ("rso_n", "rso_p"), "isi_d": ("isi_n", "isi_p")}
CYCLE_CELLS = ["rf1", "rf2", "rf3", "sink_ga", "sink_gb", "src_ga", "src_gb", "ib_gb", "hold",
               "word"]


def cycle_schedule():
    """Per-period levels of the residue cycle bench.

    Cells b are refreshed as in periods 5 to 10 of a word and then serve. Then the
    first periods of a full-scale word follow with every decision d = +1: N1 and N2
    sample the input with the Ib source and the Iref sink on bus_n, both drive bus_p
    while P1 and then P2 sample with the Ib and Iref sources on it, and the P pair
    drives bus_n into N1 and N2 with the Ib and Iref sinks on it, while cells a
    refresh as cells of an idle set do (the master holds in periods 5 and 6 of the
    word). Last, the N pair drives bus_p once more.
    """
    steps = [
        set(),
        {"rf1", "hold", "sink_gb"},
        {"rf1", "hold", "sink_gb"},
        {"rf2", "src_gb"},
        {"rf2", "src_gb"},
        {"rf3", "ib_gb", "iso_r"},
        {"rf3", "ib_gb", "iso_r"},
        {"n_g1", "n_s1", "n_in", "iso_n", "rsi_n"},
        {"n_g2", "n_s2", "n_in", "iso_n", "rsi_n"},
        {"n_o1", "n_o2", "p_g1", "p_s1", "iso_p", "rso_p"},
        {"n_o1", "n_o2", "p_g2", "p_s2", "iso_p", "rso_p"},
        {"p_o1", "p_o2", "n_g1", "n_s1", "isi_n", "rsi_n", "rf1", "hold", "sink_ga"},
        {"p_o1", "p_o2", "n_g2", "n_s2", "isi_n", "rsi_n", "rf1", "hold", "sink_ga"},
        {"n_o1", "n_o2", "p_g1", "p_s1", "iso_p", "rso_p", "rf2", "src_ga"},
    ]
    names = N_FINE + P_FINE + CYCLE_STEERING + list(CYCLE_DUMPS) + CYCLE_CELLS
    periods = []
    for index, step in enumerate(steps):
        state = {name: int(name in step) for name in names}
        for pre in ("n", "p"):
            for copier in ("1", "2"):
                state[f"{pre}_d{copier}"] = int(not (state[f"{pre}_s{copier}"]
                                                     or state[f"{pre}_o{copier}"]))
        state["n_id"] = int(not state["n_in"])
        for dump, switches in CYCLE_DUMPS.items():
            state[dump] = int(not any(state[switch] for switch in switches))
        # cells a serve until the refresh of cells b is done
        state["word"] = int(index < 7)
        periods.append(state)
    return periods


def cycle_sources(period_ns, start_ns, input_ua):
    periods = cycle_schedule()
    lines = []
    for name in N_FINE + P_FINE + CYCLE_STEERING + list(CYCLE_DUMPS) + CYCLE_CELLS:
        levels = [state[name] for state in periods]
        if name in CYCLE_DUMPS or name in ("n_d1", "n_d2", "p_d1", "p_d2", "n_id"):
            timing = CYCLE_TIMING["park"]
        elif "_g" in name:
            timing = CYCLE_TIMING["gate"]
        elif name == "hold":
            timing = CYCLE_TIMING["hold"]
        elif name == "word":
            timing = CYCLE_TIMING["late"]
        else:
            timing = CYCLE_TIMING["switch"]
        lines += fine_pair(name, levels, period_ns, start_ns, initial=levels[0], timing=timing)
    stop = start_ns + len(periods) * period_ns
    lines.append(f"* {len(periods)} periods, stop at {stop:g} ns")
    lines.append(f"iin_src 0 iin_node dc {input_ua:g}u")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["copier_n", "copier_p", "words", "cycle"])
    parser.add_argument("--modes",
                        help="comma-separated word modes, the calibration word first, e.g. 10,6,10")
    parser.add_argument("--inputs",
                        help="comma-separated input currents in uA, one a word")
    parser.add_argument("--skip-periods", type=int, default=0,
                        help="leave out the first periods of the sequence, for a run that starts mid-stream")
    parser.add_argument("--input-ua", type=float, default=39.05,
                        help="input current of the residue cycle bench")
    parser.add_argument("--period-ns", type=float, default=250.0)
    parser.add_argument("--start-ns", type=float, default=2000.0)
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    header = [f"* Generated by scripts/phases.py {' '.join(sys.argv[1:] if argv is None else argv)}",
              "* Do not edit; run make phases."]
    if args.kind == "words":
        if not args.modes:
            parser.error("words needs --modes")
        modes = [int(mode) for mode in args.modes.split(",")]
        currents = [float(current) for current in args.inputs.split(",")] if args.inputs else []
        if currents and len(modes) != len(currents):
            parser.error("one input current a word")
        if len(modes) <= CALIBRATION_WORDS:
            parser.error("the calibration word needs at least one word after it")
        if any(bits != 10 for bits in modes[:CALIBRATION_WORDS]):
            parser.error("the calibration word runs the 10-bit pattern, so its mode must be 10")
        stop = args.start_ns + (len(modes) * 20 + TRAILING_PERIODS - args.skip_periods) * args.period_ns
        header.append(f"* simulate to {stop:g} ns")
        header.append("* word 1 calibrates both cell sets after power-up; its code is not valid")
        if args.skip_periods:
            header.append(f"* the run starts in period {args.skip_periods + 1} of word 1")
        if currents:
            header.append(f"* schedule start_ns={args.start_ns:g} period_ns={args.period_ns:g} "
                          f"bits={','.join(map(str, modes))} inputs_ua={','.join(f'{c:g}' for c in currents)} "
                          f"calibration_words={CALIBRATION_WORDS}")
        lines = coarse_sources(modes, args.period_ns, args.start_ns, args.skip_periods)
        if currents:
            lines += input_source(currents, args.period_ns, args.start_ns)
    elif args.kind == "cycle":
        lines = cycle_sources(args.period_ns, args.start_ns, args.input_ua)
    else:
        lines = copier_sources(args.kind[-1], args.period_ns, args.start_ns)
    with open(args.output, "w") as handle:
        handle.write("\n".join(header + lines) + "\n")
    print(f"phases: wrote {len(lines)} lines to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
