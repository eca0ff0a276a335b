# Enable transient figures

from dataclasses import dataclass

import numpy as np

from rfmeasure import MeasurementError
from rfmeasure.grid import EDGE_TOLERANCE, check_grid
from rfmeasure.linearity import uniform_step

# The bias counts as settled within this share of its step.
SETTLE_SHARE = 0.01

# The off current is read this long after the enable falls.
OFF_DELAY = 300e-9


@dataclass
class EnableResult:
    rise: float
    fall: float
    gain_db: float
    settle: float
    power_w: float
    off_current: float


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


def period_average(values, samples):
    kernel = np.ones(samples) / samples
    return np.convolve(values, kernel, mode="valid")


def measure(time, columns, tone, source_amplitude, supply):
    """Gain, settling, power and off current of one enable pulse."""
    step = uniform_step(time)
    rise, fall = edges(time, columns["en"], supply)
    period = round(1 / (tone * step))
    if abs(period * step * tone - 1) > 1e-6:
        raise MeasurementError(f"the step {step:g} s does not divide the tone's period")

    # Take the last 200 periods before the fall as the settled window
    stop = int(np.searchsorted(time, fall)) - 2 * period
    start = stop - 200 * period
    if start <= int(np.searchsorted(time, rise)):
        raise MeasurementError("the enable pulse is too short for a settled window")
    window = slice(start, stop)

    # Gain from the source EMF to the load
    amplitude = tone_amplitude(columns["out"][window], step, tone)
    gain_db = 20 * np.log10(2 * amplitude / source_amplitude)

    # Bias settling, the gate averaged over one period of the tone
    averaged = period_average(columns["bias"], period)
    centre = time[: len(averaged)] + 0.5 * (period - 1) * step
    ahead = columns["bias"][time < rise]
    if ahead.size < period:
        raise MeasurementError("the run holds less than one period of the tone before the enable rises")
    before = float(np.mean(ahead[-period:]))
    final = float(np.mean(columns["bias"][window]))
    band = SETTLE_SHARE * abs(final - before)
    if band == 0:
        raise MeasurementError("the bias does not move when the enable rises")
    on = (centre >= rise) & (centre < time[stop])
    outside = np.flatnonzero(on & (np.abs(averaged - final) > band))
    settle = (centre[outside[-1]] - rise) if outside.size else 0.0
    if outside.size and centre[outside[-1]] >= time[start]:
        raise MeasurementError("the bias is still moving in the settled window")

    # Reject a slow creep across the settled window
    first = float(np.mean(columns["bias"][start:start + period]))
    last = float(np.mean(columns["bias"][stop - period:stop]))
    if abs(last - first) > 0.1 * band:
        raise MeasurementError(
            f"the bias is still moving in the settled window ({1e3 * (last - first):.3g} mV across it)")

    # Power from the supply and the reference
    drawn = -columns["supply_current"]
    power = float(np.mean(supply * drawn[window] + columns["bias_voltage"][window] * columns["bias_current"][window]))

    # Off current after the enable falls
    off = time >= fall + OFF_DELAY
    if np.count_nonzero(off) < period:
        raise MeasurementError(f"the run ends less than {OFF_DELAY * 1e9:g} ns after the enable falls")
    off_current = float(np.mean(drawn[off] + columns["bias_current"][off]))

    return EnableResult(rise, fall, gain_db, settle, power, off_current)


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
