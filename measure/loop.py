"""Loop gain by double injection, and its phase margin."""

import numpy as np

from .waves import MeasureError


class NotNegativeFeedback(MeasureError):
    """A loop gain above unity that is not positive at the lowest frequency."""


def loop_gain(return_voltage, forward_voltage, injector_current):
    """Loop gain T from Middlebrook's double injection, in the form of Tian and co-workers.

    The voltage run drives the series source and gives the node voltages on its two sides; the current
    run injects a unit current into the return side and gives the current through the series source,
    positive from the forward side to the return side (ngspice's branch current)."""
    voltage_gain = -np.asarray(return_voltage) / np.asarray(forward_voltage)
    forward_current = -np.asarray(injector_current)
    current_gain = (1 - forward_current) / forward_current
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin(frequency, gain):
    """Phase margin in degrees and the unity-gain frequency. The loop must cross unity gain exactly once."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if np.any(~np.isfinite(gain)):
        raise MeasureError("the loop gain holds a value that is not finite")
    magnitude = 20 * np.log10(np.abs(gain))
    falls = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    rises = np.nonzero((magnitude[:-1] < 0) & (magnitude[1:] >= 0))[0]
    if magnitude[0] < 0:
        raise MeasureError("the loop gain is below unity at the lowest frequency")
    if len(falls) != 1 or len(rises):
        raise MeasureError(f"the loop gain crosses unity {len(falls) + len(rises)} times")
    phase = np.unwrap(np.angle(gain))
    if abs(phase[0]) > np.pi / 2:
        raise NotNegativeFeedback("the loop gain is not positive at the lowest frequency, so the loop is not a negative feedback loop")
    index = falls[0]
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    log_unity = np.log10(frequency[index]) + share * (np.log10(frequency[index + 1]) - np.log10(frequency[index]))
    phase_at_unity = phase[index] + share * (phase[index + 1] - phase[index])
    return 180 + np.degrees(phase_at_unity), 10 ** log_unity


def _phasor(table, name):
    try:
        value = np.asarray(table[name])
    except KeyError:
        raise MeasureError(f"no column {name} in the table") from None
    if not np.iscomplexobj(value):
        raise MeasureError(f"column {name} holds no imaginary part, so it is not from an AC run")
    return value


def runs_margin(voltages, currents):
    """Phase margin and unity-gain frequency from the voltage run (v(fbx), v(fby)) and the current run (vz#branch)
    of one load, both tables as waves.read_table gives them."""
    try:
        frequency = np.asarray(voltages["frequency"], float)
        other = np.asarray(currents["frequency"], float)
    except KeyError:
        raise MeasureError("a loop run has no frequency column") from None
    if len(frequency) != len(other) or not np.allclose(frequency, other, rtol=1e-9):
        raise MeasureError("the voltage run and the current run do not share their frequencies")
    gain = loop_gain(_phasor(voltages, "v(fbx)"), _phasor(voltages, "v(fby)"), _phasor(currents, "vz#branch"))
    return phase_margin(frequency, gain)
