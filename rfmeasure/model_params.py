# Model parameters from transistor runs

import math
import re
from dataclasses import dataclass

import numpy as np

from rfmeasure import MeasurementError
from rfmeasure.enable import settling
from rfmeasure.grid import EDGE_TOLERANCE, check_grid, interpolate_at

# Sub-band centres of band group 1
CENTRES = {1: 3.432e9, 2: 3.96e9, 3: 4.488e9}

# Frequency of the figure that the model is held to
CHECK_FREQUENCY = 4e9

# Every parameter of the corner file, in its order, with the model's default
DEFAULTS = {
    "GAIN_DB_1": 0.0, "GAIN_DB_2": 0.0, "GAIN_DB_3": 0.0,
    "PHASE_DEG_1": 0.0, "PHASE_DEG_2": 0.0, "PHASE_DEG_3": 0.0,
    "DELAY_PS_1": 0.0, "DELAY_PS_2": 0.0, "DELAY_PS_3": 0.0,
    "NF_DB_1": 0.0, "NF_DB_2": 0.0, "NF_DB_3": 0.0,
    "IIP3_DBM": 100.0,
    "ENABLE_DELAY_NS": 0.0,
    "ENABLE_TAU_NS": 0.0,
}
SMALL_SIGNAL = [name for name in DEFAULTS if name.split("_")[0] in ("GAIN", "PHASE", "DELAY")]

# Figure line of the testbench, which a check line never matches
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


@dataclass(frozen=True)
class SubBand:
    gain_db: float
    phase_deg: float
    delay_ps: float


@dataclass(frozen=True)
class EnableTiming:
    rise: float
    before: float
    half_time: float
    settle: float
    tau: float
    delay: float


# Small-signal figures

def grid_index(frequency, at):
    """Index of the sweep point at a frequency, which must be on the grid."""
    index = int(np.argmin(np.abs(frequency - at)))
    if abs(frequency[index] - at) > EDGE_TOLERANCE * at:
        raise MeasurementError(f"the sweep has no point at {at / 1e6:g} MHz")
    return index


def group_delay(frequency, s21, at):
    """-dphi/domega at a grid point, a central difference of the unwrapped phase."""
    frequency = check_grid(frequency, "S21 sweep")
    s21 = np.asarray(s21, dtype=complex)
    if s21.shape != frequency.shape:
        raise MeasurementError("S21 and frequency differ in length")
    index = grid_index(frequency, at)
    if index == 0 or index == frequency.size - 1:
        raise MeasurementError(f"{at / 1e6:g} MHz is an end of the sweep, so it has no central difference")
    if np.any(s21 == 0):
        raise MeasurementError("S21 is zero, so it has no phase")
    phase = np.unwrap(np.angle(s21))
    span = frequency[index + 1] - frequency[index - 1]
    return float(-(phase[index + 1] - phase[index - 1]) / (2 * np.pi * span))


def sub_band(frequency, s21, centre):
    """Gain, phase and group delay of S21 at a sub-band centre."""
    frequency = check_grid(frequency, "S21 sweep")
    value = complex(s21[grid_index(frequency, centre)])
    if value == 0:
        raise MeasurementError(f"S21 is zero at {centre / 1e6:g} MHz")
    return SubBand(gain_db=float(20 * np.log10(abs(value))),
                   phase_deg=float(np.degrees(np.angle(value))),
                   delay_ps=1e12 * group_delay(frequency, s21, centre))


def s21_db_at(frequency, s21, at):
    """|S21| in dB at one frequency, interpolated on the linear magnitude."""
    frequency = check_grid(frequency, "S21 sweep")
    magnitude = float(interpolate_at(frequency, np.abs(np.asarray(s21)), at))
    if not magnitude > 0:
        raise MeasurementError(f"|S21| is {magnitude:g} at {at / 1e6:g} MHz")
    return 20 * math.log10(magnitude)


# Enable

def enable_constants(half_time, settle):
    """Dead time and time constant of a first-order response that passes 50 %
    at half_time and stays within 1 % from settle, both after the enable rises."""
    if not settle > half_time > 0:
        raise MeasurementError(
            f"the bias settles at {settle * 1e9:.4g} ns, not after its 50 % time of {half_time * 1e9:.4g} ns")
    tau = (settle - half_time) / math.log(50)
    return tau, max(0.0, half_time - tau * math.log(2))


def enable_timing(time, enable, bias, supply, enabled_bias):
    """50 % and 1 % settling times of the bias after the enable rises, and
    the model's dead time and time constant fitted to them."""
    time = np.asarray(time, dtype=float)
    enable = np.asarray(enable, dtype=float)
    bias = np.asarray(bias, dtype=float)

    # Find the enable's rise
    high = enable > 0.5 * supply
    rising = np.flatnonzero(~high[:-1] & high[1:])
    if high[0] or rising.size != 1 or float(np.max(enable)) < 0.9 * supply:
        raise MeasurementError("the enable must start low and rise once to the supply")
    rise = float(time[rising[0] + 1])

    # Settle as the function bench does, to 1 % of the step
    before, settle = settling(time, bias, rise, float(time[-1]), enabled_bias)
    step = enabled_bias - before
    after = time >= rise

    # First pass of half the step, interpolated
    progress = (bias - before) / step
    crossing = np.flatnonzero(after[1:] & (progress[:-1] < 0.5) & (progress[1:] >= 0.5))
    if crossing.size == 0:
        raise MeasurementError("the bias never passes half its step after the enable rises")
    index = crossing[0]
    share = (0.5 - progress[index]) / (progress[index + 1] - progress[index])
    half_time = float(time[index] + share * (time[index + 1] - time[index]) - rise)

    tau, delay = enable_constants(half_time, settle)
    return EnableTiming(rise, before, half_time, settle, tau, delay)


# Corner file

def parameter_file(values, generator, corner, source, measured=None):
    """Text of lna_corner.svh. Parameters outside measured are written at their defaults."""
    measured = list(DEFAULTS) if measured is None else list(measured)
    unknown = [name for name in list(values) + measured if name not in DEFAULTS]
    if unknown:
        raise MeasurementError(f"{unknown[0]} is not a parameter of the model")
    missing = [name for name in measured if name not in values]
    if missing:
        raise MeasurementError(f"no value for {missing[0]}")

    def line(name, value):
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is {value}")
        return f"localparam real {name} = {value:.7g};"

    lines = [f"// Generated by {generator} from ngspice runs of the {source} at corner {corner}; do not edit"]
    lines += [line(name, float(values[name])) for name in DEFAULTS if name in measured]
    rest = [name for name in DEFAULTS if name not in measured]
    if rest:
        lines.append("// Not measured in this run, so left at the model's defaults")
        lines += [line(name, DEFAULTS[name]) for name in rest]
    return "\n".join(lines) + "\n"


def read_parameter_file(text):
    """Values of a corner file, which must hold every parameter once."""
    values = {}
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("//"):
            continue
        match = re.fullmatch(r"localparam real ([A-Z0-9_]+) = (\S+);", stripped)
        if not match:
            raise MeasurementError(f"line {number}: not a parameter line: {stripped}")
        name, value = match.groups()
        if name not in DEFAULTS or name in values:
            raise MeasurementError(f"line {number}: {name} is unknown or repeated")
        values[name] = float(value)
    missing = [name for name in DEFAULTS if name not in values]
    if missing:
        raise MeasurementError(f"no line for {missing[0]}")
    return values


# Testbench output

def read_figures(text, required):
    """Figures of the testbench's stdout, which must hold each required name once."""
    figures = {}
    for number, raw in enumerate(text.splitlines(), start=1):
        if " = " not in raw:
            continue
        match = FIGURE_LINE.match(raw)
        if not match:
            raise MeasurementError(f"testbench line {number} is not 'name = number': {raw.strip()}")
        name, token = match.groups()
        try:
            value = float(token)
        except ValueError:
            raise MeasurementError(f"testbench line {number}: {token} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"testbench line {number}: {name} is {value}")
        if name in figures:
            raise MeasurementError(f"testbench prints {name} twice")
        figures[name] = value
    missing = [name for name in required if name not in figures]
    if missing:
        raise MeasurementError(f"the testbench printed no {', '.join(missing)}")
    return figures


def error_db(model_db, transistor_db):
    """Model against transistors, as a magnitude, so that it cannot pass by its sign."""
    return abs(model_db - transistor_db)
