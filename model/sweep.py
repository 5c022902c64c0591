"""Calibration sweeps of the model from the block parameters that model bench runs recorded.

    python3 model/sweep.py level FOLDER        read error from 50 to 250 mV in 1 dB steps, each corner
    python3 model/sweep.py temperature FOLDER  read error against temperature, recalibrated and from 27 C

FOLDER holds one signoff output folder a corner (FOLDER/CORNER/spec/model/CORNER/parameters.json)."""

import csv
import json
import sys
from pathlib import Path

from calibration import CALIBRATION_LEVELS, CHECK_LEVELS, CalibrationError, amplitude, error_db, solve
from offsets import nearest_code
from part import BlockParameters, Part

CORNERS = ("tt", "slow", "fast")
CALIBRATION_WINDOWS = 8
CALIBRATION_TEMP = "27"


def sweep_levels(low=0.050, high=0.250, step_db=1.0):
    """Steps of step_db up from low, and high itself as the last level."""
    levels = []
    level = low
    while level < high * (1 - 1e-6):
        levels.append(level)
        level *= 10 ** (step_db / 20)
    return levels + [high]


def load(folder, corner):
    path = Path(folder) / corner / "spec" / "model" / corner / "parameters.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run the model bench at {corner} first")
    record = json.loads(path.read_text())
    blocks = {temp: BlockParameters(**{key: tuple(value) if isinstance(value, list) else value for key, value in block.items()})
              for temp, block in record["blocks"].items()}
    return record, blocks


def calibrated(part):
    """Trim code, gain and offset of a part, with each calibration point the mean of its windows."""
    code = nearest_code(part.dac, part.mismatch)
    points = [sum(part.read("test", level, code, CALIBRATION_WINDOWS)) / CALIBRATION_WINDOWS for level in CALIBRATION_LEVELS]
    return (code, *solve(*points))


def reading_error(part, code, gain, offset, level):
    """Error in dB of one tap reading, or None when the reading falls below zero."""
    try:
        return error_db(amplitude(part.read("tap", level, code, 1)[0], gain, offset), level)
    except CalibrationError:
        return None


def level_rows(folder):
    rows = []
    for corner in CORNERS:
        record, blocks = load(folder, corner)
        part = Part(blocks[f"{record['temp']:g}"], seed=record["seed"])
        code, gain, offset = calibrated(part)
        for level in sweep_levels():
            rows.append({"corner": corner, "temp_c": record["temp"], "level_mv": round(level * 1e3, 2),
                         "error_db": reading_error(part, code, gain, offset, level)})
    return rows


def temperature_rows(folder):
    rows = []
    for corner in CORNERS:
        record, blocks = load(folder, corner)
        reference = Part(blocks[CALIBRATION_TEMP], seed=record["seed"])
        fixed = calibrated(reference)
        for temp in sorted(blocks, key=float):
            part = Part(blocks[temp], seed=record["seed"])
            try:
                own = calibrated(part)
                recalibrated = [reading_error(part, *own, level) for level in CHECK_LEVELS]
            except CalibrationError:
                recalibrated = [None]
            drifted = [reading_error(part, *fixed, level) for level in CHECK_LEVELS]
            worst = lambda errors: None if None in errors else max(abs(error) for error in errors)
            rows.append({"corner": corner, "temp_c": float(temp), "recalibrated_db": worst(recalibrated),
                         "from_27c_db": worst(drifted)})
    return rows


def write(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: "unreadable" if value is None else (f"{value:.4f}" if key.endswith("_db") else f"{value:g}" if isinstance(value, float) else value)
                             for key, value in row.items()})
    print(Path(path).read_text(), end="")


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in ("level", "temperature"):
        sys.exit(__doc__)
    folder = Path(sys.argv[2])
    rows = level_rows(folder) if sys.argv[1] == "level" else temperature_rows(folder)
    write(rows, folder / f"{sys.argv[1]}.csv")


if __name__ == "__main__":
    try:
        main()
    except (FileNotFoundError, KeyError, ValueError, CalibrationError) as error:
        sys.exit(f"sweep: {error}")
