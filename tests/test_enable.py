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
SOURCE_AMPLITUDE = 0.02
SUPPLY = 1.2

# Enable run, sampled as the deck's coarse run
STEP = 0.5e-9
RISE = 20e-9
FALL = 1320e-9
STOP = 1700e-9

# Gain run, sampled as the deck's fine run
FINE_STEP = 2.5e-12
FINE_STOP = 25e-9

# Bias step and its time constant
BIAS_BEFORE = 0.0
BIAS_FINAL = 0.65
BIAS_TAU = 20e-9

# Currents as ngspice reports them: i(vsupply) is negative while vsupply
# delivers current, i(vibias) is positive into the ibias pin
SUPPLY_ON = 4e-3
SUPPLY_OFF = 0.3e-6
REFERENCE_ON = 100e-6
REFERENCE_OFF = 0.05e-6
REFERENCE_VOLTAGE_ON = 0.8
REFERENCE_VOLTAGE_OFF = 1.2

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def deck_lines(command):
    """Arguments of each line of function.sp that starts with command."""
    found = []
    for line in DECK.read_text().splitlines():
        match = re.match(rf"\s*{command}\s+(.*)$", line, re.IGNORECASE)
        if match:
            found.append(match.group(1).split())
    return found


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def load_post():
    location = importlib.util.spec_from_file_location("function_post", POST)
    module = importlib.util.module_from_spec(location)
    location.loader.exec_module(module)
    return module


# Column names as function.sp writes them, in the order of its wrdata lines
WRITTEN = {fields[0]: fields[1:] for fields in deck_lines("wrdata")}
COLUMNS = dict(zip(["bias", "en", "bias_voltage", "supply_current", "bias_current"],
                   WRITTEN.get("function.txt", [])))
GAIN_COLUMNS = dict(zip(["out", "en", "bias"], WRITTEN.get("function_gain.txt", [])))
AC_COLUMNS = dict(zip(["out", "source"], WRITTEN.get("function_ac.txt", [])))


def waveforms(before=BIAS_BEFORE, final=BIAS_FINAL, tau=BIAS_TAU, rise=RISE, fall=FALL, stop=STOP, step=STEP):
    time = np.arange(int(round(stop / step)) + 1) * step
    on = (time >= rise - step / 2) & (time < fall - step / 2)

    # Settle the bias and the supply current from the rise, and drop them at the fall
    since = np.clip(time - rise, 0, None)
    approach = np.where(on, 1 - np.exp(-since / tau), 0.0)
    bias = before + (final - before) * approach

    columns = {
        "bias": bias,
        "en": np.where(on, SUPPLY, 0.0),
        "bias_voltage": np.where(on, REFERENCE_VOLTAGE_ON, REFERENCE_VOLTAGE_OFF),
        "supply_current": np.where(on, -SUPPLY_ON * approach, -SUPPLY_OFF),
        "bias_current": np.where(on, REFERENCE_ON, REFERENCE_OFF),
    }
    return time, columns


def gain_waveforms(amplitude=0.1, stop=FINE_STOP, step=FINE_STEP):
    time = np.arange(int(round(stop / step)) + 1) * step
    columns = {
        "out": amplitude * np.cos(2 * np.pi * TONE * time + 0.4),
        "en": np.full_like(time, SUPPLY),
        "bias": np.full_like(time, BIAS_FINAL),
    }
    return time, columns


def write_table(path, time, columns, names, leave_out=None):
    header = ["time"] + [names[key] for key in columns if key != leave_out]
    data = np.column_stack([time] + [values for key, values in columns.items() if key != leave_out])
    np.savetxt(path, data, fmt="% .10e", header=" ".join(header), comments=" ")


def write_ac(path, frequency, output, source, names=None):
    """Write the layout that ngspice wrdata gives for two complex vectors."""
    names = names or [AC_COLUMNS["out"], AC_COLUMNS["source"]]
    header = ["frequency"] + [name for name in names for _ in range(2)]
    rows = [[at, np.real(out), np.imag(out), np.real(src), np.imag(src)]
            for at, out, src in zip(frequency, output, source)]
    np.savetxt(path, np.array(rows), fmt="% .10e", header=" ".join(header), comments=" ")


def write_run(folder, small_signal_db=20.5, leave_out=None):
    """Write the three files of one run, leaving out one (file, key) if asked."""
    skip = leave_out or (None, None)
    time, columns = gain_waveforms()
    write_table(folder / "function_gain.txt", time, columns, GAIN_COLUMNS,
                skip[1] if skip[0] == "function_gain.txt" else None)
    time, columns = waveforms()
    write_table(folder / "function.txt", time, columns, COLUMNS, skip[1] if skip[0] == "function.txt" else None)
    # A source of 0.5 V at 180 degrees and the output that gives small_signal_db
    output = 0.25 * 10 ** (small_signal_db / 20) * np.exp(0.7j)
    names = [AC_COLUMNS["out"], AC_COLUMNS["source"]]
    if skip[0] == "function_ac.txt":
        names[["out", "source"].index(skip[1])] = "v(rfin)"
    write_ac(folder / "function_ac.txt", [TONE], [output], [-0.5], names)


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
    time = np.arange(2500) * 10e-12
    values = 0.3 + amplitude * np.cos(2 * np.pi * TONE * time - 1.2) + 0.05 * np.cos(2 * np.pi * 2 * TONE * time)
    assert enable.tone_amplitude(values, 10e-12, TONE) == pytest.approx(amplitude, rel=1e-9)


def test_tone_window_not_whole():
    print("window of 10.5 periods")
    # 210 steps of 12.5 ps hold 10.5 periods of 4 GHz
    time = np.arange(210) * 12.5e-12
    with pytest.raises(MeasurementError, match="10.5000 periods"):
        enable.tone_amplitude(np.cos(2 * np.pi * TONE * time), 12.5e-12, TONE)


# Gain run

def test_gain():
    print("gain from a known output tone")
    # 0.1 V peak out of an EMF of 0.02 V peak, 0.01 V at the matched input: 20 dB
    time, columns = gain_waveforms(amplitude=0.1)
    result = enable.measure_gain(time, columns["out"], columns["en"], TONE, SOURCE_AMPLITUDE, SUPPLY)
    assert result.gain_db == pytest.approx(20.0, abs=1e-6)
    assert result.first_half_db == pytest.approx(20.0, abs=1e-6)
    assert result.second_half_db == pytest.approx(20.0, abs=1e-6)

    print("window of the last 80 periods")
    start, stop = result.window
    assert stop - start == pytest.approx(80 / TONE, rel=1e-9)
    assert stop == pytest.approx(FINE_STOP + FINE_STEP, rel=1e-9)

    print("half the output")
    time, columns = gain_waveforms(amplitude=0.05)
    result = enable.measure_gain(time, columns["out"], columns["en"], TONE, SOURCE_AMPLITUDE, SUPPLY)
    assert result.gain_db == pytest.approx(20 - 20 * math.log10(2), abs=1e-6)


def test_gain_ignores_start_up():
    print("gain with a ringing start and a slow offset from the input's time constant")
    time, columns = gain_waveforms()
    # Ringing at 5 GHz that dies within 2 ns, and a 5 mV offset that decays over 60 ns
    output = columns["out"] + 0.2 * np.exp(-time / 0.5e-9) * np.sin(2 * np.pi * 5e9 * time)
    output = output + 5e-3 * np.exp(-time / 60e-9)
    result = enable.measure_gain(time, output, columns["en"], TONE, SOURCE_AMPLITUDE, SUPPLY)
    assert result.gain_db == pytest.approx(20.0, abs=2e-3)


@pytest.mark.parametrize("change_db", [0.04, -0.04])
def test_gain_not_steady(change_db):
    print(f"output amplitude that changes by {change_db:+g} dB across the window")
    time, columns = gain_waveforms()
    start = time[-1] - 80 / TONE
    ramp = 10 ** (change_db / 20 * np.clip((time - start) / (time[-1] - start), 0, 1))
    with pytest.raises(MeasurementError, match="not steady"):
        enable.measure_gain(time, columns["out"] * ramp, columns["en"], TONE, SOURCE_AMPLITUDE, SUPPLY)


@pytest.mark.parametrize("change_db", [0.01, -0.01])
def test_gain_nearly_steady(change_db):
    print(f"output amplitude that changes by {change_db:+g} dB across the window")
    # The halves differ by half the change, within the 0.01 dB allowed
    time, columns = gain_waveforms()
    start = time[-1] - 80 / TONE
    ramp = 10 ** (change_db / 20 * np.clip((time - start) / (time[-1] - start), 0, 1))
    result = enable.measure_gain(time, columns["out"] * ramp, columns["en"], TONE, SOURCE_AMPLITUDE, SUPPLY)
    assert result.second_half_db - result.first_half_db == pytest.approx(change_db / 2, rel=0.02)
    assert result.gain_db == pytest.approx(20 + change_db / 2, abs=1e-4)


def test_gain_enable_low():
    print("gain run with the enable low for its first 5 ns")
    time, columns = gain_waveforms()
    columns["en"][time < 5e-9] = 0.0
    with pytest.raises(MeasurementError, match="hold the enable"):
        enable.measure_gain(time, columns["out"], columns["en"], TONE, SOURCE_AMPLITUDE, SUPPLY)


def test_gain_run_too_short():
    print("gain run of 20 ns")
    time, columns = gain_waveforms(stop=20e-9)
    with pytest.raises(MeasurementError, match="less than 25 ns"):
        enable.measure_gain(time, columns["out"], columns["en"], TONE, SOURCE_AMPLITUDE, SUPPLY)


def test_gain_without_tone():
    print("gain run with a silent output")
    time, columns = gain_waveforms(amplitude=0.0)
    with pytest.raises(MeasurementError, match="no tone"):
        enable.measure_gain(time, columns["out"], columns["en"], TONE, SOURCE_AMPLITUDE, SUPPLY)


def test_gain_step_not_dividing_the_period():
    print("step of 3 ps, which does not divide 250 ps")
    time, columns = gain_waveforms(step=3e-12)
    with pytest.raises(MeasurementError, match="does not divide"):
        enable.measure_gain(time, columns["out"], columns["en"], TONE, SOURCE_AMPLITUDE, SUPPLY)


def test_operating_point():
    print("operating point from the first sample")
    time, columns = gain_waveforms()
    columns["bias"][1:] += 0.01
    assert enable.operating_point(time, columns["bias"]) == BIAS_FINAL
    with pytest.raises(MeasurementError, match="time zero"):
        enable.operating_point(time[1:], columns["bias"][1:])


# Edges

def test_edges():
    print("enable edges")
    time, columns = waveforms()
    rise, fall = enable.edges(time, columns["en"], SUPPLY)
    assert rise == pytest.approx(RISE, abs=1e-15)
    assert fall == pytest.approx(FALL, abs=1e-15)


def test_enable_falls_before_it_rises():
    print("enable that starts high, falls and then rises")
    time, columns = waveforms()
    columns["en"] = SUPPLY - columns["en"]
    with pytest.raises(MeasurementError, match="start low, rise once and then fall once"):
        enable.measure(time, columns, SUPPLY, BIAS_FINAL)


def test_enable_never_rises():
    print("enable held low")
    time, columns = waveforms()
    columns["en"] = np.zeros_like(time)
    with pytest.raises(MeasurementError, match="never reaches"):
        enable.measure(time, columns, SUPPLY, BIAS_FINAL)


def test_enable_too_low():
    print("enable that reaches only 10 mV")
    time, columns = waveforms()
    columns["en"] = columns["en"] * 0.01 / SUPPLY
    with pytest.raises(MeasurementError, match="never reaches"):
        enable.measure(time, columns, SUPPLY, BIAS_FINAL)


def test_enable_never_falls():
    print("enable that rises and stays high")
    time, columns = waveforms()
    columns["en"] = np.where(time >= RISE, SUPPLY, 0.0)
    with pytest.raises(MeasurementError, match="rise once and then fall once"):
        enable.measure(time, columns, SUPPLY, BIAS_FINAL)


def test_enable_pulses_twice():
    print("enable with two pulses")
    time, columns = waveforms()
    columns["en"][(time >= 200e-9) & (time < 210e-9)] = 0.0
    with pytest.raises(MeasurementError, match="rise once and then fall once"):
        enable.measure(time, columns, SUPPLY, BIAS_FINAL)


# Bias settling

@pytest.mark.parametrize("before, final, tau", [
    (0.0, 0.65, 20e-9),
    (0.9, 0.65, 20e-9),
    (0.0, 0.65, 60e-9),
    (0.0, 0.65, 1000e-9 / math.log(100)),
    (0.9, 0.65, 1000e-9 / math.log(100)),
])
def test_settling(before, final, tau):
    expected = tau * math.log(100)
    print(f"bias from {before:g} V to {final:g} V, settled after {expected * 1e9:.1f} ns")
    # An exponential is within 1 % of its step after tau ln(100). The last
    # sample outside the band lies at most one step before that.
    time, columns = waveforms(before=before, final=final, tau=tau)
    result = enable.measure(time, columns, SUPPLY, final)
    assert expected - STEP <= result.settle <= expected + 1e-15
    assert result.before == pytest.approx(before, abs=1e-12)
    assert result.rise == pytest.approx(RISE, abs=1e-15)


def test_settling_overshoot():
    print("bias that overshoots by 5 % and comes back")
    # The last sample outside the band counts, not the first inside it
    time, columns = waveforms()
    since = time - RISE
    bump = 0.05 * BIAS_FINAL * np.exp(-((since - 400e-9) / 50e-9) ** 2)
    columns["bias"] = columns["bias"] + np.where(time < FALL, bump, 0.0)
    result = enable.measure(time, columns, SUPPLY, BIAS_FINAL)
    # The bump is 1 % of the step where its exponent is ln 5, so 50 ns sqrt(ln 5) after its peak
    expected = 400e-9 + 50e-9 * math.sqrt(math.log(5))
    assert expected - STEP <= result.settle <= expected + 1e-15


@pytest.mark.parametrize("tau", [1250e-9 / math.log(100), 1e-6])
def test_bias_too_slow(tau):
    print(f"bias with a time constant of {tau * 1e9:.0f} ns, not settled for 100 ns before the fall")
    time, columns = waveforms(tau=tau)
    with pytest.raises(MeasurementError, match="last 100 ns before the enable falls"):
        enable.measure(time, columns, SUPPLY, BIAS_FINAL)


def test_bias_elsewhere():
    print("bias that settles 20 mV away from the enabled operating point")
    time, columns = waveforms()
    with pytest.raises(MeasurementError, match="enabled 0.67 V"):
        enable.measure(time, columns, SUPPLY, BIAS_FINAL + 0.02)


@pytest.mark.parametrize("before", [0.65, 0.645, 0.655])
def test_bias_without_step(before):
    print(f"bias that moves from {before:g} V to 0.65 V")
    time, columns = waveforms(before=before, final=0.65)
    with pytest.raises(MeasurementError, match="less than 10 mV"):
        enable.measure(time, columns, SUPPLY, 0.65)


def test_nothing_before_the_rise():
    print("run sampled every 10 ns, with no sample in the 5 ns before the rise")
    time, columns = waveforms(step=10e-9)
    with pytest.raises(MeasurementError, match="no sample in the 5 ns before"):
        enable.measure(time, columns, SUPPLY, BIAS_FINAL)


# Power and off current

def test_power_and_off_current():
    print("power and off current from known currents")
    time, columns = waveforms()
    result = enable.measure(time, columns, SUPPLY, BIAS_FINAL)

    # 1.2 V * 4 mA from the supply plus 0.8 V * 100 uA into ibias: 4.88 mW
    assert result.power_w == pytest.approx(SUPPLY * SUPPLY_ON + REFERENCE_VOLTAGE_ON * REFERENCE_ON, rel=1e-9)
    assert result.power_w == pytest.approx(4.88e-3, rel=1e-9)

    # 0.3 uA from the supply plus 0.05 uA into ibias, both drawn, so positive
    assert result.off_current == pytest.approx(SUPPLY_OFF + REFERENCE_OFF, rel=1e-9)
    assert result.off_current == pytest.approx(0.35e-6, rel=1e-9)


def test_off_current_read_late():
    print("off current that decays over 100 ns after the fall")
    # Read from 300 ns after the fall, 0.1 uA e^-3 = 5 nA is left at the start
    time, columns = waveforms()
    since = np.clip(time - FALL, 0, None)
    columns["supply_current"] = columns["supply_current"] - np.where(time >= FALL, 0.1e-6 * np.exp(-since / 100e-9), 0)
    result = enable.measure(time, columns, SUPPLY, BIAS_FINAL)
    after = time >= FALL + 300e-9
    tail = float(np.mean(0.1e-6 * np.exp(-since[after] / 100e-9)))
    assert result.off_current == pytest.approx(SUPPLY_OFF + REFERENCE_OFF + tail, rel=1e-9)
    assert 3e-9 < tail < 5e-9


def test_current_returned_to_supply():
    print("off current that flows back into the supply")
    time, columns = waveforms()
    columns["supply_current"] = np.where(time >= FALL, 2e-6, columns["supply_current"])
    result = enable.measure(time, columns, SUPPLY, BIAS_FINAL)
    assert result.off_current == pytest.approx(-2e-6 + REFERENCE_OFF, rel=1e-9)


def test_run_ends_too_soon():
    print("run that ends 320 ns after the fall")
    time, columns = waveforms(stop=FALL + 320e-9)
    with pytest.raises(MeasurementError, match="less than 350 ns after the enable falls"):
        enable.measure(time, columns, SUPPLY, BIAS_FINAL)


# Sampling

def test_raw_timepoints():
    print("time that is not uniformly sampled")
    time, columns = waveforms()
    time = time.copy()
    time[1000] += 0.3 * STEP
    with pytest.raises(MeasurementError, match="linearize"):
        enable.measure(time, columns, SUPPLY, BIAS_FINAL)
    time, columns = gain_waveforms()
    time = time.copy()
    time[1000] += 0.3 * FINE_STEP
    with pytest.raises(MeasurementError, match="linearize"):
        enable.measure_gain(time, columns["out"], columns["en"], TONE, SOURCE_AMPLITUDE, SUPPLY)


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
    assert sorted(WRITTEN) == ["function.txt", "function_ac.txt", "function_gain.txt"]
    assert len(WRITTEN["function.txt"]) == len(COLUMNS) == 5
    assert len(WRITTEN["function_gain.txt"]) == len(GAIN_COLUMNS) == 3
    assert len(WRITTEN["function_ac.txt"]) == len(AC_COLUMNS) == 2
    assert post.COLUMNS == COLUMNS
    assert post.GAIN_COLUMNS == GAIN_COLUMNS
    assert post.AC_COLUMNS == AC_COLUMNS

    print("vectors linearized before each transient's wrdata, and saved after the reset")
    assert deck_lines("linearize") == [WRITTEN["function_gain.txt"], WRITTEN["function.txt"]]
    assert set(WRITTEN["function.txt"]) <= set(deck_lines("save")[-1])


def test_deck_timing():
    print("tone, runs and enable pulse of function.sp against the measurement")
    post = load_post()
    text = DECK.read_text().lower()
    parameters = dict(re.findall(r"^\.param\s+(\w+)=(\S+)", text, re.MULTILINE))
    assert spice_number(parameters["tone_amplitude"]) == pytest.approx(post.SOURCE_AMPLITUDE, rel=1e-12)
    assert re.search(r"^vsource .* sin\(0 \{tone_amplitude\} 4g\)$", text, re.MULTILINE)
    assert post.TONE == TONE

    # The gain run holds the enable high and is long enough for its window
    assert parameters["enable_held"] == "1"
    fine, coarse = deck_lines("tran")
    assert spice_number(fine[0]) == pytest.approx(2.5e-12, rel=1e-12)
    assert spice_number(fine[3]) == pytest.approx(2.5e-12, rel=1e-12)
    assert spice_number(fine[1]) >= (enable.GAIN_PERIODS + enable.LEAD_PERIODS) / TONE

    # The pulse leaves room for a settling time past the 1000 ns limit, and
    # the run for the off current after it
    pulse = re.search(r"^ven .* pulse\((.*)\)$", text, re.MULTILINE).group(1).split()
    delay, width, stop = spice_number(pulse[2]), spice_number(pulse[5]), spice_number(coarse[1])
    assert width - enable.HOLD > 1.1e-6
    assert stop - (delay + width) >= enable.OFF_DELAY + enable.OFF_SPAN
    assert delay >= enable.BEFORE_SPAN


# function_post.py

@pytest.mark.parametrize("small_signal_db", [20.5, 19.7])
def test_post(tmp_path, small_signal_db):
    print(f"function_post.py on known waveforms, small-signal gain {small_signal_db:g} dB")
    write_run(tmp_path, small_signal_db)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert list(figures) == ["gain_db", "gain_vs_s21_db", "settle_ns", "power_mw", "off_ua"]
    assert figures["gain_db"] == pytest.approx(20.0, abs=1e-4)
    assert figures["gain_vs_s21_db"] == pytest.approx(abs(small_signal_db - 20.0), abs=1e-4)
    settle = 1e9 * BIAS_TAU * math.log(100)
    assert settle - 1e9 * STEP - 1e-3 <= figures["settle_ns"] <= settle + 1e-3
    assert figures["power_mw"] == pytest.approx(4.88, abs=1e-4)
    assert figures["off_ua"] == pytest.approx(0.35, abs=1e-4)


MISSING = ([("function.txt", key) for key in COLUMNS] + [("function_gain.txt", key) for key in GAIN_COLUMNS]
           + [("function_ac.txt", key) for key in AC_COLUMNS])


@pytest.mark.parametrize("name, key", MISSING)
def test_post_missing_column(tmp_path, name, key):
    names = {"function.txt": COLUMNS, "function_gain.txt": GAIN_COLUMNS, "function_ac.txt": AC_COLUMNS}[name]
    print(f"function_post.py with {name} lacking {names[key]}")
    write_run(tmp_path, leave_out=(name, key))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert f"no column {names[key]}" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("name", ["function.txt", "function_gain.txt", "function_ac.txt"])
def test_post_without_file(tmp_path, name):
    print(f"function_post.py with no {name}")
    write_run(tmp_path)
    (tmp_path / name).unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert f"{name}: file not found" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("name", ["function.txt", "function_gain.txt"])
def test_post_garbled_row(tmp_path, name):
    print(f"function_post.py with a garbled row in {name}")
    write_run(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert f"{name}:101: a field is not a number" in result.stderr
    assert result.stdout == ""


def test_post_truncated(tmp_path):
    print("function_post.py with function.txt cut off before the enable falls")
    write_run(tmp_path)
    path = tmp_path / "function.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2000]) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "rise once and then fall once" in result.stderr
    assert result.stdout == ""


def test_post_without_supply(tmp_path):
    print("function_post.py without SIGNOFF_VDD")
    write_run(tmp_path)
    result = run_post(tmp_path, supply=None)
    assert result.returncode != 0
    assert "SIGNOFF_VDD is not set" in result.stderr
    assert result.stdout == ""
