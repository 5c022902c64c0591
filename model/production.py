"""Production trim and calibration of one part, seen only through its READING port."""

import argparse
import json
import os
import sys
import tempfile
from dataclasses import asdict, dataclass
from numbers import Integral
from pathlib import Path

from calibration import CALIBRATION_LEVELS, CHECK_LEVELS, CalibrationError, amplitude, counts_per_volt, error_db, solve
from modulator import CYCLES

MID_SCALE = CYCLES // 2
BITS = 5
TOP_CODE = 2**BITS - 1
CALIBRATION_WINDOWS = 8
# The trim DAC steers current so that a higher code raises the count (the trim bench finds the offset
# rising with the code). A part wired the other way needs -1 here, or its search runs into a rail.
TRIM_DIRECTION = 1


class ProductionError(RuntimeError):
    pass


@dataclass
class Record:
    direction: int
    search: list
    neighbours: list
    trim_code: int
    low_windows: list
    high_windows: list
    low: float
    high: float
    gain: float
    offset: float
    conversion_gain: float
    tap_readings: list
    estimates: list


def take(part, select, level, code, windows, step):
    """Readings checked to be exactly the whole counts asked for."""
    where = f"{step} (SEL {select}, TRIM {code})"
    counts = part.read(select, level, code, windows)
    if counts is None:
        raise ProductionError(f"{where}: the part returned no reading")
    if not isinstance(counts, (list, tuple)):
        raise ProductionError(f"{where}: garbled reading {counts!r}, not a list of counts")
    if len(counts) < windows:
        raise ProductionError(f"{where}: short reading, {len(counts)} of {windows} windows")
    if len(counts) > windows:
        raise ProductionError(f"{where}: garbled reading, {len(counts)} windows where {windows} were asked")
    for index, count in enumerate(counts):
        if isinstance(count, bool) or not isinstance(count, Integral):
            raise ProductionError(f"{where}: window {index} reads {count!r}, which is not a whole count")
        if not 0 <= count <= CYCLES:
            raise ProductionError(f"{where}: window {index} reads {count}, outside 0..{CYCLES}")
    return [int(count) for count in counts]


def nearer(first, second):
    """The (code, reading) whose reading lies nearer mid-scale. A tie keeps the first."""
    return second if abs(second[1] - MID_SCALE) < abs(first[1] - MID_SCALE) else first


def trim(part, direction=TRIM_DIRECTION):
    """Kept code, the search's (code, reading) pairs, and the two codes either side of mid-scale with their
    readings and residuals."""
    if direction not in (1, -1):
        raise ValueError(f"a trim direction of {direction} is neither 1 nor -1")

    # binary search
    code, search = 0, []
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        reading = take(part, "test", 0.0, trial, 1, "trim search")[0]
        search.append((trial, reading))
        if (reading < MID_SCALE) == (direction > 0):
            code = trial

    # Code 0 or 31 means that every reading lay on one side of mid-scale.
    if code in (0, TOP_CODE):
        side = "above" if search[0][1] >= MID_SCALE else "below"
        raise ProductionError(
            f"trim search ended at code {code} with every reading {side} mid-scale {search}: the tone-off offset "
            f"is beyond the trim range, or the trim direction ({direction}) is wrong"
        )

    # other side of mid-scale
    last = search[-1]
    other = code + 1 if last[0] == code else code
    neighbour = (other, take(part, "test", 0.0, other, 1, "trim neighbour")[0])
    kept = nearer(last, neighbour)

    # residuals on the pair's own step
    below, above = sorted([last, neighbour])
    step = (above[1] - below[1]) * direction
    if step <= 0:
        raise ProductionError(
            f"codes {below[0]} and {above[0]} read {below[1]} and {above[1]}: the trim step is flat or reversed"
        )
    neighbours = [
        {"code": pair[0], "reading": pair[1], "residual_counts": pair[1] - MID_SCALE, "residual_lsb": (pair[1] - MID_SCALE) / step}
        for pair in (below, above)
    ]
    return kept[0], search, neighbours


def run(part, taps, direction=TRIM_DIRECTION):
    """Trim, calibrate and read each tap tone. The taps are handed to the part unopened, so the procedure
    never learns their levels."""
    code, search, neighbours = trim(part, direction)

    # two-point calibration
    low_windows = take(part, "test", CALIBRATION_LEVELS[0], code, CALIBRATION_WINDOWS, "low calibration tone")
    high_windows = take(part, "test", CALIBRATION_LEVELS[1], code, CALIBRATION_WINDOWS, "high calibration tone")
    low, high = sum(low_windows) / len(low_windows), sum(high_windows) / len(high_windows)
    try:
        gain, offset = solve(low, high)
    except CalibrationError as error:
        raise ProductionError(f"calibration: {error}") from error

    # tap tones
    tap_readings = [take(part, "tap", tone, code, 1, f"tap tone {index + 1}")[0] for index, tone in enumerate(taps)]
    return Record(
        direction=direction,
        search=[list(pair) for pair in search],
        neighbours=neighbours,
        trim_code=code,
        low_windows=low_windows,
        high_windows=high_windows,
        low=low,
        high=high,
        gain=gain,
        offset=offset,
        conversion_gain=gain / counts_per_volt(1.0),
        tap_readings=tap_readings,
        estimates=[amplitude(reading, gain, offset) for reading in tap_readings],
    )


def check(record, levels):
    errors = [error_db(estimate, level) for estimate, level in zip(record.estimates, levels, strict=True)]
    return {"levels": list(levels), "errors_db": errors, "worst_db": max(abs(error) for error in errors)}


def write_atomic(path, text):
    """Write through a temporary file in the same folder and rename, so a reader never sees half a file."""
    path = Path(path)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".part")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
            stream.flush()
            os.fsync(stream.fileno())
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def model_parts(folder):
    """A builder of model parts, each from the block parameters that a model bench run recorded at its
    corner (make sweep-level). Sample 0 is the nominal part, and sample n draws its offset from seed n."""
    try:
        import part
        import sweep
    except ModuleNotFoundError as error:
        if error.name not in ("part", "sweep"):
            raise
        raise ProductionError(
            f"model/{error.name}.py is missing: the production run needs model parts with a method "
            "read(select, level, code, windows)"
        ) from error

    def build(corner, sample):
        try:
            record, blocks = sweep.load(folder, corner)
        except FileNotFoundError as error:
            raise ProductionError(str(error)) from error
        return part.Part(blocks[f"{record['temp']:g}"], seed=sample or None)

    return build


def summary(rows, levels):
    header = f"{'corner':<8}{'sample':>7}{'code':>6}{'residual':>10}{'gconv':>8}"
    header += "".join(f"{f'{level * 1e3:g} mV':>10}" for level in levels) + f"{'worst dB':>10}"
    lines = [header]
    for corner, sample, outcome in rows:
        line = f"{corner:<8}{sample:>7}"
        if isinstance(outcome, str):
            lines.append(f"{line}  failed: {outcome}")
            continue
        record, checked = outcome["record"], outcome["check"]
        kept = next(pair for pair in record["neighbours"] if pair["code"] == record["trim_code"])
        line += f"{record['trim_code']:>6}{kept['residual_lsb']:>10.3f}{record['conversion_gain']:>8.4f}"
        line += "".join(f"{estimate * 1e3:>10.2f}" for estimate in record["estimates"]) + f"{checked['worst_db']:>10.3f}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def main(argv=None, build=None):
    parser = argparse.ArgumentParser(description="Production trim and calibration of model parts")
    parser.add_argument("--corners", nargs="+", default=["tt"])
    parser.add_argument("--samples", nargs="+", type=int, default=[0])
    parser.add_argument("--out", type=Path, default=Path("build/production"))
    parser.add_argument("--direction", type=int, choices=(1, -1), default=TRIM_DIRECTION)
    parser.add_argument("--parameters", type=Path, default=Path("build/sweeps"), help="model bench runs, one folder a corner")
    options = parser.parse_args(argv)

    try:
        build = build or model_parts(options.parameters)
    except ProductionError as error:
        print(f"production: {error}", file=sys.stderr)
        return 2
    options.out.mkdir(parents=True, exist_ok=True)

    rows, failed = [], []
    for corner in options.corners:
        for sample in options.samples:
            path = options.out / f"{corner}_{sample}.json"
            # A stale result from an earlier run must not outlive a failure in this one.
            path.unlink(missing_ok=True)
            try:
                record = run(build(corner, sample), CHECK_LEVELS, options.direction)
                outcome = {"corner": corner, "sample": sample, "record": asdict(record), "check": check(record, CHECK_LEVELS)}
            except (ProductionError, CalibrationError) as error:
                rows.append((corner, sample, str(error)))
                failed.append(f"{corner}_{sample}")
                continue
            write_atomic(path, json.dumps(outcome, indent=2) + "\n")
            rows.append((corner, sample, outcome))

    table = summary(rows, CHECK_LEVELS)
    write_atomic(options.out / "summary.txt", table)
    print(table, end="")
    if failed:
        print(f"production: {len(failed)} part(s) failed: {' '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
