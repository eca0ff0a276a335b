# Model testbench tests

import importlib.util
import math
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "model" / "lna.sv"
TESTBENCH = ROOT / "model" / "lna_tb.sv"
CORNER_WRAPPER = ROOT / "model" / "lna_corner.sv"
TYPICAL = CASES / "lna_corner_typical.svh"

FIGURE = re.compile(r"^(\w+) = (\S+)$")
CHECK = re.compile(r"^check (\w+): model (\S+), expected (\S+), tolerance (\S+), (pass|FAIL)$")
PARAMETER = re.compile(r"^\s*localparam\s+real\s+(\w+)\s*=\s*([^;]+);")

SMALL_SIGNAL_FIGURES = {"gain_db_1", "gain_db_2", "gain_db_3", "delay_ps_1", "delay_ps_2", "delay_ps_3",
                        "s21_4ghz_db", "tb_failures"}
FULL_FIGURES = SMALL_SIGNAL_FIGURES | {"nf_db_1", "nf_db_2", "nf_db_3", "iip3_dbm", "settle_ns"}

# The full mode must run in about 20 s, since CI runs it at four corners. The tests hold it to
# three times that, so that a loaded machine does not fail them, and print the time.
FULL_SECONDS = 60.0


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def read_parameters(path):
    return {match.group(1): float(match.group(2)) for match in map(PARAMETER.match, path.read_text().splitlines())
            if match}


def compile_bench(folder, parameters, model=MODEL, sources=(CORNER_WRAPPER, TESTBENCH)):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(parameters, folder / "lna_corner.svh")
    program = folder / "lna_tb.vvp"
    command = [tool("iverilog"), "-g2012", "-I", str(folder), "-o", str(program), str(model)]
    command += [str(source) for source in sources]
    print(" ".join(command))
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120), program


def simulate(program, *plusargs):
    command = [tool("vvp"), "-n", str(program), *plusargs]
    print(" ".join(command))
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    seconds = time.monotonic() - start
    print(f"vvp took {seconds:.1f} s and exited with {result.returncode}")
    return result, seconds


def figures_of(output):
    return {match.group(1): float(match.group(2)) for match in map(FIGURE.match, output.splitlines()) if match}


def checks_of(output):
    found = {}
    for line in output.splitlines():
        if line.startswith("check "):
            match = CHECK.match(line)
            assert match, f"unparsed check line: {line}"
            found[match.group(1)] = match.group(5)
    return found


def run_bench(folder, parameters, *plusargs, model=MODEL):
    compiled, program = compile_bench(folder, parameters, model)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    result, seconds = simulate(program, *plusargs)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout, seconds


@pytest.fixture(scope="module")
def full_run(tmp_path_factory):
    print("full mode on the typical test parameters")
    return run_bench(tmp_path_factory.mktemp("full"), TYPICAL)


@pytest.fixture(scope="module")
def small_signal_run(tmp_path_factory):
    print("small-signal mode on the typical test parameters")
    return run_bench(tmp_path_factory.mktemp("small"), TYPICAL, "+small_signal")


def assert_small_signal(figures, parameters):
    for n in (1, 2, 3):
        assert figures[f"gain_db_{n}"] == pytest.approx(parameters[f"GAIN_DB_{n}"], abs=0.02)
        assert figures[f"delay_ps_{n}"] == pytest.approx(parameters[f"DELAY_PS_{n}"], abs=1.0)
    assert figures["s21_4ghz_db"] == pytest.approx(parameters["GAIN_DB_2"], abs=0.02)


# Known parameters

def test_full_mode(full_run):
    output, seconds = full_run
    figures = figures_of(output)
    parameters = read_parameters(TYPICAL)
    print("figures: " + ", ".join(f"{name} {value:g}" for name, value in figures.items()))

    assert set(figures) == FULL_FIGURES
    assert figures["tb_failures"] == 0
    checks = checks_of(output)
    assert set(checks.values()) == {"pass"}
    assert {"disabled_output", "phase_deg_1", "phase_deg_2", "phase_deg_3"} <= set(checks)

    assert_small_signal(figures, parameters)
    for n in (1, 2, 3):
        assert figures[f"nf_db_{n}"] == pytest.approx(parameters[f"NF_DB_{n}"], abs=0.2)
    assert figures["iip3_dbm"] == pytest.approx(parameters["IIP3_DBM"], abs=0.25)

    # 20 ns + 80 ns ln(100) = 388.41 ns
    settle = parameters["ENABLE_DELAY_NS"] + parameters["ENABLE_TAU_NS"] * math.log(100)
    assert settle == pytest.approx(388.41, abs=0.01)
    assert figures["settle_ns"] == pytest.approx(settle, abs=0.25)
    assert seconds < FULL_SECONDS


def test_small_signal_mode(small_signal_run, full_run):
    output, seconds = small_signal_run
    figures = figures_of(output)
    print("figures: " + ", ".join(f"{name} {value:g}" for name, value in figures.items()))

    assert set(figures) == SMALL_SIGNAL_FIGURES
    assert figures["tb_failures"] == 0
    assert set(checks_of(output).values()) == {"pass"}
    assert_small_signal(figures, read_parameters(TYPICAL))
    assert seconds < full_run[1]


def test_checks_match_figures(full_run):
    print("every figure but tb_failures has a check line of the same name")
    output, _ = full_run
    assert set(figures_of(output)) - {"tb_failures"} <= set(checks_of(output))
    assert all(" = " not in line for line in output.splitlines() if line.startswith("check "))


# Cases that must fail

def test_nan_parameter(tmp_path):
    print("a sub-band 2 gain of 0.0 / 0.0 must stop vvp with an error")
    compiled, program = compile_bench(tmp_path, CASES / "lna_corner_nan.svh")
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    result, _ = simulate(program)
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr
    assert re.search(r"output is -?nan", result.stdout + result.stderr)
    assert "tb_failures" not in result.stdout


def test_silent_sub_band(tmp_path):
    print("a sub-band 1 gain of -1e6 dB gives exactly zero, which must stop vvp with an error")
    parameters = tmp_path / "silent.svh"
    parameters.write_text(TYPICAL.read_text().replace("GAIN_DB_1 = 13.9;", "GAIN_DB_1 = -1.0e6;"))
    assert parameters.read_text() != TYPICAL.read_text()
    compiled, program = compile_bench(tmp_path / "run", parameters)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    result, _ = simulate(program, "+small_signal")
    assert result.returncode != 0
    assert "output stuck at zero while enabled" in result.stdout + result.stderr
    assert "tb_failures" not in result.stdout


@pytest.mark.parametrize("change", ["nan text", "missing line"])
def test_unusable_parameter_file(tmp_path, change):
    print(f"parameter file with {change} must not compile")
    text = TYPICAL.read_text()
    if change == "nan text":
        text = text.replace("GAIN_DB_2 = 13.4;", "GAIN_DB_2 = nan;")
    else:
        text = text.replace("localparam real ENABLE_TAU_NS = 80.0;\n", "")
    assert text != TYPICAL.read_text()
    parameters = tmp_path / "changed.svh"
    parameters.write_text(text)
    compiled, _ = compile_bench(tmp_path / "run", parameters)
    assert compiled.returncode != 0


def test_model_without_delay(tmp_path):
    print("a model copy that drops the group delay must fail the delay checks")
    copy = tmp_path / "copy"
    (copy / "model").mkdir(parents=True)
    shutil.copy(MODEL, copy / "model" / "lna.sv")
    patched = subprocess.run([tool("patch"), "-p1", "-i", str(CASES / "lna_no_delay.patch")], cwd=copy,
                             capture_output=True, text=True, timeout=60)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    assert (copy / "model" / "lna.sv").read_text() != MODEL.read_text()

    output, _ = run_bench(tmp_path / "run", TYPICAL, "+small_signal", model=copy / "model" / "lna.sv")
    figures = figures_of(output)
    checks = checks_of(output)
    print("figures: " + ", ".join(f"{name} {value:g}" for name, value in figures.items()))
    assert figures["tb_failures"] == 3
    assert {name for name, verdict in checks.items() if verdict == "FAIL"} == {"delay_ps_1", "delay_ps_2",
                                                                                "delay_ps_3"}
    for n in (1, 2, 3):
        assert abs(figures[f"delay_ps_{n}"]) < 1.0


def test_control_faults(tmp_path):
    print("band 0, an unknown band and an unknown en give exactly zero and one error each")
    program = tmp_path / "control.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(program), str(MODEL),
                               str(CASES / "lna_control_tb.sv")], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    result, _ = simulate(program)
    assert result.returncode == 0, result.stdout + result.stderr
    peaks = {match.group(1): float(match.group(2))
             for match in re.finditer(r"^(\w+) peak = (\S+)$", result.stdout, re.MULTILINE)}
    print(peaks)

    # 10 mV in, 13 dB of gain in sub-band 2 and 0 dB in sub-band 3
    assert peaks["enabled"] == pytest.approx(0.01 * 10 ** (13 / 20), rel=1e-3)
    assert peaks["band_3"] == pytest.approx(0.01, rel=1e-3)
    for name in ("disabled", "band_0", "band_x", "en_x", "disabled_band_0"):
        assert peaks[name] == 0.0
    assert result.stdout.count("band is") == 1
    assert result.stdout.count("en is unknown") == 1


# Records

def load_records():
    location = importlib.util.spec_from_file_location("records_model", ROOT / "scripts" / "records_model.py")
    module = importlib.util.module_from_spec(location)
    location.loader.exec_module(module)
    return module


def test_pulse_slices():
    print("the pulse is 10 dB down at 3168 and 4752 MHz, and its three slices add up to it inside that band")
    records = load_records()
    pulse, slices, sigma_s = records.pulse_slices()
    assert sigma_s == pytest.approx(0.305e-9, rel=2e-3)
    spectrum = np.fft.fft(pulse)
    frequency = np.fft.fftfreq(pulse.size, 1 / records.SAMPLE_RATE_HZ)
    for edge in (-792e6, 792e6):
        assert abs(spectrum[np.argmin(np.abs(frequency - edge))] / spectrum[0]) ** 2 == pytest.approx(0.1, rel=2e-3)

    # Compare with the pulse cut to 3168 to 4752 MHz
    inside = (frequency >= -792e6) & (frequency < 792e6)
    band_limited = np.fft.ifft(spectrum * inside)
    recombined = sum(records.upconvert(slices[n], n) for n in (1, 2, 3))
    assert np.max(np.abs(recombined - band_limited)) < 1e-12 * np.max(np.abs(pulse))

    # Hold each slice inside +-264 MHz of its own centre
    for n in (1, 2, 3):
        outside = np.abs(np.fft.fft(slices[n])[np.abs(frequency) > 264e6 + 1])
        assert np.max(outside) < 1e-12 * np.max(np.abs(spectrum))


@pytest.mark.parametrize("delay_ps", [150.0, -80.0])
def test_pulse_centroid(delay_ps):
    print(f"centroid of a slice delayed by {delay_ps:g} ps, and its energy at 6 dB")
    records = load_records()
    _, slices, _ = records.pulse_slices()
    frequency = np.fft.fftfreq(records.PULSE_SAMPLES, 1 / records.SAMPLE_RATE_HZ)
    for n in (1, 2, 3):
        delayed = 2 * np.fft.ifft(np.fft.fft(slices[n]) * np.exp(-2j * np.pi * frequency * delay_ps * 1e-12))
        measured = records.centroid_ps(delayed) - records.centroid_ps(slices[n])
        assert measured == pytest.approx(delay_ps, abs=0.2)
        assert np.sum(np.abs(delayed) ** 2) / np.sum(np.abs(slices[n]) ** 2) == pytest.approx(4.0, rel=1e-9)


def test_p1db_sweep(tmp_path):
    print("P1dB of the cubic at IIP3 0 dBm is 9.64 dB below it")
    records = load_records()
    figures, points = records.measure_p1db(tmp_path, TYPICAL)
    parameters = read_parameters(TYPICAL)

    # 20 log10(1 - r) = -1 dB at r = |x|^2 / A3^2 = 0.1087, that is 9.64 dB below IIP3
    ratio = 1 - 10 ** (-1 / 20)
    assert 10 * math.log10(ratio) == pytest.approx(-9.64, abs=0.005)
    assert figures["input_p1db_dbm"] == pytest.approx(parameters["IIP3_DBM"] + 10 * math.log10(ratio), abs=0.05)
    assert figures["small_signal_gain_db"] == pytest.approx(parameters["GAIN_DB_2"], abs=0.02)
    assert figures["output_p1db_dbm"] == pytest.approx(figures["input_p1db_dbm"] + figures["small_signal_gain_db"] - 1,
                                                       abs=1e-3)
    assert [point[0] for point in points] == list(range(-40, -8))
    assert points[-1][3] > 1.0 > points[-2][3]


def test_record_with_missing_corner(tmp_path):
    print("a corner without parameters is written into the record as failed, and the script fails")
    record = tmp_path / "p1db.txt"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "records_model.py"), "p1db", "--params",
                             str(CASES), "--corners", "missing", "--out", str(record), "--work", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout)
    assert result.returncode == 1
    text = record.read_text()
    assert text.splitlines()[2].startswith("Generated by `make p1db`")
    assert "missing: no parameter file for missing" in text
    assert "failed: no parameter file" in text
