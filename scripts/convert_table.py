#!/usr/bin/env python3
"""Table of the converted words of make convert"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rebuild_codes  # noqa: E402

BENCHES = [("adc10", 10), ("adc6", 6)]


def run_folder(root, bench):
    return os.path.join(root, bench, "spec", bench, "tt")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", help="folder that holds the adc10 and adc6 runs")
    parser.add_argument("--phases", default=os.path.join("benches", "phases"),
                        help="folder of the benches' phase files")
    args = parser.parse_args(argv)

    rows = []
    for bench, bits in BENCHES:
        folder = run_folder(args.root, bench)
        schedule = os.path.join(args.phases, f"{bench}.inc")
        try:
            results, worst = rebuild_codes.rebuild(folder, schedule, bits)
        except rebuild_codes.BenchDataError as error:
            print(f"convert: {bench} did not convert ({error}); see {args.root}/{bench}.log",
                  file=sys.stderr)
            return 1
        for word, mode, current, _, code, error, judged in results:
            if judged and mode == bits:
                rows.append((bench, mode, current, code, code - error, error))
        print(f"convert: {bench} worst error {worst} LSB")

    # Print the words of both modes
    print()
    print("| Bench | Bits | Input (uA) | Code | Ideal | Error (LSB) |")
    print("|---|---|---|---|---|---|")
    for bench, mode, current, code, ideal, error in rows:
        print(f"| {bench} | {mode} | {current:.2f} | {code} | {ideal} | {error:+d} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
