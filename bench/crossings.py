#!/usr/bin/env python3
# ------------------------------------------------------------------
# crossings.py  benches at the crossings and mismatch margins
# ------------------------------------------------------------------
"""Runs the shortest bench of each block and the whole circuit at the crossings of bench/crossings.toml and at the two
ends of the DAC range, and the mismatch runs of the reset margin and the calibration code, then writes
doc/crossings.rst. Each run is one `signoff sim` in its own folder under build/crossings/, on one core, or on three for mismatch
samples.

    python3 bench/crossings.py [-j CORES] [--only NAME ...]
"""

import argparse
import csv
import json
import math
import os
import re
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "bench/crossings.toml"
OUT = ROOT / "build/crossings"
REPORT = ROOT / "doc/crossings.rst"

CROSSINGS = {
    "slow_cold":    "ss, 2.97 V, -40 C, typical passives",
    "fast_hot_low": "ff, 2.97 V, 85 C, typical passives",
    "ss_bcs_cold":  "ss, 3.3 V, -40 C, passives bcs",
    "ss_bcs_hot":   "ss, 3.3 V, 85 C, passives bcs",
    "ff_wcs_cold":  "ff, 3.3 V, -40 C, passives wcs",
    "ff_wcs_hot":   "ff, 3.3 V, 85 C, passives wcs",
}
CODE_ENDS = {
    "code_high": "ss, 2.97 V, 85 C, passives wcs",
    "code_low":  "ff, 3.63 V, -40 C, passives bcs",
}
SIGN_OFF = ("tt", "slow", "fast")
SAMPLE_CORES = 3
BLOCK_BENCHES = ("stability", "dac", "offset", "ramp", "top")
SHOWN = {
    "stability": ("ota_pm_deg", "vtoi_pm_deg", "refbuf_pm_deg", "refbuf_worst_code"),
    "dac":       ("dnl_worst_step",),
    "offset":    ("trip_mv_0p6", "trip_mv_1p4", "trip_mv_2p2", "delay_ns_0p6", "delay_ns_1p4", "delay_ns_2p2"),
    "ramp":      ("code", "deviation_mv"),
    "top":       ("code_error_lsb", "columns_converted", "range_columns_read", "calibration_code", "attempts",
                  "spurious_counts"),
}
FIGURE_LINE = re.compile(r"^(\w+) (\w+): (.*)$")
ROW_LINE = re.compile(r"^row (\w+), (met|missed|measured|not measured)[^:]*: (.*)$")


class Run:
    def __init__(self, name, bench, corner, samples):
        self.name, self.bench, self.corner, self.samples = name, bench, corner, samples
        self.folder = OUT / name
        self.words = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", str(SAMPLE_CORES if samples else 1),
                      "--out", str(self.folder.relative_to(ROOT))]
        if not samples:
            self.words += ["--samples", "0"]
        self.figures, self.rows, self.values, self.error, self.seconds = {}, {}, [], None, 0.0

    @property
    def command(self):
        return " ".join(self.words)

    def run(self):
        started = time.monotonic()
        done = subprocess.run(self.words, cwd=ROOT, capture_output=True, text=True)
        self.seconds = time.monotonic() - started
        (OUT / f"{self.name}.log").write_text(done.stdout + done.stderr)
        for line in done.stdout.splitlines():
            figure = FIGURE_LINE.match(line)
            if figure and figure[1] == self.bench and figure[2] == self.corner:
                for pair in figure[3].split(", "):
                    key, _, value = pair.partition("=")
                    self.figures[key.strip()] = value.strip()
            row = ROW_LINE.match(line)
            if row:
                self.rows[row[1]] = f"{row[2]}: {row[3]}"
        values = self.folder / "spec/values.csv"
        if values.exists():
            with values.open() as handle:
                self.values = list(csv.DictReader(handle))
        if not (self.figures or self.values):
            self.error = (done.stdout + done.stderr).strip().splitlines()[-1:] or ["no output"]
        self.record.write_text(json.dumps({key: getattr(self, key) for key in self.KEPT}))
        return self

    KEPT = ("figures", "rows", "values", "error", "seconds")

    @property
    def record(self):
        return OUT / f"{self.name}.json"

    def load(self):
        """The results of an earlier run of the same name, so that --only can renew part of the report."""
        if self.record.exists():
            for key, value in json.loads(self.record.read_text()).items():
                setattr(self, key, value)
            return True
        return False


def plan():
    runs = []
    for corner in CROSSINGS:
        for bench in BLOCK_BENCHES:
            runs.append(Run(f"{bench}-{corner}", bench, corner, samples=False))
    for corner in CODE_ENDS:
        runs.append(Run(f"top-{corner}", "top", corner, samples=False))
        runs.append(Run(f"code-{corner}", "ramp", corner, samples=True))
    for corner in SIGN_OFF:
        runs.append(Run(f"reset-{corner}", "reset", corner, samples=True))
        runs.append(Run(f"trip-{corner}", "offset", corner, samples=True))
    return runs


def chosen(run, only):
    return not only or any(word in run.name for word in only)


def sample_values(run, row):
    found = [float(entry["value"]) for entry in run.values if entry["row"] == row and "sample" in entry["where"]]
    if not found:
        raise ValueError(f"{run.name} gave no samples of {row}")
    return found


def searched_codes(run):
    """Codes of the samples whose trim search finished, and the samples that stopped. A sample that stops voids
    the whole row in values.csv, so the codes are read from each sample's own log."""
    codes, stopped = [], []
    for log in sorted((run.folder / "spec" / run.bench).glob(f"{run.corner}_sample_*/run.log")):
        text = log.read_text(errors="replace")
        found = re.findall(r"(?m)^code = (\S+)$", text)
        if "Timestep too small" in text or "simulation(s) aborted" in text:
            stopped.append((log.parent.name, "stopped with a timestep too small"))
        elif not found:
            stopped.append((log.parent.name, "did not finish"))
        else:
            codes.append(int(round(float(found[-1]))))
    return codes, stopped


# Report

def table(lines, header, rows, widths):
    lines += [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    lines.append("")


def report(runs, missing=()):
    by_name = {run.name: run for run in runs}
    lines = [".. ------------------------------------------------------------------",
             ".. crossings.rst  benches at the crossings and mismatch margins",
             ".. ------------------------------------------------------------------",
             ".. Written by bench/crossings.py (make crossings). Do not edit by hand.", "",
             "ashslope crossings and mismatch margins", "=======================================", "",
             "1 Crossings", "-----------", "",
             "The shortest bench of each block was run once at each crossing of the specification's ranges below, "
             "outside sign-off, on the netlists that sign-off simulates (the drawn ramp core extracted). The whole "
             "circuit is run at every crossing and at the two that put the calibration code nearest the ends of its "
             "range.", ""]
    corners = [[name, words] for name, words in {**CROSSINGS, **CODE_ENDS}.items()]
    table(lines, ["Crossing", "Transistors, supply, temperature, passives"], corners, [20, 80])

    lines += ["Each figure below was printed by the command in the last column, with bench/crossings.toml as the "
              "configuration. A row's verdict is signoff's, against the limit of the specification.", ""]
    rows = []
    for run in runs:
        if run.samples or run.name not in by_name:
            continue
        shown = ", ".join(f"{key} = {run.figures[key]}" for key in SHOWN.get(run.bench, ()) if key in run.figures)
        verdict = "; ".join(f"{row} {text}" for row, text in run.rows.items()) or "no row"
        if run.error and not run.figures:
            shown, verdict = "no figures", f"failed: {' '.join(run.error)}"
        rows.append([run.corner, run.bench, shown, verdict, f"``{run.command}``"])
    table(lines, ["Crossing", "Bench", "Figures", "Rows", "Command"], rows, [12, 9, 34, 25, 20])
    if missing:
        lines += [f"These runs have no results yet: {', '.join(missing)}.", ""]

    lines += ["2 Reset margin under mismatch", "-----------------------------", "",
              "The integrator resets below VREFL so that the start comparator stays untripped while it is armed. "
              "The margin is the reset level less the start comparator's trip level at 0.6 V, in units of the "
              "combined sigma of the two, from 30 mismatch samples of each at each sign-off corner. The reset "
              "level comes from the reset bench and the trip level from the offset bench's slow ramp.", ""]
    rows = []
    for corner in SIGN_OFF:
        reset, trip = by_name.get(f"reset-{corner}"), by_name.get(f"trip-{corner}")
        if not reset or not trip:
            continue
        try:
            levels, trips = sample_values(reset, "reset_level"), sample_values(trip, "start_trip")
        except ValueError as error:
            rows.append([corner, "", "", "", "", f"failed: {error}"])
            continue
        mean = statistics.mean(levels) - statistics.mean(trips)
        sigma = math.hypot(statistics.stdev(levels), statistics.stdev(trips))
        rows.append([corner, f"{statistics.mean(levels):.2f} ({statistics.stdev(levels):.2f})",
                     f"{statistics.mean(trips):.2f} ({statistics.stdev(trips):.2f})", f"{mean:.2f}",
                     f"{-mean / sigma:.1f}", f"``{reset.command}`` and ``{trip.command}``"])
    table(lines, ["Corner", "Reset level, mean (sigma), mV", "Trip at 0.6 V, mean (sigma), mV",
                  "Difference, mV", "Margin, sigma", "Commands"], rows, [8, 16, 16, 12, 10, 38])

    lines += ["3 Calibration code under mismatch", "---------------------------------", "",
              "The ramp bench's trim search finds the code that the calibration loop would hold. It ran over 10 "
              "mismatch samples at the two crossings that put the code nearest the ends of the DAC range, 0 and "
              "511.", ""]
    rows = []
    for corner in CODE_ENDS:
        run = by_name.get(f"code-{corner}")
        if not run:
            continue
        codes, stopped = searched_codes(run)
        if not codes:
            rows.append([corner, "", "", f"failed: no sample gave a code; ``{run.command}``"])
            continue
        margin = min(min(codes), 511 - max(codes))
        found = " ".join(str(code) for code in codes)
        for reason in sorted({why for _, why in stopped}):
            count = sum(1 for _, why in stopped if why == reason)
            found += f" ({count} more {reason} and gave no code)"
        rows.append([corner, found, f"{margin}", f"``{run.command}``"])
    table(lines, ["Crossing", "Codes of the samples", "Smallest margin to 0 or 511, codes", "Command"], rows,
          [12, 40, 14, 34])
    REPORT.write_text("\n".join(lines).rstrip() + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-j", type=int, default=max(1, os.cpu_count() // SAMPLE_CORES), help="runs at once")
    parser.add_argument("--only", nargs="*", default=[], help="runs whose name holds one of these words")
    options = parser.parse_args()
    runs = plan()
    todo = [run for run in runs if chosen(run, options.only)]
    OUT.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=max(1, options.j)) as pool:
        for count, future in enumerate(as_completed(pool.submit(run.run) for run in todo), 1):
            run = future.result()
            state = f"failed ({' '.join(run.error)})" if run.error else "done"
            print(f"[{count}/{len(todo)}] {run.name}: {state} in {run.seconds / 60:.1f} min", flush=True)
    kept = [run for run in runs if run in todo or run.load()]
    failed = [run.name for run in kept if run.error and not run.figures]
    missing = [run.name for run in runs if run not in kept]
    report(kept, missing)
    print(f"wrote {REPORT.relative_to(ROOT)}; failed: {' '.join(failed) or 'none'}; not run: {' '.join(missing) or 'none'}")
    return 1 if failed or missing else 0


if __name__ == "__main__":
    sys.exit(main())
