"""Model bench: block runs at the corner give the Python model its parameters, and the model reads the
calibrated tones. The core's own run at 100 mV is the reference for the model's conversion gain.

The core compared is the schematic (estimated wire loads). signoff picks the drawn det_core for every
deck that instantiates it once det_core has a layout key, so this bench cannot take the extracted core
alone while the limiter, tap_load and chain decks stay on the schematic."""

import json
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import asdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]
from calibration import CALIBRATION_LEVELS, CHECK_LEVELS, CalibrationError, solve, worst_error_db  # noqa: E402
from model_decks import (CORE_WINDOW, CORE_WINDOWS, LEVELS, core_deck, header_at, limiter_deck, ota_deck,  # noqa: E402
                         rf_deck, rppd_deck, trim_deck)
from gain import am_pm_error_db, incomplete_limiting_db, limiter_offset_factor  # noqa: E402
from lo import am_pm_deg  # noqa: E402
from noise import reading_noise, sampling_noise, thermal_density, window_noise  # noqa: E402
from offsets import nearest_code, offset_after_trim, offset_before_trim  # noqa: E402
from part import BlockParameters, Part, ideal_reading  # noqa: E402
from waves import MeasureError, read_columns, read_settings  # noqa: E402

DRIFT_TEMPS = (-40.0, 27.0, 125.0)
CALIBRATION_TEMP = 27.0
WINDOW = 4096 / 16e6
CALIBRATION_WINDOWS = 8
PARALLEL = 3


def integrating_ratio(netlist):
    """Cs/Cint of sc_integrator from the drawn sizes of XCSP and XCIP (same cap_cmim density)."""
    text = Path(netlist).read_text(errors="replace")
    block = re.search(r"(?ims)^\.subckt\s+sc_integrator\b(.*?)^\.ends", text)
    sizes = {}
    for name in ("xcsp", "xcip"):
        found = block and re.search(rf"(?im)^\s*{name}\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+?)u?\s+l=(\S+?)u?\s", block[1] + "\n")
        if not found:
            raise MeasureError(f"{netlist} has no {name.upper()} in sc_integrator")
        sizes[name] = float(found[1]) * float(found[2])
    return sizes["xcsp"] / sizes["xcip"]


def run_all(folder, decks):
    """Every deck through ngspice, at most PARALLEL at once, and the CPU seconds of each. A run that
    fails stops the bench."""
    waiting = list(decks.items())
    running = {}
    failed = []
    cpu = {}
    while waiting or running:
        while waiting and len(running) < PARALLEL:
            name, text = waiting.pop(0)
            (folder / f"{name}.sp").write_text(text)
            # Notes on stderr can land inside a half-written stdout line, so they go to their own file.
            log = (open(folder / f"{name}.log", "w"), open(folder / f"{name}.err", "w"))
            running[name] = (subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log[0], stderr=log[1]), log)
        for name, (process, log) in list(running.items()):
            # wait4 rather than poll, so the run's own CPU time is kept
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid == 0:
                continue
            for handle in log:
                handle.close()
            del running[name]
            cpu[name] = usage.ru_utime + usage.ru_stime
            text = "".join((folder / f"{name}.{kind}").read_text(errors="replace") for kind in ("log", "err"))
            if os.waitstatus_to_exitcode(status) != 0 or re.search(r"(?im)^\s*error|simulation interrupted|timestep too small", text):
                failed.append(name)
        time.sleep(0.2)
    if failed:
        raise MeasureError(f"ngspice failed on {', '.join(failed)}; see their logs")
    return cpu


def log_values(folder, name, names):
    log = folder / f"{name}.log"
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    return read_settings(log.read_text(errors="replace"), names)


def tag(level):
    return round(level * 1e3)


def limiter_names():
    keys = ("rfin_amplitude", "rf_amplitude", "o3_amplitude", "lo_phase", "lon_duty", "lop_duty", "driver_drive", "driver_offset")
    return [f"{key}_{tag(level)}" for level in LEVELS for key in keys]


def settled_value(first, second, third):
    """Final value of a single-exponential settling from three equally spaced window means (Aitken).
    With no curvature left the last mean is taken."""
    bend = first - 2 * second + third
    if abs(bend) < 1e-12:
        return third
    ratio = (third - second) / (second - first)
    if not 0 < ratio < 1:
        raise MeasureError(f"window means {first:.6g}, {second:.6g}, {third:.6g} do not settle as one exponential")
    return third - (third - second) ** 2 / bend


def core_noise(folder, name):
    frequency, density = read_columns(folder / f"{name}_noise.dat", 2)
    return window_noise(frequency, density, WINDOW)


def parameters(folder, temp, cs_over_cint, noise):
    """Block parameters at one temperature from its logs."""
    suffix = f"{temp:g}".replace("-", "m")
    rf = log_values(folder, f"rf_{suffix}", ("core_offset_v", "switch_gain", "ladder_gain", "ladder_phase_deg"))
    limiter = log_values(folder, f"limiter_{suffix}", limiter_names())
    trim = log_values(folder, f"trim_{suffix}", [f"trim_output_{code}" for code in range(32)])
    ota = log_values(folder, f"ota_{suffix}", ("ota_dc_gain_db",))
    pick = lambda key: tuple(limiter[f"{key}_{tag(level)}"] for level in LEVELS)
    block = BlockParameters(levels=LEVELS, rfin_amplitudes=pick("rfin_amplitude"), rf_amplitudes=pick("rf_amplitude"),
                            lo_phases_deg=pick("lo_phase"), lon_duties=pick("lon_duty"), lop_duties=pick("lop_duty"),
                            trim_outputs=tuple(trim[f"trim_output_{code}"] for code in range(32)),
                            ota_gain_db=ota["ota_dc_gain_db"], cs_over_cint=cs_over_cint, noise=noise,
                            limiter_drive=pick("driver_drive"))
    return block, rf, limiter


def calibrate(part, code):
    """Calibration points as the means of their windows, then one window at each check tone."""
    points = [sum(part.read("test", level, code, CALIBRATION_WINDOWS)) / CALIBRATION_WINDOWS for level in CALIBRATION_LEVELS]
    gain, offset = solve(*points)
    taps = [part.read("tap", level, code, 1)[0] for level in CHECK_LEVELS]
    return gain, offset, taps


def filtered_error(part, code):
    """The same calibration on unquantised counts: the filtered output's share of the error."""
    count = lambda select, level: ideal_reading(part.filter_output(select, level, code), part.parameters.fullscale)
    gain, offset = solve(*[count("test", level) for level in CALIBRATION_LEVELS])
    return worst_error_db([count("tap", level) for level in CHECK_LEVELS], CHECK_LEVELS, gain, offset)


def report_temperature(block, rf, limiter, temp):
    label = f"{temp:g}".replace("-", "m")
    print(f"switch_gain_ac_{label} = {rf['switch_gain']:.5f}")
    print(f"ladder_k_ac_{label} = {rf['ladder_gain']:.5f}")
    print(f"ladder_phase_ac_{label}_deg = {rf['ladder_phase_deg']:.3f}")
    for level in LEVELS:
        print(f"lo_phase_{tag(level)}mv_{label}_deg = {limiter[f'lo_phase_{tag(level)}']:.3f}")
    print(f"am_pm_{label}_deg = {am_pm_deg(block.lo_phases_deg):.3f}")
    phases = [math.radians(phase) for phase in block.lo_phases_deg]
    print(f"am_pm_gain_change_{label}_db = {am_pm_error_db(phases[0], phases[-1] - phases[0]):.4f}")
    loss = incomplete_limiting_db(limiter[f"o3_amplitude_{tag(LEVELS[0])}"], limiter[f"o3_amplitude_{tag(LEVELS[-1])}"])
    print(f"limiting_loss_{label}_db = {loss:.4f}")
    factor = limiter_offset_factor(limiter[f"driver_offset_{tag(LEVELS[0])}"], limiter[f"driver_drive_{tag(LEVELS[0])}"])
    if not factor > 0:
        raise MeasureError(f"at {temp:g} C the LO drivers' offset exceeds their 50 mV drive")
    print(f"lo_offset_cost_50mv_{label}_db = {-20 * math.log10(factor):.4f}")
    print(f"ota_dc_gain_{label}_db = {block.ota_gain_db:.2f}")
    print(f"integrator_leak_{label} = {block.leak():.3e}")


def report_drift(blocks, seed):
    """Tones read at -40 and 125 C with the trim code and the solution of a 27 C calibration."""
    reference = Part(blocks[CALIBRATION_TEMP][0], seed=seed)
    code = nearest_code(reference.dac, reference.mismatch)
    gain, offset, _ = calibrate(reference, code)
    worst_drift = 0.0
    for temp in (DRIFT_TEMPS[0], DRIFT_TEMPS[-1]):
        hot_or_cold = Part(blocks[temp][0], seed=seed)
        taps = [hot_or_cold.read("tap", level, code, 1)[0] for level in CHECK_LEVELS]
        try:
            _, error = worst_error_db(taps, CHECK_LEVELS, gain, offset)
        except CalibrationError as reason:
            # A tone read below zero has no error in dB, so drift is left without a figure.
            print(f"model: at {temp:g} C with the {CALIBRATION_TEMP:g} C calibration, {reason}; drift has no figure")
            print(f"drift_{f'{temp:g}'.replace('-', 'm')}_unreadable = 1")
            worst_drift = None
            continue
        print(f"drift_{f'{temp:g}'.replace('-', 'm')}_db = {error:.4f}")
        if worst_drift is not None:
            worst_drift = max(worst_drift, error)
    if worst_drift is not None:
        print(f"drift_db = {worst_drift:.4f}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, corner_temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    seed = int(os.environ["SIGNOFF_SEED"]) if os.environ.get("SIGNOFF_SEED") else None
    # The temperature sweep (make sweep-temperature) asks for more block temperatures.
    extra = [float(word) for word in os.environ.get("MODEL_TEMPS", "").split()]
    temps = sorted(set(DRIFT_TEMPS) | {corner_temp} | set(extra))

    # block runs at each temperature, then the core at the corner
    decks = {}
    for temp in temps:
        suffix = f"{temp:g}".replace("-", "m")
        at = header_at(header, temp, folder)
        decks[f"limiter_{suffix}"] = limiter_deck(at, netlist, temp)
        decks[f"rf_{suffix}"] = rf_deck(f"rf_{suffix}", at, netlist, temp)
        decks[f"trim_{suffix}"] = trim_deck(at, netlist, temp, vdd)
        decks[f"ota_{suffix}"] = ota_deck(at, netlist, temp)
    decks["core_on"] = core_deck(header, netlist, 0.1)
    decks["core_off"] = core_deck(header, netlist, 0.0)
    decks["rppd"] = rppd_deck(header, netlist, corner_temp)
    decks = dict(sorted(decks.items(), key=lambda item: item[0] != "core_on"))
    started = time.time()
    cpu = run_all(folder, decks)
    print(f"runs_wall_s = {time.time() - started:.1f}")
    print(f"runs_cpu_s = {sum(cpu.values()):.1f}")
    print(f"core_on_cpu_s = {cpu['core_on']:.1f}")

    # rppd noise in .noise
    resistor = log_values(folder, "rppd", ("rppd_resistance", "sampling_cap"))
    density = float(read_columns(folder / "rppd_noise.dat", 2)[1][0])
    ratio = density / thermal_density(resistor["rppd_resistance"], corner_temp)
    print(f"rppd_resistance_ohm = {resistor['rppd_resistance']:.1f}")
    print(f"rppd_noise_ratio = {ratio:.4f}")
    if not 0.5 < ratio < 2:
        raise MeasureError("the kit's rppd makes no thermal noise in .noise, so the core's noise estimate would be low")

    # noise of one reading
    cs_over_cint = integrating_ratio(netlist)
    sampling_cap = resistor["sampling_cap"]
    print(f"sampling_cap_ff = {sampling_cap * 1e15:.2f}")
    blocks = {}
    for temp in temps:
        suffix = f"{temp:g}".replace("-", "m")
        core = core_noise(folder, f"rf_{suffix}")
        sampling = sampling_noise(sampling_cap, temp, 4096)
        noise = reading_noise(core, sampling)
        blocks[temp] = parameters(folder, temp, cs_over_cint, noise)
        if temp == corner_temp:
            print(f"core_noise_uv = {core * 1e6:.3f}")
            print(f"sampling_noise_uv = {sampling * 1e6:.3f}")
            print(f"reading_noise_counts = {noise / (0.4 / 4096):.4f}")

    for temp in temps:
        report_temperature(*blocks[temp], temp)
    record = {"corner": os.environ["SIGNOFF_CORNER"], "temp": corner_temp, "seed": seed,
              "blocks": {f"{temp:g}": asdict(blocks[temp][0]) for temp in temps}}
    (folder / "parameters.json").write_text(json.dumps(record, indent=1))

    # core reference at 100 mV: three windows, settled value fitted
    on = log_values(folder, "core_on", [f"core_{key}_{index}" for key in ("vdiff", "rfin", "ifcm") for index in range(3)])
    off = log_values(folder, "core_off", [f"core_vdiff_{index}" for index in range(3)])
    last = on["core_vdiff_2"] - off["core_vdiff_2"]
    settled = settled_value(*(on[f"core_vdiff_{index}"] for index in range(3))) - off["core_vdiff_2"]
    core_gain = settled / 0.1
    print(f"core_window_ends_us = {(CORE_WINDOWS[-1] + CORE_WINDOW) * 1e6:.2f}")
    print(f"core_rfin_mv = {on['core_rfin_2'] * 1e3:.3f}")
    print(f"core_ifcm_mv = {on['core_ifcm_2'] * 1e3:.3f}")
    print(f"core_rfin_change_mv = {(on['core_rfin_2'] - on['core_rfin_0']) * 1e3:.3f}")
    print(f"core_ifcm_change_mv = {(on['core_ifcm_2'] - on['core_ifcm_0']) * 1e3:.3f}")
    print(f"core_gain_last_window = {last / 0.1:.5f}")
    print(f"core_gain_schematic = {core_gain:.5f}")

    # model at the corner
    block = blocks[corner_temp][0]
    part = Part(block, seed=seed)
    model_gain = part.conversion_gain(0.1)
    print(f"model_gain = {model_gain:.5f}")
    print(f"gain_error_pct = {100 * abs(model_gain / core_gain - 1):.3f}")
    print(f"offset_before_trim_mv = {offset_before_trim(part.dac, part.mismatch) * 1e3:.3f}")
    code = nearest_code(part.dac, part.mismatch)
    print(f"trim_code = {code}")
    print(f"offset_after_trim_mv = {offset_after_trim(part.dac, part.mismatch, code) * 1e3:.3f}")
    print(f"trim_lsb_mv = {part.dac.lsb() * 1e3:.4f}")
    print(f"trim_dnl_max_lsb = {max(abs(part.dac.dnl())):.3f}")
    _, filtered = filtered_error(part, code)
    gain, offset, taps = calibrate(part, code)
    errors, worst = worst_error_db(taps, CHECK_LEVELS, gain, offset)
    for level, error in zip(CHECK_LEVELS, errors):
        print(f"tap_{tag(level)}mv_error_db = {error:.4f}")
    print(f"filtered_error_db = {filtered:.4f}")
    print(f"quantisation_share_db = {worst - filtered:.4f}")
    print(f"read_error_db = {worst:.4f}")

    report_drift(blocks, seed)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, CalibrationError, KeyError, ValueError) as error:
        sys.exit(f"model: {error}")
