"""First-order delta-sigma modulator at the bit level: the decisions that DOUT carries."""

import numpy as np

CYCLES = 4096
FULLSCALE = 0.2


def bitstream(vin, cycles, fullscale=FULLSCALE, leak=0.0, offset=0.0, state=0.0):
    """Decisions of a first-order loop for a held input, and the integrator state after them.

    The integrator is normalised to one full-scale step a cycle. Each cycle the comparator decides on
    the present state, and the reference of that decision is taken away with the next input. A leak
    of 1/A-like size models the OTA's finite gain. The state carries over, since the integrator is
    never reset between windows."""
    if cycles < 1 or int(cycles) != cycles:
        raise ValueError(f"{cycles} cycles are no window")
    if fullscale <= 0:
        raise ValueError(f"a full scale of {fullscale} V is not positive")
    if not 0 <= leak < 1:
        raise ValueError(f"an integrator leak of {leak} is outside [0, 1)")
    drive = (vin + offset) / fullscale
    bits = np.empty(int(cycles), dtype=np.int8)
    for index in range(int(cycles)):
        decision = 1 if state > 0 else 0
        bits[index] = decision
        state = (1 - leak) * state + drive - (2 * decision - 1)
    return bits, state


def ideal_count(vin, cycles=CYCLES, fullscale=FULLSCALE):
    return cycles * (1 + vin / fullscale) / 2


def readings(vin, windows, cycles=CYCLES, fullscale=FULLSCALE, leak=0.0, offset=0.0, state=0.0):
    """Ones in each of several consecutive windows, and the state after the last."""
    counts = []
    for _ in range(windows):
        bits, state = bitstream(vin, cycles, fullscale, leak, offset, state)
        counts.append(int(bits.sum()))
    return counts, state
