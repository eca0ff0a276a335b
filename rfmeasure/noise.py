# Noise figure and contributors

import re
from dataclasses import dataclass, field

import numpy as np
from scipy.constants import Boltzmann

from rfmeasure import MeasurementError
from rfmeasure.grid import check_grid, interpolate_at, worst_in_band
from rfmeasure.wrdata import read_table

REFERENCE_KELVIN = 290.0
SOURCE_OHM = 50.0

# The device spectra must add up to onoise_spectrum within this fraction
COMPLETENESS_TOLERANCE = 1e-3

OUTPUT_PREFIX = "onoise_"


@dataclass
class NoiseRecord:
    """Spectral densities in V/sqrt(Hz) from ngspice's noise1 plot."""
    frequency: np.ndarray
    input_density: np.ndarray
    output_density: np.ndarray = None
    devices: dict = field(default_factory=dict)


def _device_totals(names):
    # ngspice names a device's total onoise_<device> and its parts
    # onoise_<device>_<part>, so a column is a part when another column's
    # name followed by an underscore starts it.
    return [name for name in names
            if not any(name.startswith(other + "_") for other in names if other != name)]


def read_noise(path):
    table = read_table(path)
    frequency = check_grid(table.real("frequency"), path)
    record = NoiseRecord(frequency=frequency, input_density=table.real("inoise_spectrum"))
    if table.has("onoise_spectrum"):
        record.output_density = table.real("onoise_spectrum")

    # Collect the device columns
    devices = []
    for name in dict.fromkeys(column.lower() for column in table.names):
        if name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
            continue
        if not name.startswith(OUTPUT_PREFIX):
            raise MeasurementError(f"{path}: unexpected column {name}")
        devices.append(name[len(OUTPUT_PREFIX):])
    record.devices = {name: table.real(OUTPUT_PREFIX + name) for name in _device_totals(devices)}

    # Reject negative densities
    for name, values in [("inoise_spectrum", record.input_density), *record.devices.items()]:
        if np.any(values < 0):
            raise MeasurementError(f"{path}: {name} holds a negative density")
    return record


# Noise figure

def noise_factor(input_density, source_ohm=SOURCE_OHM):
    """F from the input-referred density (V/sqrt(Hz)) of the source voltage
    in series with source_ohm, which must itself be at 290 K."""
    density = np.asarray(input_density, dtype=float)
    return density ** 2 / (4 * Boltzmann * REFERENCE_KELVIN * source_ohm)


def noise_figure_db(input_density, source_ohm=SOURCE_OHM):
    return 10 * np.log10(noise_factor(input_density, source_ohm))


def nf_max_db(record, start, stop, source_ohm=SOURCE_OHM):
    figure = noise_figure_db(record.input_density, source_ohm)
    return worst_in_band(record.frequency, figure, start, stop, np.argmax)


def nf_db_at(record, frequency, source_ohm=SOURCE_OHM):
    """NF at one frequency, interpolated on the linear noise factor."""
    factor = interpolate_at(record.frequency, noise_factor(record.input_density, source_ohm), frequency)
    return float(10 * np.log10(factor))


# Contributors

def assign_groups(names, groups):
    """Group name for each device; every device must match exactly one group."""
    patterns = {group: re.compile(pattern, re.IGNORECASE) for group, pattern in groups.items()}
    assignment = {}
    unmatched = []
    for name in names:
        matches = [group for group, pattern in patterns.items() if pattern.search(name)]
        if not matches:
            unmatched.append(name)
        elif len(matches) > 1:
            raise MeasurementError(f"device {name} matches more than one group: {', '.join(matches)}")
        else:
            assignment[name] = matches[0]
    if unmatched:
        raise MeasurementError(f"devices that match no group: {', '.join(sorted(unmatched))}")
    return assignment


def group_shares(devices, groups, total=None):
    """Each group's fraction of the output noise power.

    devices maps a device name to its output noise in V/sqrt(Hz) (noise1) or
    its integrated output noise in V (noise2). When total (onoise_spectrum or
    onoise_total) is given, the devices must account for all of it.
    """
    if not devices:
        raise MeasurementError("no device noise given")
    power = {name: np.asarray(values, dtype=float) ** 2 for name, values in devices.items()}
    device_sum = sum(power.values())
    if np.any(device_sum <= 0):
        raise MeasurementError("the devices give no output noise at some frequency")

    # Check the devices against the total
    if total is not None:
        total_power = np.asarray(total, dtype=float) ** 2
        error = np.max(np.abs(device_sum / total_power - 1))
        if error > COMPLETENESS_TOLERANCE:
            raise MeasurementError(
                f"the device spectra differ from the total output noise by up to {100 * error:.2g} %, "
                f"so a device is missing or a part was taken for a device")

    assignment = assign_groups(power, groups)
    shares = {}
    for group in groups:
        members = [power[name] for name, owner in assignment.items() if owner == group]
        shares[group] = sum(members) / device_sum if members else np.zeros_like(device_sum)
    return shares


def group_shares_at(record, groups, frequency):
    """Shares at one frequency, from device powers interpolated in frequency."""
    if record.output_density is None:
        raise MeasurementError("onoise_spectrum is missing, so the device list cannot be checked")
    devices = {name: np.sqrt(interpolate_at(record.frequency, values ** 2, frequency))
               for name, values in record.devices.items()}
    total = np.sqrt(interpolate_at(record.frequency, record.output_density ** 2, frequency))
    shares = group_shares(devices, groups, total)
    return {group: float(value) for group, value in shares.items()}


def source_kelvin(input_density, source_share, source_ohm=SOURCE_OHM):
    """Noise temperature of the source resistor implied by F and its share.

    The source noise reaches the output exactly as the source voltage does, so
    its share is T_source / (290 K * F).
    """
    return REFERENCE_KELVIN * noise_factor(input_density, source_ohm) * np.asarray(source_share)
