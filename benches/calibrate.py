"""Two-point calibration of the filtered output that the calibration bench printed."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]
from calibration import CalibrationError, solve, worst_error_db  # noqa: E402
from waves import MeasureError, read_settings  # noqa: E402

TONES = ("cal_low", "cal_high", "tap_1", "tap_2", "tap_3")


def conversion_gain(values):
    """Filtered output per volt of tone at the low calibration level, tone off subtracted."""
    return (values["cal_low_vout"] - values["off_vout"]) / values["cal_low_level"]


def evaluate(values):
    """Conversion gain at the low calibration level, the gain and offset, and the worst tap tone error."""
    level = lambda tone: values[f"{tone}_level"]
    vout = lambda tone: values[f"{tone}_vout"]
    gain, offset = solve(vout("cal_low"), vout("cal_high"), (level("cal_low"), level("cal_high")))
    taps = TONES[2:]
    errors, worst = worst_error_db([vout(tone) for tone in taps], [level(tone) for tone in taps], gain, offset)
    return conversion_gain(values), gain, offset, dict(zip(taps, errors)), worst


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    names = ["off_vout"] + [f"{tone}_{part}" for tone in TONES for part in ("level", "vout")]
    values = read_settings(log.read_text(errors="replace"), names)
    print(f"conversion_gain = {conversion_gain(values):.6f}")
    try:
        _, gain, offset, errors, worst = evaluate(values)
    except CalibrationError as error:
        # The run itself is sound, so its conversion gain stands; read_error is left without a
        # figure, which fails its row.
        print(f"calibrate: {error}")
        print("calibration_solved = 0")
        return
    print("calibration_solved = 1")
    print(f"calibrated_gain = {gain:.6f}")
    print(f"calibrated_offset_mv = {offset * 1e3:.4f}")
    for tone, error in errors.items():
        print(f"{tone}_error_db = {error:.4f}")
    print(f"read_error_db = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"calibrate: {error}")
