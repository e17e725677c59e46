import argparse
import csv
import json
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from hagro import model, trim  # noqa: E402
from hagro.model import ModelError  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
TABLE_START = "<!-- results table, written by hagro/datasheet.py -->"
TABLE_END = "<!-- end of results table -->"
SPECTRUM_WORD = 514  # the osc bench's fine word, code 128.5
SPECTRUM_PERIODS = 4096
SPECTRUM_FLOOR = 1e-24  # 1/Hz, the plot's floor
SPECTRUM_SETTLE = 4096  # periods dropped while V_C settles from reset, about 20 pole time constants

# view of each bench's figures
VIEWS = {
    "model": "model against the whole circuit",
    "codes": "model",
    "dsm": "RTL in Icarus",
    "flow": "stock flow, OpenSTA",
}
CIRCUIT_VIEW = "circuit"


class DatasheetError(Exception):
    """A run folder or file that the datasheet cannot be made from."""


# READING THE RUN

def read_rows(limits, project):
    """Every row of the locked limits and of the project's configuration, in order."""
    rows = []
    for path in (limits, project):
        try:
            rows += tomllib.loads(Path(path).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{path}: {error}") from None
    if not rows:
        raise DatasheetError("no rows in the limits")
    return rows


def read_values(path):
    """Worst value of each row at each corner, from signoff's values file."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
        raise DatasheetError(f"{path}: not a values file (columns {reader.fieldnames})")
    values = {}
    for number, entry in enumerate(reader, start=2):
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}:{number}: value {entry['value']!r} is not a number") from None
        corner = entry["where"].split()[0]
        values.setdefault(entry["row"], {}).setdefault(corner, []).append(value)
    return values


def read_figures(path):
    """The figures that one bench run printed as 'name = number'."""
    figures = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=":
            try:
                figures[fields[0]] = float(fields[2])
            except ValueError:
                raise DatasheetError(f"{path}: {line.strip()!r} is not a figure") from None
    return figures


def read_model(path):
    try:
        return model.Parameters.from_mapping(json.loads(Path(path).read_text()))
    except (OSError, json.JSONDecodeError, ModelError) as error:
        raise DatasheetError(f"{path}: {error}") from None


# TABLE

def worst(row, found):
    """The value that sits nearest the row's limit, or the largest where it has none."""
    if "max" in row:
        return max(found)
    if "min" in row:
        return min(found)
    return max(found)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"min {row['min']:g}")
    if "max" in row:
        parts.append(f"max {row['max']:g}")
    return ", ".join(parts)


def table(rows, values):
    """Markdown table of every row: limit, worst value at each corner, and the view."""
    lines = ["| row | limit | unit | tt | slow_cold | fast_hot | view |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        bench = row["figure"].split(".")[0]
        found = values.get(row["name"], {})
        cells = []
        # a row with mismatch samples runs them at tt alone
        corners = ["tt"] if "samples" in row else row.get("corners", CORNERS)
        for corner in CORNERS:
            if corner in found:
                cells.append(f"{worst(row, found[corner]):.4g}")
            elif corner in corners:
                cells.append("not run")
            else:
                cells.append("")
        name = row["name"]
        if "samples" in row:
            name += f", worst of {row['samples']} samples"
        if row.get("stretch"):
            name += " (stretch)"
        view = VIEWS.get(bench, CIRCUIT_VIEW)
        lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | "
                     + " | ".join(cells) + f" | {view} |")
    return "\n".join(lines)


def write_table(datasheet, text):
    page = Path(datasheet).read_text()
    if page.count(TABLE_START) != 1 or page.count(TABLE_END) != 1:
        raise DatasheetError(f"{datasheet}: the table's start and end marks must appear once each")
    head, rest = page.split(TABLE_START)
    _, tail = rest.split(TABLE_END)
    Path(datasheet).write_text(f"{head}{TABLE_START}\n{text}\n{TABLE_END}{tail}")


# PLOTS

def plot_code(models, trims, path):
    """Frequency against the fine code on the model at each corner, with the whole circuit's
    three codes from the trim bench."""
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    codes = np.arange(model.FINE_CODES)
    for corner, (params, coarse) in models.items():
        freq = [model.frequency(params, int(code), coarse) / 1e6 for code in codes]
        axes.plot(codes, freq, color=COLOURS[corner], label=f"{corner}, model, coarse {coarse}")
        figures = trims[corner]
        axes.plot([0, trim.MID_CODE, 255],
                  [figures["fine_low_mhz"], figures["fine_mid_mhz"], figures["fine_high_mhz"]],
                  "o", color=COLOURS[corner], label=f"{corner}, circuit, coarse {figures['coarse_code']:.0f}")
    axes.axhline(16, color="grey", linewidth=0.8)
    axes.set_xlabel("fine code")
    axes.set_ylabel("frequency (MHz)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_drift(trims, path):
    """Frequency over supply and temperature at the trimmed codes, whole circuit."""
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    styles = {1.62: ":", 1.8: "-", 1.98: "--"}
    for corner in CORNERS:
        for vdd, style in styles.items():
            points = [(temp, trims[corner][trim.grid_name(temp, supply)])
                      for temp, supply in trim.GRID if supply == vdd]
            temps, freq = zip(*sorted(points))
            axes.plot(temps, freq, style, marker="o", color=COLOURS[corner],
                      label=f"{corner}, {vdd:.2f} V")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("frequency (MHz)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_spectrum(params, coarse, path):
    """Density of the fractional frequency, period by period, at the osc bench's fine word."""
    freq, density = model.spectrum(params, SPECTRUM_WORD, coarse, SPECTRUM_PERIODS, SPECTRUM_SETTLE)
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    axes.loglog(freq[1:] / 1e3, np.maximum(density[1:], SPECTRUM_FLOOR))
    axes.set_ylim(bottom=SPECTRUM_FLOOR)
    axes.set_xlabel("offset (kHz)")
    axes.set_ylabel("fractional frequency density (1/Hz)")
    axes.set_title(f"tt, model, fine word {SPECTRUM_WORD}, {SPECTRUM_PERIODS} periods after "
                   f"{SPECTRUM_SETTLE} from reset", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/hagro", help="signoff's folder of the run")
    parser.add_argument("--doc", default="doc")
    args = parser.parse_args(argv)
    run, doc = Path(args.run), Path(args.doc)

    try:
        rows = read_rows("signoff/hagro.limits.toml", "signoff/hagro.toml")
        values = read_values(run / "spec" / "values.csv")
        trims = {corner: read_figures(run / "spec" / "trim" / corner / "command.log") for corner in CORNERS}
        models = {}
        for corner in CORNERS:
            figures = read_figures(run / "spec" / "model" / corner / "command.log")
            if "coarse_code" not in figures:
                raise DatasheetError(f"model at {corner}: no coarse code printed")
            models[corner] = (read_model(run / "spec" / "model" / corner / "model_corner.json"),
                              int(figures["coarse_code"]))
        for corner in CORNERS:
            needed = ["coarse_code", "fine_low_mhz", "fine_mid_mhz", "fine_high_mhz"]
            needed += [trim.grid_name(*point) for point in trim.GRID]
            missing = [name for name in needed if name not in trims[corner]]
            if missing:
                raise DatasheetError(f"trim at {corner}: {', '.join(missing)} not printed")

        write_table(doc / "datasheet.md", table(rows, values))
        plot_code(models, trims, doc / "datasheet_frequency_code.png")
        plot_drift(trims, doc / "datasheet_frequency_temperature.png")
        plot_spectrum(*models["tt"], doc / "datasheet_dithered_spectrum.png")
    except (DatasheetError, ModelError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: table and plots from {run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
