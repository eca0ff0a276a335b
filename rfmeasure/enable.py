# Enable transient figures

from dataclasses import dataclass

import numpy as np

from rfmeasure import MeasurementError
from rfmeasure.grid import EDGE_TOLERANCE, check_grid
from rfmeasure.linearity import uniform_step

# The bias counts as settled within this share of its step.
SETTLE_SHARE = 0.01

# A smaller bias step means that the enable does not act.
LEAST_STEP = 10e-3

# The disabled bias is averaged over this span before the enable rises.
BEFORE_SPAN = 5e-9

# The bias must stay settled for this long before the enable falls, and the
# enabled power is averaged over the same span, which ends GUARD before the fall.
HOLD = 100e-9
GUARD = 2e-9

# The off current is read this long after the enable falls, over at least OFF_SPAN.
OFF_DELAY = 300e-9
OFF_SPAN = 50e-9

# The gain is read over the last GAIN_PERIODS periods of the tone, after at
# least LEAD_PERIODS of start-up, and its halves must agree within STEADY_DB.
GAIN_PERIODS = 80
LEAD_PERIODS = 20
STEADY_DB = 0.01


@dataclass
class EnableResult:
    rise: float
    fall: float
    before: float
    settle: float
    power_w: float
    off_current: float


@dataclass
class GainResult:
    gain_db: float
    first_half_db: float
    second_half_db: float
    window: tuple


def edges(time, enable, supply):
    """Times where the enable crosses half the supply, rising then falling."""
    if float(np.max(enable)) < 0.9 * supply:
        raise MeasurementError(f"the enable never reaches 90 % of the {supply:g} V supply")
    high = enable > 0.5 * supply
    rising = np.flatnonzero(~high[:-1] & high[1:])
    falling = np.flatnonzero(high[:-1] & ~high[1:])
    if high[0] or rising.size != 1 or falling.size != 1 or falling[0] < rising[0]:
        raise MeasurementError("the enable must start low, rise once and then fall once")
    return time[rising[0] + 1], time[falling[0] + 1]


def tone_amplitude(values, step, frequency):
    """Amplitude at one frequency, from a window of whole periods."""
    periods = len(values) * step * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasurementError(f"the window holds {periods:.4f} periods of {frequency:g} Hz, not a whole number")
    phase = 2j * np.pi * frequency * step * np.arange(len(values))
    return float(2 * np.abs(np.mean(values * np.exp(-phase))))


def gain_db(values, step, tone, source_amplitude):
    """Gain from the source EMF to the load, 2 |V(out)| / EMF."""
    amplitude = tone_amplitude(values, step, tone)
    if amplitude == 0:
        raise MeasurementError(f"the output holds no tone at {tone / 1e9:g} GHz")
    return float(20 * np.log10(2 * amplitude / source_amplitude))


def measure_gain(time, output, enable, tone, source_amplitude, supply):
    """Gain at the tone over the end of a run that holds the enable high throughout."""
    step = uniform_step(time)
    period = round(1 / (tone * step))
    if abs(period * step * tone - 1) > 1e-6:
        raise MeasurementError(f"the step {step:g} s does not divide the tone's period")
    if float(np.min(enable)) < 0.9 * supply:
        raise MeasurementError(f"the gain run must hold the enable above 90 % of the {supply:g} V supply throughout")

    # Take the last whole periods, after the tone's start-up
    length = GAIN_PERIODS * period
    if len(time) < length + LEAD_PERIODS * period:
        raise MeasurementError(
            f"the gain run holds {len(time) * step * 1e9:.3g} ns, less than "
            f"{(GAIN_PERIODS + LEAD_PERIODS) / tone * 1e9:.3g} ns of the tone")
    start = len(time) - length
    window = output[start:]

    # Check that the amplitude is steady across the window
    half = length // 2
    first = gain_db(window[:half], step, tone, source_amplitude)
    second = gain_db(window[half:], step, tone, source_amplitude)
    if abs(second - first) > STEADY_DB:
        raise MeasurementError(
            f"the tone is not steady in the gain window: its halves differ by {second - first:+.4f} dB")

    gain = gain_db(window, step, tone, source_amplitude)
    return GainResult(gain, first, second, (float(time[start]), float(time[-1] + step)))


def operating_point(time, values):
    """Value at time zero, the operating point that a transient starts from."""
    if len(time) == 0 or time[0] != 0:
        raise MeasurementError("the run does not start at time zero, so it shows no operating point")
    return float(values[0])


def settling(time, bias, rise, end, enabled_bias):
    """Bias before the rise, and the time from the rise to the last sample outside
    SETTLE_SHARE of the step, which must leave HOLD settled before end."""
    ahead = bias[(time >= rise - BEFORE_SPAN) & (time < rise)]
    if ahead.size == 0:
        raise MeasurementError(f"the run holds no sample in the {BEFORE_SPAN * 1e9:g} ns before the enable rises")
    before = float(np.mean(ahead))
    if abs(enabled_bias - before) < LEAST_STEP:
        raise MeasurementError(
            f"the bias moves {1e3 * abs(enabled_bias - before):.3g} mV when the enable rises, "
            f"less than {LEAST_STEP * 1e3:g} mV")
    band = SETTLE_SHARE * abs(enabled_bias - before)
    on = (time >= rise) & (time < end)
    outside = np.flatnonzero(on & (np.abs(bias - enabled_bias) > band))
    settle = float(time[outside[-1]] - rise) if outside.size else 0.0
    if end - rise - settle < HOLD:
        raise MeasurementError(
            f"the bias is not within {SETTLE_SHARE:.0%} of its step of the enabled "
            f"{enabled_bias:.4g} V for the last {HOLD * 1e9:g} ns before the enable falls or the run ends")
    return before, settle


def measure(time, columns, supply, enabled_bias):
    """Settling, power and off current of one enable pulse.

    enabled_bias is the bias of the macro enabled from time zero, which the
    bias must approach after the enable rises.
    """
    time = np.asarray(time, dtype=float)
    step = uniform_step(time)
    rise, fall = edges(time, columns["en"], supply)
    bias = columns["bias"]

    # Bias settling against the enabled operating point
    before, settle = settling(time, bias, rise, fall, enabled_bias)

    # Power from the supply and the reference, enabled and settled
    held = (time >= fall - GUARD - HOLD) & (time < fall - GUARD)
    if np.count_nonzero(held) < 2:
        raise MeasurementError(f"the step {step:g} s leaves fewer than two samples for the enabled power")
    drawn = -columns["supply_current"]
    power = float(np.mean(supply * drawn[held] + columns["bias_voltage"][held] * columns["bias_current"][held]))

    # Off current after the enable falls
    off = time >= fall + OFF_DELAY
    if not off.any() or time[-1] - (fall + OFF_DELAY) < OFF_SPAN:
        raise MeasurementError(f"the run ends less than {(OFF_DELAY + OFF_SPAN) * 1e9:g} ns after the enable falls")
    off_current = float(np.mean(drawn[off] + columns["bias_current"][off]))

    return EnableResult(rise, fall, before, settle, power, off_current)


def ac_gain_db(frequency, output, source, tone):
    """Small-signal gain from the source EMF to the load at the tone, 2 |V(out) / V(src)|."""
    frequency = check_grid(frequency, "ac sweep")
    index = np.flatnonzero(np.abs(frequency - tone) <= EDGE_TOLERANCE * tone)
    if index.size != 1:
        raise MeasurementError(f"the ac sweep has no point at {tone / 1e9:g} GHz")
    output, source = complex(output[index[0]]), complex(source[index[0]])
    if source == 0 or output == 0:
        raise MeasurementError(f"the ac source or output is zero at {tone / 1e9:g} GHz")
    return float(20 * np.log10(2 * abs(output / source)))
