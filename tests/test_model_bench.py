# Model bench tests

import importlib.util
import math
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rfmeasure import MeasurementError  # noqa: E402
from rfmeasure import model_params as params  # noqa: E402

BENCH = ROOT / "benches" / "model.py"
LIMITS = ROOT / "signoff" / "lna.limits.toml"

# Sweep of the bench's S-parameter run
FREQUENCY = np.linspace(3e9, 5e9, 501)

# Small-signal parameters and S21 at 4 GHz of the extracted core at tt,
# from signoff sim signoff/lna.toml model_gain --corner tt
TYPICAL = {
    "GAIN_DB_1": 15.60704, "GAIN_DB_2": 13.99584, "GAIN_DB_3": 12.15449,
    "PHASE_DEG_1": 101.2968, "PHASE_DEG_2": 67.83569, "PHASE_DEG_3": 40.42771,
    "DELAY_PS_1": 197.8308, "DELAY_PS_2": 157.8917, "DELAY_PS_3": 131.7783,
}
TYPICAL_S21_4GHZ_DB = 13.8625


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Small-signal figures

def test_group_delay_of_a_linear_phase():
    print("group delay of a pure 150 ps delay with a 30 degree offset")
    s21 = 4 * np.exp(-2j * np.pi * FREQUENCY * 150e-12 + 1j * np.radians(30))
    for centre in params.CENTRES.values():
        assert params.group_delay(FREQUENCY, s21, centre) == pytest.approx(150e-12, rel=1e-9)


def test_group_delay_across_phase_wraps():
    print("group delay of 2 ns, whose phase wraps every 500 MHz")
    s21 = np.exp(-2j * np.pi * FREQUENCY * 2e-9)
    assert params.group_delay(FREQUENCY, s21, 3.96e9) == pytest.approx(2e-9, rel=1e-9)


def test_sub_band_figures():
    print("gain, phase and delay at a centre")
    s21 = 10 ** (12 / 20) * np.exp(-2j * np.pi * (FREQUENCY - 3.432e9) * 80e-12 - 1j * np.radians(45))
    figures = params.sub_band(FREQUENCY, s21, 3.432e9)
    assert figures.gain_db == pytest.approx(12, abs=1e-9)
    assert figures.phase_deg == pytest.approx(-45, abs=1e-6)
    assert figures.delay_ps == pytest.approx(80, rel=1e-9)


def test_delay_needs_a_grid_point_inside_the_sweep():
    print("off-grid centre and sweep end are refused")
    s21 = np.exp(-2j * np.pi * FREQUENCY * 1e-10)
    with pytest.raises(MeasurementError, match="no point"):
        params.group_delay(FREQUENCY, s21, 3.961e9)
    with pytest.raises(MeasurementError, match="end of the sweep"):
        params.group_delay(FREQUENCY, s21, 5e9)


def test_s21_at_4ghz():
    print("S21 read at 4 GHz")
    s21 = np.full(FREQUENCY.size, 10 ** (13.5 / 20) * np.exp(1j))
    assert params.s21_db_at(FREQUENCY, s21, 4e9) == pytest.approx(13.5, abs=1e-9)


# Enable

def first_order_trace(delay, tau, step=0.05e-9, rise=20e-9, stop=800e-9, before=0.0, after=0.63):
    time = np.arange(0, stop + step / 2, step)
    enable = np.where(time >= rise, 1.2, 0.0)
    elapsed = np.clip(time - rise - delay, 0, None)
    bias = before + (after - before) * (1 - np.exp(-elapsed / tau))
    return time, enable, bias


def test_enable_constants_are_exact():
    print("dead time and time constant from exact 50 % and 1 % times")
    delay, tau = 5e-9, 60e-9
    fitted_tau, fitted_delay = params.enable_constants(delay + tau * math.log(2), delay + tau * math.log(100))
    assert fitted_tau == pytest.approx(tau, rel=1e-12)
    assert fitted_delay == pytest.approx(delay, rel=1e-9)


def test_enable_fit_on_a_first_order_trace():
    print("fit of a first-order trace with 10 ns dead time and 60 ns time constant")
    time, enable, bias = first_order_trace(10e-9, 60e-9)
    timing = params.enable_timing(time, enable, bias, 1.2, 0.63)
    assert timing.rise == pytest.approx(20e-9, abs=1e-12)
    assert timing.half_time == pytest.approx(10e-9 + 60e-9 * math.log(2), abs=0.01e-9)
    assert timing.settle == pytest.approx(10e-9 + 60e-9 * math.log(100), abs=0.05e-9)
    assert timing.tau == pytest.approx(60e-9, abs=0.02e-9)
    assert timing.delay == pytest.approx(10e-9, abs=0.02e-9)

    # Check that the fitted model settles when the trace does
    assert timing.delay + timing.tau * math.log(100) == pytest.approx(timing.settle, abs=1e-12)


def test_enable_dead_time_is_never_negative():
    print("a response faster than first order gets no negative dead time")
    assert params.enable_constants(10e-9, 400e-9)[1] == 0.0


def test_enable_fit_needs_a_settled_end():
    print("a trace that has not settled is refused")
    time, enable, bias = first_order_trace(0, 300e-9)
    with pytest.raises(MeasurementError, match="not within"):
        params.enable_timing(time, enable, bias, 1.2, 0.63)


# Parameter file

def full_values():
    values = dict(TYPICAL)
    values.update({"NF_DB_1": 1.42, "NF_DB_2": 1.42, "NF_DB_3": 1.53, "IIP3_DBM": -0.5,
                   "ENABLE_DELAY_NS": 3.0, "ENABLE_TAU_NS": 62.2})
    return values


def test_parameter_file_format():
    print("every parameter once, one line each, after the generated comment")
    text = params.parameter_file(full_values(), "benches/model.py", "tt", "extracted core")
    lines = text.splitlines()
    assert lines[0] == ("// Generated by benches/model.py from ngspice runs of the extracted core "
                        "at corner tt; do not edit")
    names = [line.split()[2] for line in lines[1:]]
    assert names == list(params.DEFAULTS)
    for line in lines[1:]:
        assert line.startswith("localparam real ") and line.endswith(";")
    assert params.read_parameter_file(text) == pytest.approx(full_values())


def test_small_signal_file_writes_defaults_under_a_comment():
    print("unmeasured parameters at their defaults")
    text = params.parameter_file(TYPICAL, "benches/model.py", "ss_hot", "extracted core", params.SMALL_SIGNAL)
    lines = text.splitlines()
    note = next(index for index, line in enumerate(lines[1:], start=1) if line.startswith("//"))
    assert "Not measured" in lines[note]
    assert [line.split()[2] for line in lines[note + 1:]] == [
        name for name in params.DEFAULTS if name not in params.SMALL_SIGNAL]
    values = params.read_parameter_file(text)
    assert values["IIP3_DBM"] == 100 and values["ENABLE_TAU_NS"] == 0 and values["NF_DB_2"] == 0
    assert values["GAIN_DB_2"] == pytest.approx(TYPICAL["GAIN_DB_2"])


def test_parameter_file_refuses_gaps_and_bad_values():
    print("missing, unknown and non-finite values are refused")
    values = full_values()
    del values["NF_DB_3"]
    with pytest.raises(MeasurementError, match="NF_DB_3"):
        params.parameter_file(values, "benches/model.py", "tt", "extracted core")
    with pytest.raises(MeasurementError, match="not a parameter"):
        params.parameter_file({**full_values(), "GAIN_DB_4": 1.0}, "benches/model.py", "tt", "extracted core")
    with pytest.raises(MeasurementError, match="nan"):
        params.parameter_file({**full_values(), "IIP3_DBM": math.nan}, "benches/model.py", "tt", "extracted core")


# Testbench output

def test_figures_are_read_and_checks_skipped():
    print("figure lines read, check lines passed over")
    text = ("check gain_db_2: model 13.9958, expected 13.9958, tolerance 0.0200, pass\n"
            "gain_db_2 = 13.9958\ntb_failures = 0\n")
    assert params.read_figures(text, ["gain_db_2", "tb_failures"]) == {"gain_db_2": 13.9958, "tb_failures": 0}


def test_figures_must_be_complete_and_parsed():
    print("a missing, repeated or unparsed figure fails")
    with pytest.raises(MeasurementError, match="printed no tb_failures"):
        params.read_figures("gain_db_2 = 13.9\n", ["gain_db_2", "tb_failures"])
    with pytest.raises(MeasurementError, match="not a number"):
        params.read_figures("gain_db_2 = x13\n", ["gain_db_2"])
    with pytest.raises(MeasurementError, match="twice"):
        params.read_figures("gain_db_2 = 1\ngain_db_2 = 2\n", ["gain_db_2"])
    with pytest.raises(MeasurementError, match="not 'name = number'"):
        params.read_figures("gain db = 1\n", ["gain_db_2"])
    with pytest.raises(MeasurementError, match="nan"):
        params.read_figures("gain_db_2 = nan\n", ["gain_db_2"])


def test_error_is_a_magnitude():
    print("error_db is positive either side")
    assert params.error_db(12.5, 13.5) == params.error_db(14.5, 13.5) == 1.0


# Model against the model row

def model_row_max():
    rows = [row for row in tomllib.loads(LIMITS.read_text()).get("spec", []) if row["name"] == "model"]
    assert len(rows) == 1, f"{LIMITS} holds {len(rows)} rows named model"
    assert rows[0]["figure"] == "model.error_db"
    return rows[0]["max"]


def test_model_one_db_off_fails_the_model_row(tmp_path):
    bench = load_bench()
    for path in bench.MODEL_SOURCES:
        assert path.is_file(), f"{path} not found, so the model row can't be tested"
    limit = model_row_max()
    print(f"model row: error_db at most {limit} dB")

    def model_s21(folder, values):
        folder.mkdir()
        (folder / bench.PARAMETER_FILE).write_text(
            params.parameter_file(values, "tests/test_model_bench.py", "tt", "extracted core", params.SMALL_SIGNAL))
        figures = bench.run_testbench(folder, small_signal_only=True)
        assert figures["tb_failures"] == 0
        return figures["s21_4ghz_db"]

    # Find the gain that matches the transistors
    matched = model_s21(tmp_path / "matched", TYPICAL)
    offset = TYPICAL_S21_4GHZ_DB - matched
    print(f"model S21 at 4 GHz {matched:.4f} dB, {offset:+.4f} dB from the transistors")

    # Move the model 1 dB either side
    for shift in (1.0, -1.0):
        values = {**TYPICAL, "GAIN_DB_2": TYPICAL["GAIN_DB_2"] + offset + shift}
        s21 = model_s21(tmp_path / f"shift_{shift:+g}", values)
        error = params.error_db(s21, TYPICAL_S21_4GHZ_DB)
        print(f"GAIN_DB_2 {shift:+g} dB off: error_db {error:.4f} dB")
        assert error == pytest.approx(1.0, abs=0.05)
        assert error > limit


# Runner against small testbenches

STUB_MODEL = """`timescale 1ps/1fs
module lna;
endmodule
"""


def stub_sources(folder, statements):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lna_corner.svh").write_text(
        params.parameter_file(TYPICAL, "tests/test_model_bench.py", "tt", "extracted core", params.SMALL_SIGNAL))
    model = folder / "lna.sv"
    testbench = folder / "lna_tb.sv"
    model.write_text(STUB_MODEL)
    testbench.write_text("`timescale 1ps/1fs\nmodule lna_tb;\n  `include \"lna_corner.svh\"\n"
                         f"  initial begin\n{statements}\n    $finish;\n  end\nendmodule\n")
    return [model, testbench]


def small_signal_lines(failures="0"):
    bench = load_bench()
    lines = [f'    $display("{name} = %f", GAIN_DB_2);' for name in bench.SMALL_SIGNAL_FIGURES if name != "tb_failures"]
    return "\n".join(lines + [f'    $display("tb_failures = {failures}");'])


def test_runner_reads_a_good_testbench(tmp_path):
    print("figures of a stub testbench that prints them all")
    bench = load_bench()
    figures = bench.run_testbench(tmp_path, True, stub_sources(tmp_path, small_signal_lines()))
    assert figures["s21_4ghz_db"] == pytest.approx(TYPICAL["GAIN_DB_2"], abs=1e-5)
    assert figures["tb_failures"] == 0


@pytest.mark.parametrize("statements, message", [
    (small_signal_lines() + '\n    $fatal(1, "output is nan");', "vvp exited"),
    ('    $error("lna: DELAY_PS_2 is negative");\n' + small_signal_lines(), "reported"),
    (small_signal_lines().replace('    $display("tb_failures = 0");', ""), "printed no tb_failures"),
    (small_signal_lines("x"), "not a number"),
])
def test_runner_fails_a_bad_testbench(tmp_path, statements, message):
    print(f"stub testbench that must fail with: {message}")
    bench = load_bench()
    with pytest.raises(MeasurementError, match=message):
        bench.run_testbench(tmp_path, True, stub_sources(tmp_path, statements))


def test_runner_needs_the_model_sources(tmp_path):
    print("a missing model source fails")
    bench = load_bench()
    with pytest.raises(MeasurementError, match="not found"):
        bench.run_testbench(tmp_path, True, [tmp_path / "lna.sv", tmp_path / "lna_tb.sv"])
