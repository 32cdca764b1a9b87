#!/usr/bin/env python3
"""Crossing runs"""

import argparse
import datetime
import json
import os
import re
import resource
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "tests/cases/crossings.toml"
LIMIT_FILES = ["signoff/cuscycleadc.limits.toml", "signoff/cuscycleadc.toml"]
RUN_FOLDER = "build/crossings"
RECORD = "run.json"
BEGIN_MARK = ".. crossings table begins"
END_MARK = ".. crossings table ends"

# name, corner, --at, heading
CROSSINGS = [
    ("ss_hot", "ss_cold", "temp=85", "ss 85 C 1.62 V"),
    ("ff_cold", "ff_hot", "temp=-20", "ff -20 C 1.98 V"),
    ("ff_low_vdd", "ff_hot", "vdd=1.62", "ff 85 C 1.62 V"),
    ("ss_low_rc", "ss_low_rc", None, "ss -20 C 1.62 V RC low"),
    ("ff_high_rc", "ff_high_rc", None, "ff 85 C 1.98 V RC high"),
]

BENCHES = ["copier_n", "copier_p", "threshold", "calsrc", "edges", "comparator", "sources",
           "loop_copier_n", "loop_copier_p", "loop_refsrc", "loop_offsrc", "loop_calsrc", "cycle"]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
ROW = re.compile(r"^row (\S+), ([^:]+):")
FIGURE_LOGS = ["run.log", "post.log"]

print_lock = threading.Lock()


def say(text):
    with print_lock:
        print(f"crossings: {text}", flush=True)


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip()


def read_figures(folder, bench):
    values = {}
    spec = os.path.join(ROOT, folder, "spec", bench)
    for where in sorted(os.listdir(spec)) if os.path.isdir(spec) else []:
        for name in FIGURE_LOGS:
            path = os.path.join(spec, where, name)
            if not os.path.exists(path):
                continue
            with open(path, errors="replace") as handle:
                for line in handle:
                    match = FIGURE.match(line)
                    if not match:
                        continue
                    try:
                        number = float(match.group(2))
                    except ValueError:
                        continue
                    values.setdefault(match.group(1), []).append((number, match.group(2)))

    # a figure printed more than once is shown as its range
    figures = {}
    for name, printed in values.items():
        numbers = [number for number, _ in printed]
        if min(numbers) == max(numbers):
            figures[name] = printed[0][1]
        else:
            figures[name] = f"{min(numbers):.5g}..{max(numbers):.5g}"
    return figures


def read_rows(text):
    rows = {}
    for line in text.splitlines():
        match = ROW.match(line.strip())
        if match:
            rows[match.group(1)] = match.group(2)
    return rows


def run_one(signoff, crossing, bench, count, total):
    name, corner, at, _ = crossing
    folder = os.path.join(RUN_FOLDER, name, bench)
    log = os.path.join(RUN_FOLDER, name, f"{bench}.log")
    command = [signoff, "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "-j", "1", "--out", folder]
    if at:
        command += ["--at", at]
    say(f"[{count}/{total}] {bench} at {name} started")

    # run with the sign-off tool, keeping its output beside the run folder
    started = time.time()
    with open(os.path.join(ROOT, log), "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    seconds = time.time() - started
    with open(os.path.join(ROOT, log)) as handle:
        text = handle.read()
    figures = read_figures(folder, bench)
    rows = read_rows(text)
    say(f"[{count}/{total}] {bench} at {name} done in {seconds:.0f} s, "
        f"exit {result.returncode}, {len(figures)} figures")
    return {
        "crossing": name, "bench": bench, "command": " ".join(command),
        "exit": result.returncode, "seconds": round(seconds, 1), "figures": figures,
        "rows": rows, "tail": text.strip().splitlines()[-6:], "folder": folder, "log": log,
    }


def run_all(signoff, workers):
    os.makedirs(os.path.join(ROOT, RUN_FOLDER), exist_ok=True)
    for crossing in CROSSINGS:
        os.makedirs(os.path.join(ROOT, RUN_FOLDER, crossing[0]), exist_ok=True)
    jobs = [(crossing, bench) for bench in BENCHES for crossing in CROSSINGS]
    status = git("status", "--porcelain", "--untracked-files=no")
    record = {
        "date": datetime.date.today().isoformat(),
        "commit": git("rev-parse", "--short", "HEAD"),
        "dirty": bool(status),
        "workers": workers,
    }
    say(f"{len(jobs)} runs, {workers} at a time, commit {record['commit']}")

    # run two benches at a time, one ngspice thread each
    started = time.time()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_one, signoff, crossing, bench, index + 1, len(jobs))
                   for index, (crossing, bench) in enumerate(jobs)]
        runs = [future.result() for future in futures]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    record["cpu_seconds"] = round(usage.ru_utime + usage.ru_stime)
    record["wall_seconds"] = round(time.time() - started)
    record["runs"] = runs
    with open(os.path.join(ROOT, RUN_FOLDER, RECORD), "w") as handle:
        json.dump(record, handle, indent=1)
    say(f"all runs done in {record['wall_seconds']} s wall, {record['cpu_seconds']} s CPU")
    return record


def load_limits():
    limits = {}
    for path in LIMIT_FILES:
        with open(os.path.join(ROOT, path), "rb") as handle:
            data = tomllib.load(handle)
        for row in data.get("spec", []):
            if row.get("samples"):
                continue
            limits.setdefault(row["figure"], []).append(row)
    return limits


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}{unit}")
    stretch = ", stretch" if row.get("stretch") else ""
    return f"{' and '.join(parts)} ({row['name']}{stretch})"


def misses_row(row, value, verdict):
    if verdict is not None:
        return not verdict.startswith("met")
    try:
        number = float(value)
    except ValueError:
        return True
    return ("min" in row and number < row["min"]) or ("max" in row and number > row["max"])


def table(headers, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(headers, *lines)]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(headers, widths)).rstrip(), rule]
    for line in lines:
        text.append("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())
    text.append(rule)
    return text


def report(record):
    limits = load_limits()
    runs = {(run["crossing"], run["bench"]): run for run in record["runs"]}
    names = [crossing[0] for crossing in CROSSINGS]
    headers = ["Figure", "Limit"] + [crossing[3] for crossing in CROSSINGS]
    lines = []
    misses = []
    stopped = []

    # one line for each figure that any crossing printed
    for bench in BENCHES:
        printed = []
        for name in names:
            run = runs[(name, bench)]
            if run["exit"] != 0 or not run["figures"]:
                stopped.append(run)
            for figure in run["figures"]:
                if figure not in printed:
                    printed.append(figure)
        for figure in printed:
            key = f"{bench}.{figure}"
            rows = limits.get(key, [])
            cells = [key, "; ".join(limit_text(row) for row in rows) or "no row"]
            for name in names:
                run = runs[(name, bench)]
                value = run["figures"].get(figure)
                if value is None:
                    cells.append("not printed" if run["exit"] == 0 else "run failed")
                    if rows:
                        misses.append((key, name, "not printed", limit_text(rows[0])))
                    continue
                missed = [row for row in rows
                          if misses_row(row, value, run["rows"].get(row["name"]))]
                cells.append(f"{value} (miss)" if missed else value)
                for row in missed:
                    misses.append((key, name, value, limit_text(row)))
            lines.append(cells)

    # run record
    state = " with uncommitted changes" if record["dirty"] else ""
    text = [
        BEGIN_MARK,
        "",
        "The table and the two lists below it are generated by ``scripts/crossings.py``",
        "from the output of ``signoff sim``; do not edit them by hand.",
        f"They come from ``make crossings`` on commit {record['commit']}{state}, run on",
        f"{record['date']}: {len(record['runs'])} runs, {record['workers']} at a time with one",
        f"ngspice thread each, {record['wall_seconds'] / 60:.0f} minutes of wall time and",
        f"{record['cpu_seconds'] / 60:.0f} minutes of CPU time.",
        "",
    ]
    text += table(headers, lines)
    text += ["", "Rows missed", "~~~~~~~~~~~", ""]
    if misses:
        text += table(["Figure", "Crossing", "Value", "Limit"],
                      [[key, dict((c[0], c[3]) for c in CROSSINGS)[name], value, limit]
                       for key, name, value, limit in misses])
    else:
        text.append("No row is missed at any crossing.")
    text += ["", "Runs that stopped", "~~~~~~~~~~~~~~~~~", ""]
    if stopped:
        for run in stopped:
            text.append(f"- ``{run['bench']}`` at {run['crossing']}, exit {run['exit']}: "
                        f"``{run['tail'][-1] if run['tail'] else 'no output'}``")
    else:
        text.append("Every run ended and printed its figures.")
    text += ["", END_MARK]
    return text, misses, stopped


def write_document(path, text):
    with open(path) as handle:
        document = handle.read()
    begin = document.index(BEGIN_MARK)
    end = document.index(END_MARK) + len(END_MARK)
    with open(path, "w") as handle:
        handle.write(document[:begin] + "\n".join(text) + document[end:])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--output", default="doc/crossings.rst")
    parser.add_argument("--report-only", action="store_true",
                        help="rewrite the document from the last run's record")
    arguments = parser.parse_args()

    if arguments.report_only:
        with open(os.path.join(ROOT, RUN_FOLDER, RECORD)) as handle:
            record = json.load(handle)
        for run in record["runs"]:
            folder = run.get("folder") or os.path.join(RUN_FOLDER, run["crossing"], run["bench"])
            run["figures"] = read_figures(folder, run["bench"])
    else:
        record = run_all(arguments.signoff, arguments.workers)

    # rewrite the generated part of the document
    text, misses, stopped = report(record)
    write_document(os.path.join(ROOT, arguments.output), text)
    say(f"{arguments.output} written: {len(misses)} rows missed, {len(stopped)} runs stopped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
