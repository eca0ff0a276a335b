# Compression and UWB pulse records from the model

import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "lna.sv"
CORNER_WRAPPER = ROOT / "model" / "lna_corner.sv"
P1DB_BENCH = ROOT / "model" / "p1db_tb.sv"
PULSE_BENCH = ROOT / "model" / "pulse_tb.sv"

PARAMETER = re.compile(r"^\s*localparam\s+real\s+(\w+)\s*=\s*([^;]+);")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
POINT = re.compile(r"^point (\S+) (\S+) (\S+) (\S+)$")

SAMPLE_RATE_HZ = 4.224e9
Z0_OHM = 50.0
SUB_BAND_HZ = 528e6
CENTRES_MHZ = {1: 3432, 2: 3960, 3: 4488}

# Pulse of band group 1: Gaussian, centred at 3960 MHz, 10 dB down at 3168 and 4752 MHz
PULSE_SAMPLES = 8192
PULSE_HALF_WIDTH_HZ = 792e6
PULSE_PEAK_DBM = -40.0

# Agreement asked of the model on the pulse, as in its own testbench
DELAY_TOLERANCE_PS = 1.0
GAIN_TOLERANCE_DB = 0.02

SIMULATION_TIMEOUT = 600


class RecordError(Exception):
    pass


def progress(message):
    print(message, flush=True)


def parameter_file(folder, corner):
    """FOLDER/CORNER/lna_corner.svh as the model bench writes it, or FOLDER/lna_corner_CORNER.svh."""
    for path in (folder / corner / "lna_corner.svh", folder / f"lna_corner_{corner}.svh"):
        if path.is_file():
            return path
    raise RecordError(f"no parameter file for {corner} in {folder}")


def read_parameters(path):
    values = {}
    comments = []
    for line in path.read_text().splitlines():
        if line.startswith("//"):
            comments.append(line[2:].strip())
            continue
        match = PARAMETER.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RecordError(f"{path}: {match.group(1)} is not a number: {match.group(2)}") from None
        elif line.strip():
            raise RecordError(f"{path}: unreadable line: {line}")
    if not comments:
        raise RecordError(f"{path} does not say which run wrote it")
    return values, comments


def run(command, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=SIMULATION_TIMEOUT)
    except FileNotFoundError:
        raise RecordError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise RecordError(f"{' '.join(command)} timed out after {SIMULATION_TIMEOUT} s") from None
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise RecordError(f"{Path(command[0]).name} exited with {result.returncode}: {' | '.join(tail)}")
    return result.stdout


def build(work, parameters, bench):
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(parameters, work / "lna_corner.svh")
    program = work / f"{bench.stem}.vvp"
    run(["iverilog", "-g2012", "-I", str(work), "-o", str(program), str(MODEL), str(CORNER_WRAPPER), str(bench)], ROOT)
    return program


def amplitude_of(dbm):
    return math.sqrt(2 * Z0_OHM * 1e-3 * 10 ** (dbm / 10))


# Compression

def measure_p1db(work, parameters):
    program = build(work, parameters, P1DB_BENCH)
    output = run(["vvp", "-n", str(program)], ROOT)
    points = [tuple(float(value) for value in match.groups()) for match in map(POINT.match, output.splitlines())
              if match]
    figures = {match.group(1): float(match.group(2)) for match in map(FIGURE.match, output.splitlines()) if match}
    if not points:
        raise RecordError("the sweep printed no points")
    if "input_p1db_dbm" not in figures:
        raise RecordError(f"no 1 dB compression up to {points[-1][0]:g} dBm")
    return figures, points


def p1db_record(corners, found):
    lines = ["Summary", "", f"{'corner':<10}{'gain (dB)':>12}{'input P1dB (dBm)':>19}{'output P1dB (dBm)':>20}"
             f"{'IIP3_DBM':>11}"]
    for corner in corners:
        result = found[corner]
        if isinstance(result, RecordError):
            lines.append(f"{corner:<10}failed: {result}")
            continue
        figures, _, values = result
        lines.append(f"{corner:<10}{figures['small_signal_gain_db']:>12.2f}{figures['input_p1db_dbm']:>19.2f}"
                     f"{figures['output_p1db_dbm']:>20.2f}{values['IIP3_DBM']:>11.2f}")
    for corner in corners:
        result = found[corner]
        if isinstance(result, RecordError):
            continue
        _, points, _ = result
        lines += ["", f"Sweep at {corner}", "",
                  f"{'Pin (dBm)':>10}{'Pout (dBm)':>12}{'gain (dB)':>11}{'compression (dB)':>18}"]
        lines += [f"{pin:>10.1f}{pout:>12.3f}{gain:>11.3f}{compression:>18.3f}"
                  for pin, pout, gain, compression in points]
    return lines


# UWB pulse

def pulse_slices():
    """The pulse, and its three sub-band slices, each at complex baseband around its own centre."""
    index = np.arange(PULSE_SAMPLES)
    time = (index - PULSE_SAMPLES // 2) / SAMPLE_RATE_HZ

    # |X(f)|^2 = exp(-f^2 / s^2) is 10 dB down at s sqrt(ln 10) = 792 MHz, and sigma_t = 1 / (2 pi s)
    spread_hz = PULSE_HALF_WIDTH_HZ / math.sqrt(math.log(10))
    sigma_s = 1 / (2 * math.pi * spread_hz)
    pulse = amplitude_of(PULSE_PEAK_DBM) * np.exp(-time ** 2 / (2 * sigma_s ** 2))

    # Cut the spectrum into 528 MHz slices and move each slice's centre to 0 Hz
    # The shift of 528 MHz is exactly 1024 bins, so each slice stays periodic in the record.
    spectrum = np.fft.fft(pulse)
    frequency = np.fft.fftfreq(PULSE_SAMPLES, 1 / SAMPLE_RATE_HZ)
    shift_bins = round(SUB_BAND_HZ * PULSE_SAMPLES / SAMPLE_RATE_HZ)
    slices = {}
    for n in (1, 2, 3):
        offset = (n - 2) * SUB_BAND_HZ
        mask = (frequency >= offset - SUB_BAND_HZ / 2) & (frequency < offset + SUB_BAND_HZ / 2)
        slices[n] = np.fft.ifft(np.roll(spectrum * mask, -(n - 2) * shift_bins))
    return pulse, slices, sigma_s


def upconvert(values, n):
    shift = np.exp(2j * np.pi * (n - 2) * SUB_BAND_HZ * np.arange(PULSE_SAMPLES) / SAMPLE_RATE_HZ)
    return values * shift


def centroid_ps(values):
    power = np.abs(values) ** 2
    return float(np.sum(np.arange(values.size) * power) / np.sum(power) / SAMPLE_RATE_HZ * 1e12)


def write_stream(path, slices, scale):
    # Play each slice twice and keep the second pass, so that the model's history holds the slice's own tail
    with path.open("w") as stream:
        for n in (1, 2, 3):
            for value in np.concatenate([slices[n], slices[n]]) * scale:
                stream.write(f"{n} {value.real:.17e} {value.imag:.17e}\n")


def read_stream(path):
    values = np.loadtxt(path, ndmin=2)
    if values.shape != (6 * PULSE_SAMPLES, 2):
        raise RecordError(f"{path} holds {values.shape[0]} samples, not {6 * PULSE_SAMPLES}")
    samples = values[:, 0] + 1j * values[:, 1]
    return {n: samples[(2 * n - 1) * PULSE_SAMPLES:2 * n * PULSE_SAMPLES] for n in (1, 2, 3)}


def measure_pulse(work, parameters, values):
    program = build(work, parameters, PULSE_BENCH)
    _, slices, _ = pulse_slices()

    # Subtract a run with no input and the same seed, so that the centroids see the pulse alone
    # The model's noise over the 2 us record carries more energy than the pulse itself.
    outputs = {}
    for name, scale in (("pulse", 1.0), ("quiet", 0.0)):
        stream = work / f"{name}_in.txt"
        write_stream(stream, slices, scale)
        run(["vvp", "-n", str(program), f"+input={stream}", f"+output={work / f'{name}_out.txt'}"], ROOT)
        outputs[name] = read_stream(work / f"{name}_out.txt")

    rows = []
    recombined_in = np.zeros(PULSE_SAMPLES, dtype=complex)
    recombined_out = np.zeros(PULSE_SAMPLES, dtype=complex)
    for n in (1, 2, 3):
        response = outputs["pulse"][n] - outputs["quiet"][n]
        delay_ps = centroid_ps(response) - centroid_ps(slices[n])
        gain_db = 10 * math.log10(np.sum(np.abs(response) ** 2) / np.sum(np.abs(slices[n]) ** 2))
        rows.append((n, values[f"DELAY_PS_{n}"], delay_ps, values[f"GAIN_DB_{n}"], gain_db))
        recombined_in += upconvert(slices[n], n)
        recombined_out += upconvert(response, n)
    return rows, centroid_ps(recombined_out) - centroid_ps(recombined_in)


def pulse_record(corners, found):
    _, _, sigma_s = pulse_slices()
    lines = [f"The pulse has a Gaussian envelope (sigma {sigma_s * 1e9:.3f} ns, peak {PULSE_PEAK_DBM:g} dBm) "
             "centred at 3960 MHz,",
             "10 dB down at 3168 and 4752 MHz. Its spectrum is cut into the three 528 MHz sub-bands (the skirts",
             "outside 3168 to 4752 MHz are dropped), and each slice is run through the model at its sub-band.",
             "The model's noise is taken out by subtracting a run with no input and the same seed. Delay is",
             "the centroid of |out|^2 less that of |in|^2, and gain is the ratio of their energies.",
             "The recombined pulse is the three outputs moved back to their centres and added, against the",
             f"three inputs added alike. Rows that differ from DELAY_PS_n by more than {DELAY_TOLERANCE_PS:g} ps or from",
             f"GAIN_DB_n by more than {GAIN_TOLERANCE_DB:g} dB are marked as a miss.", "",
             f"{'corner':<10}{'sub-band':>9}{'centre (MHz)':>14}{'DELAY_PS':>10}{'pulse delay (ps)':>18}"
             f"{'GAIN_DB':>9}{'pulse gain (dB)':>17}  result"]
    misses = 0
    for corner in corners:
        result = found[corner]
        if isinstance(result, RecordError):
            lines.append(f"{corner:<10}failed: {result}")
            continue
        rows, _ = result
        for n, delay_expected, delay_ps, gain_expected, gain_db in rows:
            agrees = (abs(delay_ps - delay_expected) <= DELAY_TOLERANCE_PS
                      and abs(gain_db - gain_expected) <= GAIN_TOLERANCE_DB)
            misses += not agrees
            lines.append(f"{corner:<10}{n:>9}{CENTRES_MHZ[n]:>14}{delay_expected:>10.2f}{delay_ps:>18.2f}"
                         f"{gain_expected:>9.2f}{gain_db:>17.3f}  {'agrees' if agrees else 'miss'}")
    lines += ["", f"{'corner':<10}{'recombined pulse delay (ps)':>28}"]
    for corner in corners:
        result = found[corner]
        if not isinstance(result, RecordError):
            lines.append(f"{corner:<10}{result[1]:>28.2f}")
    return lines, misses


def main():
    parser = argparse.ArgumentParser(description="Write a record of the model at each corner's parameters.")
    parser.add_argument("record", choices=["p1db", "pulse"])
    parser.add_argument("--params", type=Path, required=True,
                        help="folder of CORNER/lna_corner.svh or lna_corner_CORNER.svh files")
    parser.add_argument("--corners", required=True, help="corners, with spaces or commas between them")
    parser.add_argument("--out", type=Path, required=True, help="record to write")
    parser.add_argument("--work", type=Path, required=True, help="folder for the runs")
    arguments = parser.parse_args()
    corners = arguments.corners.replace(",", " ").split()
    if not corners:
        raise SystemExit("error: no corners")

    # Run every corner, keeping failures for the record
    found = {}
    sources = []
    for corner in corners:
        progress(f"== {arguments.record}, {corner}")
        try:
            path = parameter_file(arguments.params, corner)
            values, comments = read_parameters(path)
            sources.append(f"  {corner}: {path}, which says: {comments[0]}")
            work = arguments.work / arguments.record / corner
            if arguments.record == "p1db":
                figures, points = measure_p1db(work, path)
                found[corner] = (figures, points, values)
                progress(f"input P1dB {figures['input_p1db_dbm']:.2f} dBm, "
                         f"output P1dB {figures['output_p1db_dbm']:.2f} dBm")
            else:
                found[corner] = measure_pulse(work, path, values)
                for n, _, delay_ps, _, gain_db in found[corner][0]:
                    progress(f"sub-band {n}: delay {delay_ps:.2f} ps, gain {gain_db:.3f} dB")
        except RecordError as error:
            progress(f"error: {error}")
            sources.append(f"  {corner}: {error}")
            found[corner] = error

    # Write the record, failures included
    title = {"p1db": "Compression of the masthead-lna model at 4 GHz",
             "pulse": "UWB pulse through the masthead-lna model"}[arguments.record]
    lines = [title, "",
             f"Generated by `make {arguments.record}` (scripts/records_model.py) from the SystemVerilog model",
             "model/lna.sv in Icarus Verilog; do not edit. Every figure is from the model, at the parameters of",
             "each corner:"] + sources + [""]
    misses = 0
    if arguments.record == "p1db":
        lines.append("The tone is at 4 GHz (sub-band 2, +40 MHz) and steps by 1 dB from -40 dBm until the gain is more")
        lines += ["than 1 dB below its value at -40 dBm. P1dB is interpolated between the last two steps.", ""]
        lines += p1db_record(corners, found)
    else:
        body, misses = pulse_record(corners, found)
        lines += body
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text("\n".join(lines) + "\n")
    progress(f"wrote {arguments.out}")

    failed = [corner for corner in corners if isinstance(found[corner], RecordError)]
    if failed or misses:
        progress(f"error: {len(failed)} corners failed and {misses} rows missed")
        sys.exit(1)


if __name__ == "__main__":
    main()
