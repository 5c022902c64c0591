"""Datasheet plots and the recorded data behind them."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "slow", "fast")
LINE = re.compile(r"^(rfin|o3|phase)_(v|deg)_(\d+) = (\S+)$")


class DataError(ValueError):
    pass


def limiter_rows(log, corner):
    """One row a level from a limiter_sweep run log."""
    values = {}
    for line in Path(log).read_text().splitlines():
        match = LINE.match(line.strip())
        if match:
            name, _, millivolts, value = match.groups()
            values.setdefault(int(millivolts), {})[name] = float(value)
    if not values:
        raise DataError(f"{log} holds no limiter_sweep figures")
    rows = []
    for millivolts in sorted(values):
        entry = values[millivolts]
        missing = {"rfin", "o3", "phase"} - entry.keys()
        if missing:
            raise DataError(f"{log}: {millivolts} mV lacks {', '.join(sorted(missing))}")
        rows.append({"corner": corner, "tone_mv": millivolts, "rfin_v": entry["rfin"], "o3_v": entry["o3"], "phase_deg": entry["phase"]})
    return rows


def write_data(rows, target, source):
    with open(target, "w", newline="") as handle:
        handle.write(f"# written by doc/plots.py from {source}\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def write_limiter_data(logs, target):
    rows = []
    for corner, log in logs:
        rows += limiter_rows(log, corner)
    write_data(rows, target, "make curves (limiter_sweep bench, schematic)")


def read_data(path):
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise DataError(f"{path} holds no rows")
    return rows


def corner_rows(rows, corner, data):
    points = [row for row in rows if row["corner"] == corner]
    if not points:
        raise DataError(f"{data} has no {corner} rows")
    return points


def plot_limiter(data, target):
    rows = read_data(data)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 5), sharex=True)
    for corner in CORNERS:
        points = corner_rows(rows, corner, data)
        level = [float(row["tone_mv"]) for row in points]
        upper.plot(level, [1e3 * float(row["o3_v"]) for row in points], marker="o", label=corner)
        lower.plot(level, [float(row["phase_deg"]) for row in points], marker="o", label=corner)
    upper.set_xscale("log")
    upper.set_ylabel("third stage, mV (fundamental)")
    lower.set_ylabel("LO phase at the ring, deg")
    lower.set_xlabel("tone at TEST, mV peak")
    upper.grid(True, which="both", alpha=0.3)
    lower.grid(True, which="both", alpha=0.3)
    upper.legend()
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def model_rows(sweeps):
    """Filtered output and calibrated read error against level, from make sweep-level's folder: the
    nominal part at each corner, built from the block parameters that its model bench run recorded."""
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
    from part import Part
    from sweep import load

    errors = {}
    for row in read_data(Path(sweeps) / "level.csv"):
        errors[(row["corner"], float(row["level_mv"]))] = row["error_db"]
    rows = []
    for corner in CORNERS:
        record, blocks = load(sweeps, corner)
        part = Part(blocks[f"{record['temp']:g}"], seed=record["seed"])
        levels = sorted(level for name, level in errors if name == corner)
        if not levels:
            raise DataError(f"{sweeps}/level.csv has no {corner} rows")
        for level in levels:
            output = part.conversion_gain(level / 1e3) * level
            rows.append({"corner": corner, "temp_c": record["temp"], "tone_mv": level, "output_mv": round(output, 4),
                         "error_db": errors[(corner, level)]})
    return rows


def write_model_data(sweeps, target):
    write_data(model_rows(sweeps), target, "make sweep-level (model, schematic block parameters)")


def plot_model(data, target):
    rows = read_data(data)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 5), sharex=True)
    for corner in CORNERS:
        points = corner_rows(rows, corner, data)
        level = [float(row["tone_mv"]) for row in points]
        upper.plot(level, [float(row["output_mv"]) for row in points], marker=".", label=corner)
        lower.plot([value for value, row in zip(level, points) if row["error_db"]],
                   [float(row["error_db"]) for row in points if row["error_db"]], marker=".", label=corner)
    for limit in (-0.5, 0.5):
        lower.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    upper.set_ylabel("filtered output, mV")
    lower.set_ylabel("calibrated read error, dB")
    lower.set_xlabel("tone at the tap, mV peak")
    upper.grid(True, alpha=0.3)
    lower.grid(True, alpha=0.3)
    upper.legend()
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    gather = commands.add_parser("limiter-data")
    gather.add_argument("target")
    gather.add_argument("logs", nargs="+", help="CORNER=RUN_LOG")
    draw = commands.add_parser("limiter-plot")
    draw.add_argument("data")
    draw.add_argument("target")
    gather = commands.add_parser("model-data")
    gather.add_argument("target")
    gather.add_argument("sweeps")
    draw = commands.add_parser("model-plot")
    draw.add_argument("data")
    draw.add_argument("target")
    options = parser.parse_args(arguments)

    if options.command == "model-data":
        write_model_data(options.sweeps, options.target)
    elif options.command == "model-plot":
        plot_model(options.data, options.target)
    elif options.command == "limiter-data":
        pairs = [entry.split("=", 1) for entry in options.logs]
        if any(len(pair) != 2 for pair in pairs):
            parser.error("each log is given as CORNER=RUN_LOG")
        write_limiter_data(pairs, options.target)
    else:
        plot_limiter(options.data, options.target)


if __name__ == "__main__":
    sys.exit(main())
