# Noise figure and contributors

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.constants import Boltzmann

from rfmeasure import MeasurementError, netlist
from rfmeasure.grid import check_grid, interpolate_at, worst_in_band

REFERENCE_KELVIN = 290.0
SOURCE_OHM = 50.0

# The device spectra must add up to onoise_spectrum within this fraction
COMPLETENESS_TOLERANCE = 1e-3

OUTPUT_PREFIX = "onoise_"
NOISE_PLOT = "Noise Spectral Density Curves"


@dataclass
class NoiseRecord:
    """Spectral densities in V/sqrt(Hz) from ngspice's noise1 plot."""
    frequency: np.ndarray
    input_density: np.ndarray
    output_density: np.ndarray = None
    devices: dict = field(default_factory=dict)


def read_raw(path):
    """Plot name, variable names and values (points by variables) of an
    ASCII raw file that holds one real plot."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    lines = path.read_text().split("\n")
    if not any(line.strip() for line in lines):
        raise MeasurementError(f"{path}: file is empty")

    # Read the header
    header = {}
    number = 0
    while number < len(lines) and lines[number].strip() != "Variables:":
        key, colon, value = lines[number].partition(":")
        if colon:
            header[key.strip()] = value.strip()
        elif lines[number].strip():
            raise MeasurementError(f"{path}:{number + 1}: not a header line: {lines[number].strip()}")
        number += 1
    if number == len(lines):
        raise MeasurementError(f"{path}: no Variables section, so this is not an ngspice raw file")
    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in header:
            raise MeasurementError(f"{path}: header has no {key} line")
    if header["Flags"].split() != ["real"]:
        raise MeasurementError(f"{path}: flags are {header['Flags']}, but a real plot is expected")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except ValueError:
        raise MeasurementError(f"{path}: variable or point count is not a whole number") from None
    if count < 1 or points < 1:
        raise MeasurementError(f"{path}: {count} variables and {points} points")

    # Read the names, which are tab-separated and may hold spaces
    names = []
    for index in range(count):
        number += 1
        fields = lines[number].split("\t") if number < len(lines) else []
        if len(fields) < 4 or fields[0].strip() or fields[1] != str(index) or not fields[2]:
            raise MeasurementError(f"{path}:{number + 1}: expected variable {index} as tab, index, tab, name, "
                                   f"tab, type")
        names.append(fields[2])
    number += 1
    if number < len(lines) and lines[number].strip() == "Binary:":
        raise MeasurementError(f"{path}: binary raw file (set filetype=ascii before write)")
    if number >= len(lines) or lines[number].strip() != "Values:":
        raise MeasurementError(f"{path}:{number + 1}: expected Values: after {count} variables")

    # Read the values, each point starting with its index
    tokens = [(row + 1, line.split()) for row, line in enumerate(lines[number + 1:], start=number + 1)]
    tokens = [(row, fields) for row, fields in tokens if fields]
    if len(tokens) != count * points:
        raise MeasurementError(f"{path}: {len(tokens)} value lines, but {points} points of {count} "
                               f"variables need {count * points}")
    values = np.empty((points, count))
    for position, (row, fields) in enumerate(tokens):
        point, variable = divmod(position, count)
        expected = 2 if variable == 0 else 1
        if len(fields) != expected or (variable == 0 and fields[0] != str(point)):
            raise MeasurementError(f"{path}:{row}: expected {'the point index and ' if variable == 0 else ''}"
                                   f"one value of {names[variable]} at point {point}")
        try:
            value = float(fields[-1])
        except ValueError:
            raise MeasurementError(f"{path}:{row}: {fields[-1]} is not a number") from None
        if not np.isfinite(value):
            raise MeasurementError(f"{path}:{row}: {names[variable]} is {value} at point {point}")
        values[point, variable] = value
    return header["Plotname"], names, values


def _device_totals(names):
    # ngspice names a device's total onoise_<device> and each of its parts
    # onoise_<device>_<part>. A part name never holds a dot, so a flattened
    # device name that extends another device's name is kept as a device.
    known = set(names)

    def is_part(name):
        return any(name[:cut] in known and "." not in name[cut + 1:]
                   for cut in range(len(name)) if name[cut] == "_")
    return [name for name in names if not is_part(name)]


def read_noise(path):
    """NoiseRecord from an ASCII raw file of the noise1 plot with per-device spectra."""
    plot, names, values = read_raw(path)
    if plot != NOISE_PLOT:
        raise MeasurementError(f"{path}: plot is {plot}, not {NOISE_PLOT} (write from noise1)")
    if names[0].lower() != "frequency":
        raise MeasurementError(f"{path}: the first variable is {names[0]}, not frequency")

    # Group the columns by name, since ngspice repeats some part names
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name.lower(), []).append(index)
    for required in ("inoise_spectrum", "onoise_spectrum"):
        if required not in columns:
            raise MeasurementError(f"{path}: no variable {required}")
    unexpected = [name for name in columns
                  if name not in ("frequency", "inoise_spectrum") and not name.startswith(OUTPUT_PREFIX)]
    if unexpected:
        raise MeasurementError(f"{path}: unexpected variable {unexpected[0]}")

    def column(name):
        found = columns[name]
        if any(not np.array_equal(values[:, index], values[:, found[0]]) for index in found[1:]):
            raise MeasurementError(f"{path}: {name} appears more than once with different values")
        return values[:, found[0]].copy()

    frequency = check_grid(column("frequency"), path)
    record = NoiseRecord(frequency=frequency, input_density=column("inoise_spectrum"),
                         output_density=column("onoise_spectrum"))

    # Keep the device totals
    devices = [name[len(OUTPUT_PREFIX):] for name in columns
               if name.startswith(OUTPUT_PREFIX) and name != "onoise_spectrum"]
    record.devices = {name: column(OUTPUT_PREFIX + name) for name in _device_totals(devices)}

    # Reject negative densities
    for name, density in [("inoise_spectrum", record.input_density), ("onoise_spectrum", record.output_density),
                          *record.devices.items()]:
        if np.any(density < 0):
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

def assign_groups(names, groups, placed=None):
    """Group name for each device; every device must match exactly one group.

    placed maps devices already given a group by other means (their nets in
    an extracted netlist) to that group, which counts as one match.
    """
    patterns = {group: re.compile(pattern, re.IGNORECASE) for group, pattern in groups.items()}
    placed = placed or {}
    strangers = sorted(set(placed.values()) - set(groups))
    if strangers:
        raise MeasurementError(f"devices were placed in unknown groups: {', '.join(strangers)}")
    assignment = {}
    unmatched = []
    for name in names:
        matches = [group for group, pattern in patterns.items() if pattern.search(name)]
        if name in placed:
            matches.append(placed[name])
        if not matches:
            unmatched.append(name)
        elif len(matches) > 1:
            raise MeasurementError(f"device {name} matches more than one group: {', '.join(matches)}")
        else:
            assignment[name] = matches[0]
    if unmatched:
        raise MeasurementError(f"devices that match no group: {', '.join(sorted(unmatched))}")
    return assignment


def group_shares(devices, groups, total=None, placed=None):
    """Each group's fraction of the output noise power.

    devices maps a device name to its output noise in V/sqrt(Hz) (noise1) or
    its integrated output noise in V (noise2). When total (onoise_spectrum or
    onoise_total) is given, the devices must account for all of it. placed is
    as for assign_groups.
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

    assignment = assign_groups(power, groups, placed)
    shares = {}
    for group in groups:
        members = [power[name] for name, owner in assignment.items() if owner == group]
        shares[group] = sum(members) / device_sum if members else np.zeros_like(device_sum)
    return shares


def group_shares_at(record, groups, frequency, placed=None):
    """Shares at one frequency, from device powers interpolated in frequency."""
    if record.output_density is None:
        raise MeasurementError("onoise_spectrum is missing, so the device list cannot be checked")
    devices = {name: np.sqrt(interpolate_at(record.frequency, values ** 2, frequency))
               for name, values in record.devices.items()}
    total = np.sqrt(interpolate_at(record.frequency, record.output_density ** 2, frequency))
    shares = group_shares(devices, groups, total, placed)
    return {group: float(value) for group, value in shares.items()}


def source_kelvin(input_density, source_share, source_ohm=SOURCE_OHM):
    """Noise temperature of the source resistor implied by F and its share.

    The source noise reaches the output exactly as the source voltage does, so
    its share is T_source / (290 K * F).
    """
    return REFERENCE_KELVIN * noise_factor(input_density, source_ohm) * np.asarray(source_share)


def place_by_nets(names, pattern, cells, cell, rules):
    """Groups of the devices of a flat extracted cell, from the nets of their instances.

    pattern is searched in each device name, and its first group gives the
    instance in cell (read from the SPICE file cells) that holds the device.
    Names that pattern does not match are left out.
    """
    instances = {}
    for name in names:
        match = re.search(pattern, name, re.IGNORECASE)
        if match:
            instances[name] = match[1].lower()
    if not instances:
        return {}
    _, lines = netlist.read_subcircuit(cells, cell)
    missing = sorted(set(instances.values()) - set(lines))
    if missing:
        raise MeasurementError(f"{cells}: {cell} has no instance {', '.join(missing)}")
    groups = netlist.assign_instances([lines[name] for name in sorted(set(instances.values()))], rules)
    return {name: groups[instance] for name, instance in instances.items()}
