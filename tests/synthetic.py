"""An ideal first-order delta-sigma modulator, sampled finely, for tests of the measurements."""

import numpy as np

from modulator import readings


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


class ModulatorPart:
    """A part whose READING comes from the bit-level modulator. The modulator input is the detector's
    output (gain times the tone level, plus the tone-off offset) plus the trim DAC's output. The DAC steps
    by step volts a code, centred between codes 15 and 16, and dnl maps a code to the extra width, in LSB,
    of the step that reaches it. The integrator state carries from one read to the next."""

    def __init__(self, offset=0.0, step=0.5e-3, gain=0.3, dnl=None, direction=1, leak=0.0, tap_gain=None):
        self.offset, self.step, self.gain, self.direction, self.leak = offset, step, gain, direction, leak
        self.tap_gain = gain if tap_gain is None else tap_gain
        self.dnl = dict(dnl or {})
        self.state = 0.0
        self.calls = []

    def trim(self, code):
        extra = sum(width for boundary, width in self.dnl.items() if boundary <= code)
        return self.direction * self.step * (code - 15.5 + extra)

    def input(self, select, level, code):
        return (self.gain if select == "test" else self.tap_gain) * level + self.offset + self.trim(code)

    def read(self, select, level, code, windows):
        self.calls.append((select, level, code, windows))
        counts, self.state = readings(self.input(select, level, code), windows, leak=self.leak, state=self.state)
        return counts


class ScriptedPart:
    """A part whose windows come from a function of (select, level, code, window index), for exact counts
    and for faults."""

    def __init__(self, count):
        self.count = count
        self.calls = []

    def read(self, select, level, code, windows):
        self.calls.append((select, level, code, windows))
        return [self.count(select, level, code, index) for index in range(windows)]


class FaultyPart:
    """Another part's readings with one call's answer replaced."""

    def __init__(self, part, call, answer):
        self.part, self.call, self.answer = part, call, answer
        self.calls = 0

    def read(self, select, level, code, windows):
        counts = self.part.read(select, level, code, windows)
        self.calls += 1
        return self.answer(counts) if self.calls == self.call + 1 else counts
