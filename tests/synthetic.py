"""An ideal first-order delta-sigma modulator, sampled finely, for tests of the measurements."""

import numpy as np


def modulate(vin, cycles, period=62.5e-9, fullscale=0.2, gain=0.5, state=0.0, points=40, vdd=1.2, ripple=0.0):
    """Time, DOUT, input and integrator waveforms. DOUT is the decision made from the state at the
    start of each cycle, held through it, and the integrator ramps to its next state over the cycle."""
    time = np.linspace(0, cycles * period, cycles * points + 1)
    phase = (time / period) % 1.0
    index = np.minimum((time / period).astype(int), cycles - 1)
    states, decisions, means = [state], [], []
    for cycle in range(cycles):
        decision = 1 if states[-1] > 0 else 0
        decisions.append(decision)
        means.append(vin)
        states.append(states[-1] + gain * (vin - fullscale * (2 * decision - 1)))
    decisions, states = np.array(decisions), np.array(states)
    dout = vdd * decisions[index]
    # The last sample closes the final cycle.
    fraction = np.where(time >= cycles * period, 1.0, phase)
    integrator = states[index] + (states[index + 1] - states[index]) * fraction
    signal = vin + ripple * np.sin(2 * np.pi * phase)
    return time, dout, signal, integrator, int(decisions.sum())


def write_run(folder, columns, settings):
    """A count.dat and a run.log as the benches leave them."""
    names = ["v(dout)", "v(inp,inn)", "v(intp,intn)"]
    lines = ["time " + " ".join(names[: len(columns) - 1])]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    (folder / "count.dat").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text("Circuit: bench\n" + "".join(f"{name} = {value}\n" for name, value in settings.items()))


def filtered_output(vin, cycles, period=62.5e-9, integrator_term=0.072, output_term=1.57, kick=2e-3):
    """Filter output of a first-order loop whose mean over each cycle sits the two charge terms below
    vin: the integrator's step, and the output's own change over the cycle. The output starts each
    cycle at a level kicked by the last decision and ends at the next one, and a raised cosine
    carries the rest, so the waveform is continuous at every edge."""
    time, dout, _, integrator, _ = modulate(vin, cycles, period=period)
    phase = time / period % 1.0
    index = np.minimum((time / period).astype(int), cycles - 1)
    boundaries = np.interp(period * np.arange(cycles + 1), time, integrator)
    steps = np.diff(boundaries)
    decisions = np.interp(period * (np.arange(cycles + 1) + 0.5), time, dout) > 0.6
    edges = vin + kick * (2 * decisions - 1)
    jumps = np.diff(edges)
    target = vin - integrator_term * steps - output_term * jumps
    bump = target - (edges[:-1] + jumps / 2)
    vout = edges[index] + jumps[index] * np.where(time >= cycles * period, 1.0, phase) + bump[index] * (1 - np.cos(2 * np.pi * phase))
    return time, vout, integrator
