"""Datasheet plots from signoff sim runs: model spectrum and linearity, decision time, offset."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

DATASHEET = Path("build/datasheet")
MODEL_CORNER = "tt_1p20V_27C"
DECISION_CORNERS = ("tt_1p20V_27C", "ss_1p08V_m40C")
OFFSET_SAMPLES = 30

# 600 x 400 pixels
SIZE = (6.0, 4.0)
DPI = 100

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class DatasheetError(Exception):
    pass


# parsing

def spice_number(text):
    """A number as signoff or ngspice writes it, with an optional SPICE suffix (0.5m, 1e-3, 2meg)."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?\s*",
                         str(text), re.IGNORECASE)
    if not match:
        raise DatasheetError(f"not a number: {text!r}")
    value = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise DatasheetError(f"not a finite number: {text!r}")
    return value


def parse_figures(text, source="log"):
    """Figures printed as 'name = value'; other lines are ignored, a garbled value is refused."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise DatasheetError(f"{source}:{number}: {name} is not a number: {value!r}") from None
        if not math.isfinite(figures[name]):
            raise DatasheetError(f"{source}:{number}: {name} is {value}")
    return figures


def require(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{source}: no {', '.join(missing)}")
    return [figures[name] for name in names]


def parse_where(where):
    """Split a values.csv 'where' into corner, NAME=VALUE changes and sample.

    A statistic's row adds a note after a comma ("tt_1p20V_27C, sigma of 30 samples"),
    which is dropped here.
    """
    words = where.partition(",")[0].split()
    if not words:
        raise DatasheetError("empty 'where'")
    corner, changes, sample = words[0], {}, None
    rest = iter(words[1:])
    for word in rest:
        if word == "sample":
            text = next(rest, "")
            if not text.isdigit():
                raise DatasheetError(f"bad sample in {where!r}")
            sample = int(text)
        elif "=" in word:
            name, value = word.split("=", 1)
            changes[name] = spice_number(value)
        else:
            raise DatasheetError(f"unexpected {word!r} in {where!r}")
    return corner, changes, sample


def parse_values(text, source="values.csv"):
    """Rows of a signoff values.csv as dicts, value as a float and 'where' split up."""
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise DatasheetError(f"{source}: header {header}, expected {VALUES_HEADER}")
    rows = []
    for number, fields in enumerate(reader, 2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{source}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, where, value, unit, _ = fields
        try:
            corner, changes, sample = parse_where(where)
            number_value = spice_number(value)
        except DatasheetError as error:
            raise DatasheetError(f"{source}:{number}: {error}") from None
        rows.append({"row": row, "where": where, "corner": corner, "changes": changes,
                     "sample": sample, "value": number_value, "unit": unit})
    return rows


def select(rows, name, source):
    chosen = [row for row in rows if row["row"] == name]
    if not chosen:
        raise DatasheetError(f"{source}: no row {name}")
    return chosen


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None


def read_columns(path, names):
    """Numeric columns of a text table whose '#' header line names them."""
    text = read_text(path)
    lines = text.splitlines()
    if not lines or lines[0].lstrip("# ").split() != list(names):
        raise DatasheetError(f"{path}: header is not '# {' '.join(names)}'")
    body = [line for line in lines[1:] if line.strip()]
    if not body:
        raise DatasheetError(f"{path}: no data")
    try:
        data = np.loadtxt(body, ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if data.shape[0] == 0 or data.shape[1] != len(names):
        raise DatasheetError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    return {name: data[:, index] for index, name in enumerate(names)}


def values_of(out_dir):
    path = Path(out_dir) / "spec" / "values.csv"
    return parse_values(read_text(path), str(path)), path


def check_runs(out_dir, bench, rows, source):
    """Every run folder of the bench must have given its value; a failed run leaves a folder and no row."""
    folders = Path(out_dir) / "spec" / bench
    made = {folder.name for folder in folders.iterdir() if folder.is_dir()} if folders.is_dir() else set()
    measured = {re.sub(r"[ =]", "_", row["where"]) for row in rows}
    if not made:
        raise DatasheetError(f"{folders}: no run folders")
    if made - measured:
        raise DatasheetError(f"{source}: no value from {', '.join(sorted(made - measured))}")


# run folders

def load_model(run_dir):
    run_dir = Path(run_dir)
    log = run_dir / "command.log"
    figures = parse_figures(read_text(log), str(log))
    names = ["sndr_db", "sfdr_db", "enob", "tone_khz"]
    model = {"corner": run_dir.name, "figures": dict(zip(names, require(figures, names, str(log))))}

    # DC bin left out
    spectrum = read_columns(run_dir / "model_spectrum.txt", ["frequency_hz", "power_dbfs"])
    frequency, power = spectrum["frequency_hz"][1:], spectrum["power_dbfs"][1:]
    shown = np.isfinite(power)
    if not shown.any():
        raise DatasheetError(f"{run_dir / 'model_spectrum.txt'}: no finite bins past DC")
    model["spectrum"] = (frequency[shown], power[shown])

    linearity = read_columns(run_dir / "model_linearity.txt", ["code", "inl_lsb", "dnl_lsb"])
    model["linearity"] = {}
    for name in ("inl_lsb", "dnl_lsb"):
        shown = np.isfinite(linearity[name])
        if not shown.any():
            raise DatasheetError(f"{run_dir / 'model_linearity.txt'}: {name} has no finite value")
        model["linearity"][name] = (linearity["code"][shown], linearity[name][shown])
    return model


def load_decision(out_dirs, corners):
    """Decision time in ns against the differential input in volts, per corner."""
    points, sources = {}, set()
    for out_dir in out_dirs:
        rows, source = values_of(out_dir)
        sources.add(comparator_source(out_dir, "decision"))
        chosen = select(rows, "decision_time", source)
        check_runs(out_dir, "decision", chosen, source)
        for row in chosen:
            if "small" not in row["changes"]:
                raise DatasheetError(f"{source}: {row['where']!r} has no small=")
            if row["unit"] != "ns":
                raise DatasheetError(f"{source}: decision_time in {row['unit']!r}, expected ns")
            points.setdefault(row["corner"], {})[row["changes"]["small"]] = row["value"]

    missing = [corner for corner in corners if len(points.get(corner, {})) < 2]
    if missing:
        raise DatasheetError(f"fewer than two input levels at {', '.join(missing)}")
    if len(sources) != 1:
        raise DatasheetError(f"decision sweeps mix {' and '.join(sorted(sources))}")
    return {"source": sources.pop(),
            "points": {corner: dict(sorted(points[corner].items())) for corner in corners}}


def run_figures(out_dir, bench):
    """Figures that the bench's post script printed in each run folder, by folder name."""
    folders = Path(out_dir) / "spec" / bench
    runs = sorted(folder for folder in folders.glob("*") if folder.is_dir()) if folders.is_dir() else []
    if not runs:
        raise DatasheetError(f"{folders}: no run folders")
    return {run.name: parse_figures(read_text(run / "post.log"), str(run / "post.log")) for run in runs}


def comparator_source(out_dir, bench):
    """'extracted comparator' when the runs used the comparator's layout netlist."""
    run = next((Path(out_dir) / "spec" / bench).glob("*/cells.spice"), None)
    if run is None:
        raise DatasheetError(f"{out_dir}: no cells.spice in the {bench} runs")
    extracted = re.search(r"^\*\s*runsar_comparator, extracted", read_text(run), re.MULTILINE)
    return "extracted comparator" if extracted else "comparator schematic"


def load_offset(out_dir, samples):
    """Offset in mV of every mismatch sample, checked against the sigma in values.csv."""
    rows, source = values_of(out_dir)
    statistic = select(rows, "offset_sigma", source)
    if len(statistic) != 1 or "sigma" not in statistic[0]["where"]:
        raise DatasheetError(f"{source}: offset_sigma is not a single sigma")
    corner = statistic[0]["corner"]

    offsets = {}
    for name, figures in run_figures(out_dir, "offset").items():
        match = re.fullmatch(re.escape(corner) + r"_sample_(\d+)", name)
        if not match:
            raise DatasheetError(f"{out_dir}: run {name} is not a sample at {corner}")
        offsets[int(match.group(1))] = require(figures, ["offset_mv"], f"{out_dir}/spec/offset/{name}")[0]
    if len(offsets) != samples:
        raise DatasheetError(f"{out_dir}: {len(offsets)} offset samples, expected {samples}")

    values = np.array([offsets[sample] for sample in sorted(offsets)])
    if not math.isclose(values.std(ddof=1), statistic[0]["value"], rel_tol=1e-3):
        raise DatasheetError(f"{source}: sigma {statistic[0]['value']:.4g} mV, "
                             f"the samples give {values.std(ddof=1):.4g} mV")
    return {"corner": corner, "source": comparator_source(out_dir, "offset"), "offsets": values}


# plots

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    print(f"{path}: {path.stat().st_size} bytes")


def plot_spectrum(model, path):
    frequency, power = model["spectrum"]
    figures = model["figures"]

    figure, (axes,) = new_figure()
    axes.plot(frequency / 1e6, power, linewidth=0.6, color="tab:blue")
    axes.set_xlim(0, 1.02 * frequency[-1] / 1e6)
    axes.set_ylim(min(-140, np.floor(power.min() / 10) * 10), 5)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power (dBFS)")
    axes.set_title(f"Output spectrum, model, {model['corner']}")
    axes.grid(True, linewidth=0.3)
    axes.text(0.5, 0.95,
              f"tone {figures['tone_khz']:.1f} kHz\nSNDR {figures['sndr_db']:.1f} dB\n"
              f"SFDR {figures['sfdr_db']:.1f} dB\nENOB {figures['enob']:.2f} bit",
              transform=axes.transAxes, ha="center", va="top", fontsize=9,
              bbox={"facecolor": "white", "edgecolor": "0.7", "boxstyle": "round"})
    save(figure, path)


def plot_linearity(model, path):
    figure, axes = new_figure(2)
    for axis, name, label in ((axes[0], "inl_lsb", "INL (LSB)"), (axes[1], "dnl_lsb", "DNL (LSB)")):
        code, values = model["linearity"][name]
        worst = values[np.abs(values).argmax()]
        axis.step(code, values, where="mid", linewidth=0.8)
        limit = max(0.1, 1.2 * abs(worst))
        axis.set_ylim(-limit, limit)
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
        axis.text(0.99, 0.92, f"worst {worst:+.3f} LSB", transform=axis.transAxes,
                  ha="right", va="top", fontsize=9)
    axes[1].set_xlabel("Output code")
    axes[1].set_xlim(0, 255)
    axes[0].set_title(f"Static linearity, model, {model['corner']}")
    save(figure, path)


def plot_decision(decision, path):
    points = decision["points"]
    figure, (axes,) = new_figure()
    for (corner, times), marker in zip(points.items(), "os^v"):
        axes.plot(np.array(list(times)) * 1e3, list(times.values()), marker=marker, markersize=4, label=corner)
    axes.set_xscale("log")
    axes.xaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axes.set_ylim(bottom=0)
    axes.set_xlabel("Differential input (mV)")
    axes.set_ylabel("Decision time (ns)")
    axes.set_title(f"Decision time, {decision['source']}, " + " and ".join(points), fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=9)
    save(figure, path)


def plot_offset(offset, path):
    offsets = offset["offsets"]
    mean, sigma = offsets.mean(), offsets.std(ddof=1)

    figure, (axes,) = new_figure()
    bins = np.arange(np.floor(offsets.min()), np.ceil(offsets.max()) + 0.5, 1.0)
    axes.hist(offsets, bins=bins, color="tab:blue", edgecolor="white")
    axes.axvline(mean, color="black", linewidth=1)
    for edge in (mean - sigma, mean + sigma):
        axes.axvline(edge, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("Input-referred offset (mV)")
    axes.set_ylabel("Samples")
    axes.yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    axes.set_title(f"Offset, {offset['source']}, {offset['corner']}, {offsets.size} samples")
    axes.text(0.98, 0.95, f"mean {mean:+.2f} mV (solid)\nsigma {sigma:.2f} mV (dashed)", transform=axes.transAxes,
              ha="right", va="top", fontsize=9,
              bbox={"facecolor": "white", "edgecolor": "0.7", "boxstyle": "round"})
    axes.grid(True, axis="y", linewidth=0.3)
    save(figure, path)
    return mean, sigma


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", type=Path,
                        default=DATASHEET / "model" / "spec" / "model" / MODEL_CORNER,
                        help="run folder of a model run (command.log, model_spectrum.txt, model_linearity.txt)")
    parser.add_argument("--decision", type=Path, nargs="+",
                        default=[DATASHEET / "decision_tt", DATASHEET / "decision_ss"],
                        help="--out folders of the decision sweeps")
    parser.add_argument("--decision-corners", default=",".join(DECISION_CORNERS),
                        help="corners that the decision plot must show, with commas between them")
    parser.add_argument("--offset", type=Path, default=DATASHEET / "offset", help="--out folder of the offset run")
    parser.add_argument("--samples", type=int, default=OFFSET_SAMPLES, help="offset samples expected")
    parser.add_argument("--doc", type=Path, default=Path("doc"))
    arguments = parser.parse_args(argv)

    # everything is read before the first picture is written
    try:
        model = load_model(arguments.model)
        decision = load_decision(arguments.decision, arguments.decision_corners.split(","))
        offset = load_offset(arguments.offset, arguments.samples)
    except DatasheetError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    plot_spectrum(model, arguments.doc / "model_spectrum.png")
    plot_linearity(model, arguments.doc / "model_linearity.png")
    plot_decision(decision, arguments.doc / "decision_time.png")
    mean, sigma = plot_offset(offset, arguments.doc / "offset_histogram.png")

    print("model: " + ", ".join(f"{name} = {value:.2f}" for name, value in model["figures"].items()))
    for corner, times in decision["points"].items():
        print(f"decision {corner}: "
              + ", ".join(f"{1e3 * level:g} mV {time:.3f} ns" for level, time in times.items()))
    print(f"offset: mean = {mean:.3f} mV, sigma = {sigma:.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
