#!/usr/bin/env python3
"""Output codes of the converter benches, rebuilt from the registered decisions.

The deck writes decisions.txt into its run folder with wrdata, one row a time
point: time, v(dp), time, v(dq), time, v(vdd).  The words (mode and input
current), the start of the first word, the clock period and the number of
leading calibration words are read from the schedule line of the deck's
generated phase file.  Decision d_k of a word is read in the middle of the
period that follows the register update at the end of cycle k.  Calibration
words are rebuilt and printed but not judged.
"""

import argparse
import math
import os
import sys

FULL_SCALE_UA = 40.0
PERIODS_PER_WORD = 20


class BenchDataError(Exception):
    pass


def read_columns(path, width):
    """Read a wrdata file as rows of floats, each with exactly `width` columns."""
    if not os.path.isfile(path):
        raise BenchDataError(f"missing file {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width:
                raise BenchDataError(f"{path}:{number}: expected {width} columns, got {len(fields)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise BenchDataError(f"{path}:{number}: not a number in {line.strip()!r}")
    if not rows:
        raise BenchDataError(f"{path} holds no data")
    return rows


def read_schedule(path):
    """Return (start in s, period in s, [(bits, current in uA), ...], calibration words)."""
    if not os.path.isfile(path):
        raise BenchDataError(f"missing file {path}")
    with open(path) as handle:
        lines = [line for line in handle if line.startswith("* schedule ")]
    if len(lines) != 1:
        raise BenchDataError(f"{path}: expected one schedule line, found {len(lines)}")
    fields = {}
    for item in lines[0].split()[2:]:
        key, _, value = item.partition("=")
        fields[key] = value
    try:
        start = float(fields["start_ns"]) * 1e-9
        period = float(fields["period_ns"]) * 1e-9
        modes = [int(mode) for mode in fields["bits"].split(",")]
        currents = [float(current) for current in fields["inputs_ua"].split(",")]
        calibration = int(fields["calibration_words"])
    except (KeyError, ValueError) as error:
        raise BenchDataError(f"{path}: garbled schedule line ({error})")
    if len(modes) != len(currents) or not modes:
        raise BenchDataError(f"{path}: {len(modes)} modes for {len(currents)} inputs")
    if any(mode not in (6, 10) for mode in modes):
        raise BenchDataError(f"{path}: a word mode is neither 6 nor 10 bits")
    if period <= 0:
        raise BenchDataError(f"{path}: period must be positive")
    if not 0 <= calibration < len(modes):
        raise BenchDataError(f"{path}: {calibration} calibration words leave no word to judge")
    return start, period, list(zip(modes, currents)), calibration


def read_decisions(path):
    rows = read_columns(path, 6)
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchDataError(f"{path}: time does not increase")
    return times, [row[1] for row in rows], [row[3] for row in rows], [row[5] for row in rows]


def value_at(times, values, when):
    """Linear interpolation; a time outside the record is an error."""
    if when < times[0] or when > times[-1]:
        raise BenchDataError(f"no data at {when:.4g} s (record covers {times[0]:.4g} to {times[-1]:.4g} s)")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = 0.0 if span == 0 else (when - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def logic_level(voltage, supply):
    """A settled logic level; anything between 20% and 80% of the supply is an error."""
    if voltage > 0.8 * supply:
        return 1
    if voltage < 0.2 * supply:
        return 0
    raise BenchDataError(f"undecided logic level {voltage:.3f} V of {supply:.3f} V")


def digit(plus, minus):
    if plus and minus:
        raise BenchDataError("dp and dq both high")
    return plus - minus


def code_from_digits(digits):
    """RSD correction: D = sum d_k 2^(N-1-k), code = clamp(2^(N-1) + floor(D/2))."""
    bits = len(digits)
    total = sum(value << (bits - 1 - index) for index, value in enumerate(digits))
    code = (1 << (bits - 1)) + math.floor(total / 2)
    return min(max(code, 0), (1 << bits) - 1)


def ideal_code(current_ua, bits):
    code = math.floor(current_ua / FULL_SCALE_UA * (1 << bits))
    return min(max(code, 0), (1 << bits) - 1)


def word_digits(word, bits, start, period, record):
    times, plus, minus, supply = record
    digits = []
    for cycle in range(bits):
        when = start + (word * PERIODS_PER_WORD + 2 * cycle + 2.5) * period
        level = value_at(times, supply, when)
        digits.append(digit(logic_level(value_at(times, plus, when), level),
                            logic_level(value_at(times, minus, when), level)))
    return digits


def worst_error(errors):
    """Largest magnitude, whatever the order and sign."""
    if not errors:
        raise BenchDataError("no words to judge")
    return max(abs(error) for error in errors)


def rebuild(folder, schedule_path, bits_wanted):
    start, period, schedule, calibration = read_schedule(schedule_path)
    record = read_decisions(os.path.join(folder, "decisions.txt"))
    results = []
    for word, (bits, current) in enumerate(schedule):
        digits = word_digits(word, bits, start, period, record)
        code = code_from_digits(digits)
        judged = word >= calibration
        results.append((word, bits, current, digits, code, code - ideal_code(current, bits), judged))
    errors = [result[5] for result in results if result[6] and result[1] == bits_wanted]
    return results, worst_error(errors)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bits", type=int, choices=(6, 10), required=True,
                        help="mode whose words are judged")
    parser.add_argument("--schedule", required=True,
                        help="phase file of the deck, with its schedule line")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)

    try:
        results, worst = rebuild(args.folder, args.schedule, args.bits)
    except BenchDataError as error:
        print(f"rebuild_codes: {error}", file=sys.stderr)
        return 1

    for word, bits, current, digits, code, error, judged in results:
        text = " ".join(f"{value:+d}" for value in digits)
        if not judged:
            print(f"* word {word + 1}: calibration, {bits} bits, {current:.2f} uA, digits {text}, "
                  f"code {code}, not judged")
            continue
        print(f"* word {word + 1}: {bits} bits, {current:.2f} uA, digits {text}, code {code}, error {error:+d}")
        print(f"code{bits}_word{word + 1} = {code}")
    print(f"code_error{args.bits}_lsb = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
