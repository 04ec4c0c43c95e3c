#!/usr/bin/env python3
# ------------------------------------------------------------------
# plots.py  datasheet plots from a sign-off run's data files
# ------------------------------------------------------------------
"""Reads the data files that the benches of signoff/ashslope.toml leave under RUN/spec/BENCH/CORNER/, writes one PNG
a plot and prints, a line a plot, the files it was drawn from. Every file of every plot asked for is read and
checked before any PNG is written, so a missing or garbled file ends with a non-zero exit and no plot.

    python3 doc/plots.py [--run FOLDER] [--out FOLDER] [--corners tt,slow,fast] [PLOT ...]
"""

import argparse
import io
import json
import os
import re
import sys
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402
import model  # noqa: E402
from measure import MeasureError  # noqa: E402
from model import ModelError  # noqa: E402

CORNERS      = ("tt", "slow", "fast")
COLOURS      = {"tt": "#202020", "slow": "#1f5fa8", "fast": "#c0392b"}
LOOPS        = (("ota", "OTA in reset"), ("vtoi", "V-to-I"), ("refbuf", "reference buffer"))
LOOP_CODES   = (0, 127, 240, 255, 256, 511)
DAC_CODES    = 512
DNL_LIMIT    = 0.5
FIRST_CODE   = 1
LAST_CODE    = 1022
SIZE_INCHES  = (7.0, 4.5)
DPI          = 100
STYLE = {
    "font.size": 8, "axes.titlesize": 8, "axes.labelsize": 8, "legend.fontsize": 7, "xtick.labelsize": 7,
    "ytick.labelsize": 7, "figure.titlesize": 9, "axes.grid": True, "grid.color": "#d8d8d8", "grid.linewidth": 0.5,
    "axes.spines.top": False, "axes.spines.right": False, "lines.linewidth": 1.0, "legend.frameon": False,
}


class PlotError(Exception):
    pass


# Run folder

def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def configuration(run, given=None):
    """The configuration's name from report.json, which a full sign-off run writes; a sim run has none, so its
    name must be given."""
    report = run / "report.json"
    if not report.exists():
        if not given:
            raise PlotError(f"{shown(run)} holds no report.json; name its configuration with --config")
        return given
    try:
        name = json.loads(report.read_text())["name"]
    except (OSError, ValueError, KeyError, TypeError):
        raise PlotError(f"{shown(report)} is not a sign-off report with a name") from None
    if not isinstance(name, str) or not name:
        raise PlotError(f"{shown(report)} holds no configuration name")
    if given and given != name:
        raise PlotError(f"{shown(report)} is of configuration {name}, not {given}")
    return name


def commit_words(commit):
    """The commit that made the run, as a title names it."""
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit or ""):
        raise PlotError(f"--commit takes the hash of the commit that made the run, not {commit!r}")
    return commit[:7]


def span(values, unit):
    """Least to greatest, rounded so that a zero reads +0.000."""
    least, greatest = (round(float(value), 3) + 0.0 for value in (numpy.min(values), numpy.max(values)))
    return f"{least:+.3f} to {greatest:+.3f} {unit}"


def data_file(run, bench, corner, name):
    path = run / "spec" / bench / corner / name
    if not path.is_file():
        raise PlotError(f"missing {shown(path)}")
    return path


def named(path, error):
    """The error with the file's name, which measure.py leaves out of column and figure errors."""
    folder = Path(path).resolve().parent
    text = str(error).replace(str(folder), shown(folder))
    return PlotError(text if shown(folder) in text else f"{shown(path)}: {text}")


def read_columns(path, *names):
    try:
        table = measure.read_table(path.resolve())
        return [measure.column(table, *choices) for choices in names]
    except MeasureError as error:
        raise named(path, error) from None


def text_lines(path):
    try:
        return path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"cannot read {shown(path)}: {error}") from None


def folder_words(names):
    """Folder names, with a run of NAME_1 to NAME_N written NAME_{1..N}."""
    found = [re.fullmatch(r"(.*_)(\d+)", name) for name in names]
    if len(names) > 2 and all(found) and len({match[1] for match in found}) == 1 \
            and [int(match[2]) for match in found] == list(range(1, len(names) + 1)):
        return f"{found[0][1]}{{1..{len(names)}}}"
    return "{" + ",".join(names) + "}"


def listing(paths):
    """The files under their common folder, as FOLDER/{a,b}/NAME when only a folder name differs."""
    paths = [shown(path) for path in paths]
    if len(paths) == 1:
        return paths[0]
    common = os.path.commonpath(paths)
    parts = [Path(path).relative_to(common).parts for path in paths]
    if all(len(part) == 2 for part in parts) and len({part[1] for part in parts}) == 1:
        return f"{common}/{folder_words([part[0] for part in parts])}/{parts[0][1]}"
    return f"{common}/ " + " ".join(str(Path(*part)) for part in parts)


# Ramp

RAMP_CASES = (("spread.dat", "10, 50 and 90%", "-"), ("same.dat", "one input", "--"))


def worse_end(path):
    """Time, reset, and the residual of RAMP or the line's far end, whichever strays further, with its worst."""
    table = read_columns(path, ("time",), ("rst", "v(rst)"), ("ramp", "v(ramp)"), ("far", "v(ramp_far)"))
    time, reset, near, far = table
    try:
        found = [measure.ramp_residuals_mv(time, ramp, reset) for ramp in (near, far)]
    except MeasureError as error:
        raise named(path, error) from None
    counts, residuals = max(found, key=lambda pair: numpy.max(numpy.abs(pair[1])))
    return time, near, counts, residuals, float(numpy.max(numpy.abs(residuals)))


def load_ramp(run, corners):
    found, paths = {}, []
    for corner in corners:
        found[corner] = {}
        for name, label, style in RAMP_CASES:
            path = data_file(run, "ramp", corner, name)
            time, ramp, counts, residuals, worst = worse_end(path)
            found[corner][name] = {"time": time, "ramp": ramp, "counts": counts, "deviation": residuals,
                                   "worst": worst, "label": label, "style": style}
            paths.append(path)
    heading = (f"Measured ramps and their deviation over counts {measure.FIT_FIRST} to {measure.FIT_LAST}, "
               f"{', '.join(corners)}")
    return found, paths, heading


def draw_ramp(data, title):
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=SIZE_INCHES, dpi=DPI, layout="constrained")
    for corner, runs in data.items():
        first = runs[RAMP_CASES[0][0]]
        upper.plot(1e6 * first["time"], first["ramp"], color=COLOURS[corner], label=corner)
        for run in runs.values():
            lower.plot(run["counts"], run["deviation"], color=COLOURS[corner], linestyle=run["style"],
                       label=f"{corner}, {run['label']}, worst {run['worst']:.3f} mV")
    for level, label in ((model.VREFL, "VREFL"), (model.VREFH, "VREFH")):
        upper.axhline(level, color="#909090", linewidth=0.6, linestyle="--")
        upper.annotate(label, (0.01, level), xycoords=("axes fraction", "data"), va="bottom", fontsize=7,
                       color="#606060")
    upper.set_xlabel("time (us)")
    upper.set_ylabel("RAMP (V)")
    upper.legend(loc="center right")
    lower.axhline(0, color="#909090", linewidth=0.6)
    lower.set_xlim(measure.FIT_FIRST, measure.FIT_LAST)
    lower.set_xlabel("count from the crossing of VREFL")
    lower.set_ylabel("deviation from the fitted line (mV)")
    lower.legend(loc="upper right", ncol=2, fontsize=6)
    figure.suptitle(title)
    return figure


# Calibration DAC

def dac_folders(run):
    """The mismatch samples at tt, numbered 1 to N without a gap, or else the nominal run."""
    bench = run / "spec" / "dac"
    numbers = sorted(int(match[1]) for path in bench.glob("tt_sample_*")
                     if (match := re.fullmatch(r"tt_sample_(\d+)", path.name)))
    if numbers and numbers != list(range(1, len(numbers) + 1)):
        raise PlotError(f"the DAC samples in {shown(bench)} are not numbered 1 to {len(numbers)}")
    return [f"tt_sample_{number}" for number in numbers] or ["tt"]


def load_dac(run):
    found, paths = {}, []
    for folder in dac_folders(run):
        path = data_file(run, "dac", folder, "dac.dat")
        codes, volts = read_columns(path, ("code",), ("vdac", "v(vdac)"))
        if codes.size != DAC_CODES or not numpy.array_equal(codes, numpy.arange(DAC_CODES)):
            raise PlotError(f"{shown(path)}: the codes are not 0 to {DAC_CODES - 1} in order")
        step = (volts[-1] - volts[0]) / (volts.size - 1)
        if step <= 0:
            raise PlotError(f"{shown(path)}: VDAC does not rise from the first code to the last")
        found[folder] = {"volts": volts, "dnl": numpy.diff(volts) / step - 1}
        paths.append(path)
    heading = "Calibration DAC, tt" + (f", {len(found)} mismatch samples" if len(found) > 1 else "")
    return found, paths, heading


def draw_dac(data, title):
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=SIZE_INCHES, dpi=DPI, layout="constrained")
    codes = numpy.arange(DAC_CODES)
    overlaid = {"color": "#1f5fa8", "linewidth": 0.5, "alpha": 0.4} if len(data) > 1 else {"color": COLOURS["tt"]}
    for run in data.values():
        upper.plot(codes, run["volts"], **overlaid)
        lower.plot(codes[1:], run["dnl"], **overlaid)
    upper.set_xlabel("DAC code")
    upper.set_ylabel("VDAC (V)")
    upper.set_xlim(0, DAC_CODES - 1)

    dnl = numpy.concatenate([run["dnl"] for run in data.values()])
    for limit in (-DNL_LIMIT, DNL_LIMIT):
        lower.axhline(limit, color="#c0392b", linewidth=0.8, linestyle="--")
    lower.text(DAC_CODES - 2, DNL_LIMIT, "limit", color="#c0392b", ha="right", va="bottom", fontsize=7)
    lower.set_xlim(0, DAC_CODES - 1)
    reach = max(0.6, 1.1 * float(numpy.max(numpy.abs(dnl))))
    lower.set_ylim(-reach, reach)
    lower.set_xlabel("DAC code")
    lower.set_ylabel("DNL (step of the endpoint line)")
    lower.set_title(f"DNL {span(dnl, 'step')}", loc="left")
    figure.suptitle(title)
    return figure


# Loop gains

def load_loops(run, corners):
    found, paths = {}, []
    for corner in corners:
        for loop, _ in LOOPS:
            margins = []
            for code in LOOP_CODES:
                path = data_file(run, "stability", corner, f"{loop}_loop_{code}.dat")
                try:
                    margins.append((*measure.worst_margin([path]), path))
                except MeasureError as error:
                    raise named(path, error) from None
            margin, unity, worst, path = min(margins)
            frequency, gain = read_columns(path, ("frequency",), ("t", "loop"))
            found[corner, loop] = {"frequency": frequency.real, "gain": gain, "margin": margin, "unity": unity,
                                   "code": int(Path(worst).stem.rsplit("_", 1)[-1])}
            paths.append(path)
    return found, paths, f"Loop gains at each loop's worst DAC code, {', '.join(corners)}"


def draw_loops(data, title):
    figure, axes = pyplot.subplots(2, len(LOOPS), figsize=SIZE_INCHES, dpi=DPI, layout="constrained",
                                   sharex="col")
    for column, (loop, label) in enumerate(LOOPS):
        magnitude, phase = axes[0, column], axes[1, column]
        for corner in dict.fromkeys(corner for corner, _ in data):
            run = data[corner, loop]
            colour = COLOURS[corner]
            degrees = numpy.degrees(numpy.unwrap(numpy.angle(run["gain"])))
            magnitude.semilogx(run["frequency"], 20 * numpy.log10(numpy.abs(run["gain"])), color=colour,
                               label=f"{corner}, code {run['code']}, {run['margin']:.1f} deg")
            phase.semilogx(run["frequency"], degrees, color=colour)
            magnitude.plot(run["unity"], 0, marker="o", markersize=3.5, color=colour)
            phase.plot(run["unity"], run["margin"] - 180, marker="o", markersize=3.5, color=colour)
        magnitude.axhline(0, color="#909090", linewidth=0.6)
        phase.axhline(-180, color="#909090", linewidth=0.6)
        magnitude.set_title(label)
        magnitude.legend(loc="lower left", handlelength=1.2)
        phase.set_xlabel("frequency (Hz)")
    axes[0, 0].set_ylabel("loop gain (dB)")
    axes[1, 0].set_ylabel("loop gain phase (deg)")
    figure.suptitle(title)
    return figure


# Model

def load_calibration(run, corners):
    found, paths = {}, []
    for corner in corners:
        path = data_file(run, "model", corner, "phase_0.log")
        lines = text_lines(path)
        for number, line in enumerate(lines, 1):
            if line.startswith("model conversion") and not model.RECORD.match(line):
                raise PlotError(f"{shown(path)} line {number} is not a conversion record")
        try:
            records = model.model_records("\n".join(lines))
        except ModelError as error:
            raise named(path, error) from None
        if len(records) != model.CONVERSIONS:
            raise PlotError(f"{shown(path)} holds {len(records)} conversion records, not {model.CONVERSIONS}")
        found[corner] = {"number": [record["number"] for record in records],
                         "dac":    [record["dac"] for record in records]}
        paths.append(path)
    return found, paths, f"Calibration from power-up in the model, clock phase 0, {', '.join(corners)}"


def draw_calibration(data, title):
    figure, axes = pyplot.subplots(figsize=SIZE_INCHES, dpi=DPI, layout="constrained")
    for corner, run in data.items():
        axes.plot(run["number"], run["dac"], color=COLOURS[corner], marker="o", markersize=2.5,
                  label=f"{corner}, code {run['dac'][-1]} at conversion {run['number'][-1]}")
    axes.set_xlim(0, model.CONVERSIONS + 1)
    axes.set_ylim(-10, 521)
    axes.set_yticks(range(0, 512, 64))
    axes.set_xlabel("conversion from power-up")
    axes.set_ylabel("DAC code")
    axes.legend(loc="upper right")
    figure.suptitle(title)
    return figure


def read_sweep(path):
    """Inputs and codes of a model sweep, one column a line: its input in volts and its code."""
    inputs, codes = [], []
    for number, line in enumerate(text_lines(path), 1):
        words = line.split()
        if not words:
            continue
        try:
            volts, code = words
            inputs.append(float(volts))
            codes.append(int(code))
        except ValueError:
            raise PlotError(f"{shown(path)} line {number} is not an input and a code") from None
    if len(inputs) < 2 or not numpy.all(numpy.isfinite(inputs)):
        raise PlotError(f"{shown(path)} holds no sweep")
    if min(codes) < 0 or max(codes) > 1023:
        raise PlotError(f"{shown(path)} holds a code outside 0 to 1023")
    return numpy.array(inputs), numpy.array(codes)


def load_linearity(run, corners):
    found, paths = {}, []
    for corner in corners:
        path = data_file(run, "model", corner, "sweep.sweep")
        inputs, codes = read_sweep(path)
        try:
            dnl, inl = model.linearity_curves(inputs, codes)
        except MeasureError as error:
            raise named(path, error) from None
        found[corner] = {"dnl": dnl, "inl": inl}
        paths.append(path)
    return found, paths, f"Model linearity over codes {FIRST_CODE} to {LAST_CODE}, {', '.join(corners)}"


def draw_linearity(data, title):
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=SIZE_INCHES, dpi=DPI, layout="constrained",
                                             sharex=True)
    codes = numpy.arange(FIRST_CODE, LAST_CODE + 1)
    for corner, run in data.items():
        colour, dnl, inl = COLOURS[corner], run["dnl"], run["inl"]
        upper.plot(codes, dnl, color=colour, linewidth=0.6, label=f"{corner}, {span(dnl, 'LSB')}")
        lower.plot(codes, inl, color=colour, linewidth=0.8, label=f"{corner}, {span(inl, 'LSB')}")
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    lower.set_xlim(0, 1023)
    for axes in (upper, lower):
        axes.axhline(0, color="#909090", linewidth=0.6)
        axes.legend(loc="upper right")
    figure.suptitle(title)
    return figure


# Plots

def save(figure, target):
    """An adaptive palette of 256 colours keeps a line plot's PNG at about a third of matplotlib's RGBA file, with
    no visible change."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=256).save(target, optimize=True)


def plans(run, corners):
    """{plot: (loader, drawer)}; a loader returns its data, the files it read and the title's first words."""
    return {
        "ramp":            (lambda: load_ramp(run, corners), draw_ramp),
        "dac":             (lambda: load_dac(run), draw_dac),
        "loops":           (lambda: load_loops(run, corners), draw_loops),
        "calibration":     (lambda: load_calibration(run, corners), draw_calibration),
        "model_linearity": (lambda: load_linearity(run, corners), draw_linearity),
    }


def main(argv):
    parser = argparse.ArgumentParser(prog="plots.py")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help="ramp, dac, loops, calibration or model_linearity; all when none is named")
    parser.add_argument("--run", default=str(ROOT / "build/signoff/ashslope"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--corners", default=",".join(CORNERS), help="a comma list of tt, slow and fast")
    parser.add_argument("--commit", required=True, help="hash of the commit whose run is plotted")
    parser.add_argument("--config", help="configuration of a run folder without report.json")
    args = parser.parse_args(argv)
    run, out = Path(args.run), Path(args.out)
    corners = list(dict.fromkeys(args.corners.split(",")))
    if not set(corners) <= set(CORNERS):
        parser.error(f"--corners takes {', '.join(CORNERS)}, not {args.corners}")

    try:
        if not run.is_dir():
            raise PlotError(f"no run folder {shown(run)}")
        name = f"{configuration(run, args.config)} at commit {commit_words(args.commit)}"
        chosen = plans(run, corners)
        wanted = args.plots or list(chosen)
        unknown = [plot for plot in wanted if plot not in chosen]
        if unknown:
            raise PlotError(f"no plot {', '.join(unknown)} (only {', '.join(chosen)})")

        # Every file before any picture
        loaded = {plot: chosen[plot][0]() for plot in dict.fromkeys(wanted)}
    except (PlotError, MeasureError, ModelError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    with matplotlib.rc_context(STYLE):
        for plot, (data, paths, heading) in loaded.items():
            figure = chosen[plot][1](data, f"{heading}, {name}")
            target = out / f"{plot}.png"
            save(figure, target)
            pyplot.close(figure)
            print(f"{target.name}: {listing(paths)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
