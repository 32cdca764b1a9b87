#!/usr/bin/env python3
"""Wall time of each bench run of a signoff run, from its run folders"""

import argparse
import os
import sys


def run_minutes(folder):
    """Minutes from the run's command file to the end of its log."""
    command = os.path.join(folder, "run.log.cmd")
    log = os.path.join(folder, "run.log")
    if not (os.path.isfile(command) and os.path.isfile(log)):
        return None
    return (os.path.getmtime(log) - os.path.getmtime(command)) / 60.0


def collect(root):
    """Return {bench: [(run folder name, minutes), ...]} for every run under root/spec."""
    spec = os.path.join(root, "spec")
    if not os.path.isdir(spec):
        raise FileNotFoundError(f"no run folders under {spec}")
    benches = {}
    for bench in sorted(os.listdir(spec)):
        for current, _, files in os.walk(os.path.join(spec, bench)):
            if "run.log.cmd" in files:
                minutes = run_minutes(current)
                if minutes is None:
                    raise FileNotFoundError(f"{current} has no run.log")
                benches.setdefault(bench, []).append((os.path.relpath(current, spec), minutes))
    return benches


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", help="signoff output folder, for example build/signoff/cuscycleadc")
    args = parser.parse_args(argv)
    try:
        benches = collect(args.root)
    except FileNotFoundError as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    print("| Bench | Runs | Shortest | Longest | Sum |")
    print("|---|---|---|---|---|")
    total = 0.0
    for bench, runs in benches.items():
        minutes = [value for _, value in runs]
        total += sum(minutes)
        print(f"| {bench} | {len(runs)} | {min(minutes):.1f} | {max(minutes):.1f} | {sum(minutes):.1f} |")
    print(f"| all runs | {sum(len(runs) for runs in benches.values())} | | | {total:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
