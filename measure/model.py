"""Parameters of the core model, taken from the block runs."""

import math

import numpy as np

from . import loop, waves
from .waves import MeasureError


def _column(table, name):
    try:
        return np.asarray(table[name], float)
    except KeyError:
        raise MeasureError(f"no column {name} in the table") from None


def _deficit(time, value, start, stop, final):
    """Charge-equivalent delay: the time by which a rise to final falls short of a step at start."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"window {start:g} to {stop:g} holds fewer than two points")
    return np.trapezoid(1 - value[inside] / final, time[inside])


def regulation(table, step, stop, vref, ratio=2.0, window=20e-6):
    """VOUT and ground current at the light load before the step and the heavy load at the end.

    The DC transconductance is the chord between the two loads, and the ground
    current is a constant plus a share of the output current through the same two points."""
    time, vout = _column(table, "time"), _column(table, "v(vout)")
    current_in, current_out = _column(table, "iin"), _column(table, "iout")
    ground = current_in - current_out
    light, heavy = (step - window, step), (stop - window, stop)
    vout_light, vout_heavy = (waves.mean(time, vout, *span) for span in (light, heavy))
    out_light, out_heavy = (waves.mean(time, current_out, *span) for span in (light, heavy))
    ground_light, ground_heavy = (waves.mean(time, ground, *span) for span in (light, heavy))

    # Check the loads and the sense of regulation
    if not out_heavy > out_light > 0:
        raise MeasureError(f"output current {out_light:g} A before the step and {out_heavy:g} A after it")
    if not vout_light > vout_heavy:
        raise MeasureError(f"VOUT rose with the load, from {vout_light:g} V to {vout_heavy:g} V")
    gm_dc = (out_heavy - out_light) / (vout_light - vout_heavy)
    share = (ground_heavy - ground_light) / (out_heavy - out_light)
    if share < 0:
        raise MeasureError(f"ground current fell with the load, from {ground_light:g} A to {ground_heavy:g} A")
    return {"vout_light": vout_light, "vout_heavy": vout_heavy, "gm_dc": gm_dc,
            "offset": vout_light + out_light / gm_dc - ratio * vref,
            "iq": ground_light - share * out_light, "k_gnd": share}


def trim_line(levels, vref):
    """Least-squares line of VOUT against the trim code: the step per code, the same step as a ratio step on
    vref, and the worst distance of a code's VOUT from the line."""
    codes = sorted(levels)
    if len(codes) < 2 or not vref > 0:
        raise MeasureError(f"a trim line needs two or more codes and a positive vref, got {codes} and {vref:g}")
    values = np.array([levels[code] for code in codes], float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("a trim level is not a finite number")
    step, intercept = np.polyfit(codes, values, 1)
    if not step > 0:
        raise MeasureError(f"VOUT falls with the trim code ({step:g} V per code)")
    worst = np.max(np.abs(values - (step * np.array(codes) + intercept)))
    return {"step": step, "ratio_step": step / vref, "worst_error": worst}


def _settling(time, value, start, stop, final, band):
    """Time from start until value stays within band (a fraction) of final up to stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"window {start:g} to {stop:g} holds fewer than two points")
    times, away = time[inside], np.abs(value[inside] / final - 1) > band
    if away[-1]:
        raise MeasureError(f"not within {100 * band:g}% of {final:g} by {stop:g} s")
    if not away.any():
        return 0.0
    return times[np.nonzero(away)[0][-1] + 1] - start


def limit(table, bias_on, loop_on, raise_at, stop, low=0.1, high=1.0, window=5e-6, band=0.1):
    """Current limit into VOUT held at low and at high, and the start-up times of loop and bias.

    The loop's delay is charge-equivalent, so a first-order rise with that time
    constant delivers the same charge as the transistors. The bias overshoots
    after its start-up kick, which would make such a delay negative, so its time
    constant is taken from its settling into a band instead."""
    time = _column(table, "time")
    current, reference = _column(table, "iout"), _column(table, "iref")
    short = waves.mean(time, current, raise_at - window, raise_at)
    held = waves.mean(time, current, stop - window, stop)
    bias = waves.mean(time, reference, loop_on - window, loop_on)
    if not short > 0 or not held > 0:
        raise MeasureError(f"no current limit: {short:g} A at {low:g} V and {held:g} A at {high:g} V")
    if not bias > 0:
        raise MeasureError(f"no reference current before en_loop ({bias:g} A)")
    loop_delay = _deficit(time, current, loop_on, raise_at, short)
    if not loop_delay > 0:
        raise MeasureError(f"the loop delivered its limit current ahead of en_loop ({loop_delay:g} s)")
    bias_settling = _settling(time, reference, bias_on, loop_on, bias, band)
    slope = (held - short) / (high - low)
    return {"ilim_short": short, "ilim": short - slope * low, "ilim_slope": slope, "t_loop": loop_delay,
            "bias_settling": bias_settling, "t_bias": max(bias_settling, 1e-9) / math.log(1 / band)}


def power_good(table, top, bottom, fast):
    """VOUT at which pg_raw crosses half of VOUT on the slow ramps, and its delay on the fast one.

    The delay is given as the time constant of a first-order response that reaches half-way as late."""
    time, vout, output = _column(table, "time"), _column(table, "v(vout)"), _column(table, "v(pg_raw)")
    margin = output - vout / 2
    rise = waves.crossing(time, margin, 0.0, True, 1)
    if rise > top:
        raise MeasureError(f"pg_raw rose at {rise:g} s, after the slow ramp up ended at {top:g} s")
    fall = waves.crossing(time, margin, 0.0, False, 1, after=top)
    if fall > bottom:
        raise MeasureError(f"pg_raw fell at {fall:g} s, after the slow ramp down ended at {bottom:g} s")
    v_rise, v_fall = (float(np.interp(edge, time, vout)) for edge in (rise, fall))
    if not v_rise > v_fall:
        raise MeasureError(f"pg_raw rises at {v_rise:g} V and falls at {v_fall:g} V, so it has no hysteresis")
    reached = waves.crossing(time, vout, v_rise, True, 1, after=fast)
    answered = waves.crossing(time, margin, 0.0, True, 1, after=fast)
    delay = answered - reached
    if not delay > 0:
        raise MeasureError(f"pg_raw rose {-delay:g} s before VOUT reached {v_rise:g} V")
    return {"v_rise": v_rise, "v_fall": v_fall, "pg_delay": delay, "t_pg": delay / math.log(2)}


def unity_gain(voltages, currents):
    """Unity-gain frequency and phase margin of the loop from the voltage run and the current run of one load."""
    margin, unity = loop.runs_margin(voltages, currents)
    return {"ugf": unity, "pm": margin}


def wake_time(table):
    """EN to PGOOD, both at half of VDDC, for the first rise of EN."""
    time, enable, good = (_column(table, name) for name in ("time", "v(en)", "v(pgood)"))
    half = float(_column(table, "v(vddc)")[-1]) / 2
    if not half > 0:
        raise MeasureError(f"VDDC is {2 * half:g} V at the end of the run")
    start = waves.crossing(time, enable, half, True, 1)
    if waves.extreme(time, good, time[0], start) > half:
        raise MeasureError(f"PGOOD was high before EN rose at {start:g} s")
    return waves.crossing(time, good, half, True, 1, after=start) - start


def error_pct(model, transistor):
    """Difference of the model from the transistors, in percent of the transistors' figure."""
    if not transistor > 0 or not model > 0:
        raise MeasureError(f"times must be positive: model {model:g}, transistors {transistor:g}")
    return 100 * abs(model - transistor) / transistor
