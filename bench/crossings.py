#!/usr/bin/env python3
# ------------------------------------------------------------------
# crossings.py  benches at the crossings and mismatch margins
# ------------------------------------------------------------------
"""Runs the shortest bench of each block and the whole circuit at the crossings of bench/crossings.toml and at the two
ends of the DAC range, the model at those ends, the mismatch runs of the reset margin, the calibration code and
the whole circuit, and the model with the mismatch samples of the DAC and the comparators, then writes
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

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402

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
    "top":       ("code_error_lsb", "columns_converted", "range_columns_read", "calibration_code", "c_cal_half",
                  "c_cal_half_below", "fullscale_error_lsb", "attempts", "spurious_counts"),
    "model":     ("fullscale_error_lsb", "ramp_end_error_pct", "lock_code_low", "lock_code_high", "conversions_to_lock",
                  "conversions_to_lock_from_0", "conversions_to_lock_from_511", "code_changes_after_lock"),
}
MODEL_CORNERS = ("tt", "fast")
TOP_FIGURES = ("code_error_lsb", "fullscale_error_lsb", "calibration_code", "c_start", "code_3", "code_4", "code_5",
               "attempts", "spurious_counts")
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
        runs.append(Run(f"model-{corner}", "model", corner, samples=False))
        runs.append(Run(f"code-{corner}", "ramp", corner, samples=True))
    runs.append(Run("top-mismatch", "top", "tt", samples=True))
    for corner in MODEL_CORNERS:
        runs.append(Run(f"model-{corner}", "model", corner, samples=False))
        runs.append(Run(f"dac-{corner}", "dac", corner, samples=True))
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


def sample_folders(run):
    """The run's sample folders in the order of their numbers."""
    folders = (run.folder / "spec" / run.bench).glob(f"{run.corner}_sample_*")
    return sorted(folders, key=lambda folder: int(folder.name.rsplit("_", 1)[1]))


def printed(text):
    """Figures printed as 'name = value' lines, the last of each name."""
    return {name: float(value) for name, value in re.findall(r"(?m)^\s*(\w+) = (-?[0-9.eE+-]+)\s*$", text)}


# Model under mismatch

def model_parameters(run):
    path = run.folder / "spec" / run.bench / run.corner / "model.params"
    if not path.exists():
        raise ValueError(f"{run.name} left no model.params")
    return path.read_text().splitlines()


def with_table(lines, volts):
    """Parameter lines with the DAC table replaced."""
    if len(volts) != 512:
        raise ValueError(f"a DAC table of {len(volts)} codes")
    kept = [line for line in lines if not line.startswith("vdac")]
    return kept + [f"vdac          {code:3d} {value:.9f}" for code, value in enumerate(volts)]


def comparator_line(lines, name):
    for line in lines:
        words = line.split()
        if words[:2] == ["comparator", name]:
            return [float(word) for word in words[2:8]]
    raise ValueError(f"no comparator {name} in the parameters")


def shifted(nominal, level, trip_mv, delay_ns):
    """A comparator's trips and dynamic delays with the sample's deviation at one level added at all three."""
    dynamic = model.dynamic_delay(trip_mv, delay_ns)
    trips = [value + trip_mv - nominal[level] for value in nominal[:3]]
    delays = [value + dynamic - nominal[3 + level] for value in nominal[3:]]
    return " ".join(f"{value:.6g}" for value in trips + delays)


def with_comparators(lines, figures):
    """Parameter lines with the start comparator at the sample's 0.6 V trip, the calibration comparator at its
    2.2 V trip and the three measured columns at its 1.4 V trip; the full-scale columns stay nominal."""
    nominal = comparator_line(lines, "column")
    kept = [line for line in lines if not line.startswith("comparator")]
    shift = {level: shifted(nominal, index, figures[f"trip_mv_{level}"], figures[f"delay_ns_{level}"])
             for index, level in enumerate(model.LEVELS)}
    kept += [f"comparator    start  {shift['0p6']}", f"comparator    cal    {shift['2p2']}",
             f"comparator    column {' '.join(f'{value:.6g}' for value in nominal)}"]
    kept += [f"comparator    column{k} {shift['1p4']}" for k in range(3)]
    return kept


def model_samples(run, parameters, samples, folder):
    """Loop figures of the model for each set of sample parameter lines."""
    folder.mkdir(parents=True, exist_ok=True)
    found = []
    for name, lines in samples:
        path = folder / f"{name}.params"
        path.write_text("\n".join(lines) + "\n")
        figures, _ = model.loop_figures(model.MODEL, folder, path, name)
        found.append((name, figures))
    return found


def dac_samples(run):
    tables = []
    for folder in sample_folders(run):
        table = model.measure.read_table(folder / "dac.dat")
        tables.append((folder.name, list(model.measure.column(table, "vdac", "v(vdac)"))))
    if not tables:
        raise ValueError(f"{run.name} gave no DAC samples")
    return tables


def offset_samples(run):
    found = []
    for folder in sample_folders(run):
        figures = printed((folder / "run.log").read_text(errors="replace"))
        needed = [f"{kind}_{level}" for kind in ("trip_mv", "delay_ns") for level in model.LEVELS]
        if all(name in figures for name in needed):
            found.append((folder.name, figures))
    if not found:
        raise ValueError(f"{run.name} gave no offset samples")
    return found


def summary(values, digits=2):
    return f"{min(values):+.{digits}f} to {max(values):+.{digits}f}"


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
    lines += ["4 Whole circuit under mismatch", "------------------------------", "",
              "The whole circuit ran at tt in 10 fixed-seed mismatch samples, each at the lock code of its own "
              "circuit, found as in sign-off. Column offsets are uncorrected, as the specification allows, and its "
              "code error row holds for nominal devices only. The full-scale error is that of the calibration: "
              "the input at which a column with the calibration comparator's own trip and delay would turn from "
              "1022 to 1023, read from the last ramp, so a column's own offset adds to it.", ""]
    rows, run = [], by_name.get("top-mismatch")
    if run:
        for folder in sample_folders(run):
            log = folder / "command.log"
            figures = printed(log.read_text(errors="replace")) if log.exists() else {}
            if not all(name in figures for name in TOP_FIGURES):
                rows.append([folder.name, "no figures", "", "", "", "", "", ""])
                continue
            rows.append([folder.name, f"{figures['code_error_lsb']:+.0f}", f"{figures['fullscale_error_lsb']:+.2f}",
                         f"{figures['calibration_code']:.0f}", f"{figures['c_start']:.0f}",
                         " ".join(f"{figures[f'code_{k}']:.0f}" for k in (3, 4, 5)),
                         f"{figures['attempts']:.0f}", f"{figures['spurious_counts']:.0f}"])
        table(lines, ["Sample", "Code error, LSB", "Full-scale error, LSB", "Lock code", "c_start",
                      "Range columns (below VREFL, VREFL + 1022.5 LSB, above VREFH)", "Attempts", "Spurious records"],
              rows, [12, 10, 12, 9, 8, 29, 10, 10])
        lines += ["Attempts is the largest number of ngspice attempts of any of the sample's runs. A second attempt "
                  "repeats a run that stopped with a timestep too small with a shorter step limit. The sign-off "
                  "rows hold the whole circuit to one attempt at tt, slow and fast with nominal devices only.", ""]
        lines += [f"Command: ``{run.command}``.", ""]

    lines += ["5 Model under mismatch", "----------------------", "",
              "The model ran the loop from power-up at ten clock phases with the parameters of its own bench at the "
              "corner, once for each mismatch sample of the DAC bench, with that sample's 512-code table in place of "
              "the nominal one, and once for each mismatch sample of the offset bench at tt, with the start "
              "comparator at that sample's 0.6 V trip, the calibration comparator at its 2.2 V trip and the three "
              "measured columns at its 1.4 V trip. The full-scale columns stay nominal, so the calibration "
              "comparator's own offset counts in the model's full-scale error, where section 4 takes a column "
              "matched to it. Each figure is the worst over conversions 12 to 32 and the phases, and a code change "
              "after conversion 12 means that no code held the count in the window.", ""]
    rows = []
    cases = [(f"DAC samples, {corner}", f"model-{corner}", f"dac-{corner}", "dac") for corner in MODEL_CORNERS]
    cases.append(("offset samples, tt", "model-tt", "trip-tt", "offset"))
    for label, model_name, sample_name, kind in cases:
        nominal, samples = by_name.get(model_name), by_name.get(sample_name)
        if not nominal or not samples:
            continue
        try:
            lines_nominal = model_parameters(nominal)
            if kind == "dac":
                sets = [(name, with_table(lines_nominal, volts)) for name, volts in dac_samples(samples)]
            else:
                sets = [(name, with_comparators(lines_nominal, figures)) for name, figures in offset_samples(samples)]
            found = model_samples(nominal, lines_nominal, sets, OUT / f"model-{sample_name}")
        except (ValueError, OSError, model.ModelError, model.MeasureError) as error:
            rows.append([label, "", "", "", "", f"failed: {error}"])
            continue
        fullscale = [figures["fullscale_error_lsb"] for _, figures in found]
        codes = [figures["code_error_lsb"] for _, figures in found]
        locks = [figures["conversions_to_lock"] for _, figures in found]
        moving = sum(1 for _, figures in found if figures["code_changes_after_lock"] > 0)
        outside = sum(1 for value in fullscale if abs(value) > 2)
        rows.append([f"{label} ({len(found)})", summary(fullscale), f"{outside}", summary(codes, 0),
                     f"{max(locks) if -1 not in locks else 'never'}", f"{moving}"])
    table(lines, ["Samples", "Full-scale error, LSB", "Samples beyond 2 LSB", "Code error, LSB",
                  "Latest lock, conversion", "Samples whose code changes after lock"], rows, [20, 16, 12, 14, 12, 14])
    REPORT.write_text("\n".join(lines).rstrip() + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-j", type=int, default=max(1, os.cpu_count() // SAMPLE_CORES), help="runs at once")
    parser.add_argument("--only", nargs="*", default=[], help="runs whose name holds one of these words")
    options = parser.parse_args()
    runs = plan()
    # The longest runs, the mismatch samples and the whole circuit, start first.
    todo = sorted((run for run in runs if chosen(run, options.only)),
                  key=lambda run: (not run.samples, run.bench != "top"))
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
