# Enable transient tests

import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rfmeasure import MeasurementError  # noqa: E402
from rfmeasure import enable  # noqa: E402

POST = ROOT / "benches" / "function_post.py"
DECK = ROOT / "benches" / "function.sp"

TONE = 4e9
STEP = 10e-12
SOURCE_AMPLITUDE = 0.02
SUPPLY = 1.2

RISE = 20e-9
FALL = 520e-9
STOP = 830e-9

# Bias step and its time constant, with ripple at the tone on top
BIAS_BEFORE = 0.0
BIAS_FINAL = 0.65
BIAS_TAU = 20e-9
BIAS_RIPPLE = 5e-3

# Currents as ngspice reports them: i(vsupply) is negative while vsupply
# delivers current, i(vibias) is positive into the ibias pin
SUPPLY_ON = 4e-3
SUPPLY_OFF = 0.3e-6
REFERENCE_ON = 100e-6
REFERENCE_OFF = 0.05e-6
REFERENCE_VOLTAGE_ON = 0.8
REFERENCE_VOLTAGE_OFF = 1.2


def deck_lines(command):
    """Arguments of each line of function.sp that starts with command."""
    found = []
    for line in DECK.read_text().splitlines():
        match = re.match(rf"\s*{command}\s+(.*)$", line, re.IGNORECASE)
        if match:
            found.append(match.group(1).split())
    return found


def load_post():
    location = importlib.util.spec_from_file_location("function_post", POST)
    module = importlib.util.module_from_spec(location)
    location.loader.exec_module(module)
    return module


# Column names as function.sp writes them, in the order of its wrdata lines
WRITTEN = {fields[0]: fields[1:] for fields in deck_lines("wrdata")}
COLUMNS = dict(zip(["out", "bias", "en", "bias_voltage", "supply_current", "bias_current"],
                   WRITTEN.get("function.txt", [])))
AC_COLUMNS = dict(zip(["out", "source"], WRITTEN.get("function_ac.txt", [])))


def waveforms(output_amplitude=0.1, before=BIAS_BEFORE, final=BIAS_FINAL, tau=BIAS_TAU,
              rise=RISE, fall=FALL, stop=STOP, step=STEP):
    time = np.arange(int(round(stop / step)) + 1) * step
    on = (time >= rise - step / 2) & (time < fall - step / 2)
    phase = 2 * np.pi * TONE * time

    # Settle the bias from its rise, and let it fall back quickly
    since = np.clip(time - rise, 0, None)
    bias = np.where(time < rise - step / 2, before, final + (before - final) * np.exp(-since / tau))
    bias = np.where(time >= fall - step / 2, before, bias + BIAS_RIPPLE * np.sin(phase))

    columns = {
        "out": np.where(on, output_amplitude * np.cos(phase + 0.4), 0.0),
        "bias": bias,
        "en": np.where(on, SUPPLY, 0.0),
        "bias_voltage": np.where(on, REFERENCE_VOLTAGE_ON, REFERENCE_VOLTAGE_OFF),
        "supply_current": np.where(on, -SUPPLY_ON + 1e-3 * np.sin(phase), -SUPPLY_OFF),
        "bias_current": np.where(on, REFERENCE_ON, REFERENCE_OFF),
    }
    return time, columns


def write_function(path, time, columns, leave_out=None):
    names = ["time"] + [COLUMNS[key] for key in columns if key != leave_out]
    data = np.column_stack([time] + [values for key, values in columns.items() if key != leave_out])
    np.savetxt(path, data, fmt="% .10e", header=" ".join(names), comments=" ")


def write_ac(path, frequency, output, source, names=None):
    """Write the layout that ngspice wrdata gives for two complex vectors."""
    names = names or [AC_COLUMNS["out"], AC_COLUMNS["source"]]
    header = ["frequency"] + [name for name in names for _ in range(2)]
    rows = [[at, np.real(out), np.imag(out), np.real(src), np.imag(src)]
            for at, out, src in zip(frequency, output, source)]
    np.savetxt(path, np.array(rows), fmt="% .10e", header=" ".join(header), comments=" ")


def run_post(folder, supply=SUPPLY):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_VDD", None)
    if supply is not None:
        environment["SIGNOFF_VDD"] = str(supply)
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


# Tone amplitude

@pytest.mark.parametrize("amplitude", [0.37, 1e-4])
def test_tone_amplitude(amplitude):
    print(f"tone of {amplitude:g} V peak in whole periods")
    time = np.arange(2500) * STEP
    values = 0.3 + amplitude * np.cos(2 * np.pi * TONE * time - 1.2) + 0.05 * np.cos(2 * np.pi * 2 * TONE * time)
    assert enable.tone_amplitude(values, STEP, TONE) == pytest.approx(amplitude, rel=1e-9)


def test_tone_window_not_whole():
    print("window of 10.5 periods")
    # 210 steps of 12.5 ps hold 10.5 periods of 4 GHz
    time = np.arange(210) * 12.5e-12
    with pytest.raises(MeasurementError, match="10.5000 periods"):
        enable.tone_amplitude(np.cos(2 * np.pi * TONE * time), 12.5e-12, TONE)


def test_gain():
    print("gain from a known output tone")
    # 0.1 V peak out of an EMF of 0.02 V peak, 0.01 V at the matched input: 20 dB
    time, columns = waveforms(output_amplitude=0.1)
    result = enable.measure(time, columns, TONE, SOURCE_AMPLITUDE, SUPPLY)
    assert result.gain_db == pytest.approx(20.0, abs=1e-6)

    # Half the output is 6.02 dB less
    time, columns = waveforms(output_amplitude=0.05)
    result = enable.measure(time, columns, TONE, SOURCE_AMPLITUDE, SUPPLY)
    assert result.gain_db == pytest.approx(20 - 20 * math.log10(2), abs=1e-6)


def test_edges():
    print("enable edges")
    time, columns = waveforms()
    rise, fall = enable.edges(time, columns["en"], SUPPLY)
    assert rise == pytest.approx(RISE, abs=1e-15)
    assert fall == pytest.approx(FALL, abs=1e-15)


# Bias settling

@pytest.mark.parametrize("before, final, tau", [(0.0, 0.65, 20e-9), (0.9, 0.65, 20e-9), (0.0, 0.65, 10e-9)])
def test_settling(before, final, tau):
    print(f"bias from {before:g} V to {final:g} V with a time constant of {tau * 1e9:g} ns")
    # An exponential is within 1 % of its step after tau ln(100), 4.605 tau.
    # The last sample outside the band lies at most one step before that.
    time, columns = waveforms(before=before, final=final, tau=tau)
    result = enable.measure(time, columns, TONE, SOURCE_AMPLITUDE, SUPPLY)
    expected = tau * math.log(100)
    assert expected - STEP <= result.settle <= expected + 1e-15
    assert result.rise == pytest.approx(RISE, abs=1e-15)


def test_settling_against_window():
    print("bias with a time constant of 60 ns, settled against the window")
    # The settled value is the mean over the 200 periods that end 2 periods
    # before the fall. With tau = 60 ns it still lies a fraction m of the step
    # short of the asymptote, so the band is crossed at -tau ln(0.01 + 0.99 m).
    tau = 60e-9
    period = 1 / TONE
    since = np.arange(FALL - 202 * period, FALL - 2 * period - STEP / 2, STEP) - RISE
    remainder = float(np.mean(np.exp(-since / tau)))
    assert remainder == pytest.approx(3.8e-4, rel=0.01)
    time, columns = waveforms(tau=tau)
    result = enable.measure(time, columns, TONE, SOURCE_AMPLITUDE, SUPPLY)
    expected = -tau * math.log(0.01 + 0.99 * remainder)
    assert expected - STEP <= result.settle <= expected + 1e-15
    assert tau * math.log(100) - result.settle == pytest.approx(2.2e-9, abs=0.05e-9)


def test_bias_still_moving():
    print("bias that has not settled by the window")
    time, columns = waveforms(tau=300e-9)
    with pytest.raises(MeasurementError, match="still moving"):
        enable.measure(time, columns, TONE, SOURCE_AMPLITUDE, SUPPLY)


def test_bias_creeping():
    print("bias creeping with a time constant of 150 ns")
    # The settled band is crossed late, yet within the window's start, so
    # only the drift across the window shows that it has not settled.
    time, columns = waveforms(tau=150e-9)
    with pytest.raises(MeasurementError, match="still moving"):
        enable.measure(time, columns, TONE, SOURCE_AMPLITUDE, SUPPLY)


def test_enable_too_low():
    print("enable that reaches only 10 mV")
    time, columns = waveforms()
    columns["en"] = columns["en"] * 0.01 / SUPPLY
    with pytest.raises(MeasurementError, match="never reaches"):
        enable.measure(time, columns, TONE, SOURCE_AMPLITUDE, SUPPLY)


def test_bias_without_step():
    print("bias that does not move")
    time, columns = waveforms(before=0.65, final=0.65)
    with pytest.raises(MeasurementError, match="does not move"):
        enable.measure(time, columns, TONE, SOURCE_AMPLITUDE, SUPPLY)


# Power and off current

def test_power_and_off_current():
    print("power and off current from known currents")
    time, columns = waveforms()
    result = enable.measure(time, columns, TONE, SOURCE_AMPLITUDE, SUPPLY)

    # 1.2 V * 4 mA from the supply plus 0.8 V * 100 uA into ibias: 4.88 mW
    assert result.power_w == pytest.approx(SUPPLY * SUPPLY_ON + REFERENCE_VOLTAGE_ON * REFERENCE_ON, rel=1e-9)
    assert result.power_w == pytest.approx(4.88e-3, rel=1e-9)

    # 0.3 uA from the supply plus 0.05 uA into ibias, both drawn, so positive
    assert result.off_current == pytest.approx(SUPPLY_OFF + REFERENCE_OFF, rel=1e-9)
    assert result.off_current == pytest.approx(0.35e-6, rel=1e-9)


def test_current_returned_to_supply():
    print("off current that flows back into the supply")
    time, columns = waveforms()
    columns["supply_current"] = np.where(time >= FALL, 2e-6, columns["supply_current"])
    result = enable.measure(time, columns, TONE, SOURCE_AMPLITUDE, SUPPLY)
    assert result.off_current == pytest.approx(-2e-6 + REFERENCE_OFF, rel=1e-9)


def test_run_ends_too_soon():
    print("run that ends before the off current is read")
    time, columns = waveforms(stop=FALL + 200e-9)
    with pytest.raises(MeasurementError, match="less than 300 ns after the enable falls"):
        enable.measure(time, columns, TONE, SOURCE_AMPLITUDE, SUPPLY)


# Enable shapes that give no figures

def test_enable_falls_before_it_rises():
    print("enable that starts high, falls and then rises")
    time, columns = waveforms()
    columns["en"] = SUPPLY - columns["en"]
    with pytest.raises(MeasurementError, match="start low, rise once and then fall once"):
        enable.measure(time, columns, TONE, SOURCE_AMPLITUDE, SUPPLY)


def test_enable_never_rises():
    print("enable held low")
    time, columns = waveforms()
    columns["en"] = np.zeros_like(time)
    with pytest.raises(MeasurementError, match="never reaches"):
        enable.measure(time, columns, TONE, SOURCE_AMPLITUDE, SUPPLY)


def test_enable_never_falls():
    print("enable that rises and stays high")
    time, columns = waveforms()
    columns["en"] = np.where(time >= RISE, SUPPLY, 0.0)
    with pytest.raises(MeasurementError, match="rise once and then fall once"):
        enable.measure(time, columns, TONE, SOURCE_AMPLITUDE, SUPPLY)


def test_enable_pulses_twice():
    print("enable with two pulses")
    time, columns = waveforms()
    columns["en"][(time >= 200e-9) & (time < 210e-9)] = 0.0
    with pytest.raises(MeasurementError, match="rise once and then fall once"):
        enable.measure(time, columns, TONE, SOURCE_AMPLITUDE, SUPPLY)


def test_pulse_too_short():
    print("enable pulse shorter than the settled window")
    time, columns = waveforms(fall=RISE + 40e-9, tau=2e-9)
    with pytest.raises(MeasurementError, match="too short"):
        enable.measure(time, columns, TONE, SOURCE_AMPLITUDE, SUPPLY)


# Sampling

def test_step_not_dividing_the_period():
    print("step of 12 ps, which does not divide 250 ps")
    time, columns = waveforms(step=12e-12)
    with pytest.raises(MeasurementError, match="does not divide"):
        enable.measure(time, columns, TONE, SOURCE_AMPLITUDE, SUPPLY)


def test_raw_timepoints():
    print("time that is not uniformly sampled")
    time, columns = waveforms()
    time = time.copy()
    time[1000] += 0.3 * STEP
    with pytest.raises(MeasurementError, match="linearize"):
        enable.measure(time, columns, TONE, SOURCE_AMPLITUDE, SUPPLY)


# Small-signal gain

def test_ac_gain():
    print("small-signal gain from known phasors")
    # 2 |0.3 + 0.4j| / 0.5 = 2, 6.0206 dB, and the source's phase does not count
    assert enable.ac_gain_db([4e9], [0.3 + 0.4j], [0.5], TONE) == pytest.approx(6.0206, abs=1e-4)
    assert enable.ac_gain_db([4e9], [0.3 + 0.4j], [0.5j], TONE) == pytest.approx(6.0206, abs=1e-4)

    # The tone is picked out of a sweep, not its neighbours
    frequency = [3.9e9, 4e9, 4.1e9]
    assert enable.ac_gain_db(frequency, [1, 5, 1], [1, 1, 1], TONE) == pytest.approx(20.0, abs=1e-9)


@pytest.mark.parametrize("frequency, output, source, message", [
    ([3.9e9, 4.1e9], [5, 5], [1, 1], "no point at 4 GHz"),
    ([4e9], [5], [0], "zero"),
    ([4e9], [0], [1], "zero"),
    ([4e9, 4e9], [5, 5], [1, 1], "does not rise"),
    ([], [], [], "no frequency points"),
])
def test_ac_gain_bad_sweep(frequency, output, source, message):
    print(f"small-signal gain: {message}")
    with pytest.raises(MeasurementError, match=message):
        enable.ac_gain_db(frequency, output, source, TONE)


# Deck against post script

def test_deck_columns():
    print("columns written by function.sp against those function_post.py reads")
    post = load_post()
    assert sorted(WRITTEN) == ["function.txt", "function_ac.txt"]
    assert len(WRITTEN["function.txt"]) == len(COLUMNS) == 6
    assert len(WRITTEN["function_ac.txt"]) == len(AC_COLUMNS) == 2
    assert post.COLUMNS == COLUMNS
    assert post.AC_COLUMNS == AC_COLUMNS

    print("vectors linearized before wrdata")
    assert deck_lines("linearize") == [WRITTEN["function.txt"]]


# function_post.py

@pytest.mark.parametrize("small_signal_db", [20.5, 19.7])
def test_post(tmp_path, small_signal_db):
    print(f"function_post.py on known waveforms, small-signal gain {small_signal_db:g} dB")
    time, columns = waveforms()
    write_function(tmp_path / "function.txt", time, columns)
    # A source of 0.5 V at 180 degrees and the output that gives small_signal_db
    output = 0.25 * 10 ** (small_signal_db / 20) * np.exp(0.7j)
    write_ac(tmp_path / "function_ac.txt", [TONE], [output], [-0.5])
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert list(figures) == ["gain_db", "gain_vs_s21_db", "settle_ns", "power_mw", "off_ua"]
    assert figures["gain_db"] == pytest.approx(20.0, abs=1e-4)
    assert figures["gain_vs_s21_db"] == pytest.approx(abs(small_signal_db - 20.0), abs=1e-4)
    assert figures["settle_ns"] == pytest.approx(1e9 * BIAS_TAU * math.log(100), abs=0.011)
    assert figures["power_mw"] == pytest.approx(4.88, abs=1e-4)
    assert figures["off_ua"] == pytest.approx(0.35, abs=1e-4)


@pytest.mark.parametrize("key", list(COLUMNS))
def test_post_missing_column(tmp_path, key):
    print(f"function_post.py without {COLUMNS[key]}")
    time, columns = waveforms(stop=FALL + 310e-9)
    write_function(tmp_path / "function.txt", time, columns, leave_out=key)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert f"no column {COLUMNS[key]}" in result.stderr
    assert result.stdout == ""


def test_post_without_supply(tmp_path):
    print("function_post.py without SIGNOFF_VDD")
    time, columns = waveforms()
    write_function(tmp_path / "function.txt", time, columns)
    result = run_post(tmp_path, supply=None)
    assert result.returncode != 0
    assert "SIGNOFF_VDD is not set" in result.stderr
    assert result.stdout == ""


def test_post_without_file(tmp_path):
    print("function_post.py with no function.txt")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "function.txt: file not found" in result.stderr
    assert result.stdout == ""


def test_post_without_ac_file(tmp_path):
    print("function_post.py with no function_ac.txt")
    time, columns = waveforms()
    write_function(tmp_path / "function.txt", time, columns)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "function_ac.txt: file not found" in result.stderr
    assert result.stdout == ""


def test_post_ac_without_source(tmp_path):
    print("function_post.py with function_ac.txt lacking the source")
    time, columns = waveforms()
    write_function(tmp_path / "function.txt", time, columns)
    write_ac(tmp_path / "function_ac.txt", [TONE], [5], [1], names=[AC_COLUMNS["out"], "v(rfin)"])
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert f"no column {AC_COLUMNS['source']}" in result.stderr
    assert result.stdout == ""
