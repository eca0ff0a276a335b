# Noise figure and contributor tests

import importlib.util
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import Boltzmann

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rfmeasure import MeasurementError  # noqa: E402
from rfmeasure import noise  # noqa: E402

CASES = ROOT / "tests" / "cases"
POST = ROOT / "benches" / "noise_post.py"

PAD_GROUPS = {"source": r"^rs$", "pad": r"^r[123]$"}

# Density of a 50 ohm resistor at 290 K, the source term of F
SOURCE_DENSITY = math.sqrt(4 * Boltzmann * 290 * 50)


def run_ngspice(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr


def load_post(monkeypatch, folder, groups):
    location = importlib.util.spec_from_file_location("noise_post", POST)
    module = importlib.util.module_from_spec(location)
    location.loader.exec_module(module)
    monkeypatch.setattr(module, "GROUPS", groups)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return module


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def write_table(path, names, rows):
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) + " " for row in rows]
    path.write_text("\n".join(lines) + "\n")


def pad_figure_db(kelvin):
    # A matched pad of loss L at temperature T: F = 1 + (L - 1) T / 290 K, with L = 2
    return 10 * math.log10(1 + kelvin / 290)


# Noise figure

def test_noise_factor_by_hand():
    print("F from a known input density")
    # A density of sqrt(2) times the source's own gives F = 2, 3.0103 dB
    assert noise.noise_factor(math.sqrt(2) * SOURCE_DENSITY) == pytest.approx(2.0, rel=1e-12)
    assert noise.noise_figure_db(math.sqrt(2) * SOURCE_DENSITY) == pytest.approx(3.0103, abs=1e-4)
    assert noise.noise_factor(SOURCE_DENSITY, source_ohm=25) == pytest.approx(2.0, rel=1e-12)


def test_expected_pad_figures():
    print("pad figures by hand")
    assert pad_figure_db(358.15) == pytest.approx(3.49, abs=0.005)
    assert pad_figure_db(233.15) == pytest.approx(2.56, abs=0.005)


@pytest.mark.parametrize("end", ["low", "high"])
def test_nf_max_at_either_end(end):
    print(f"NF maximum at the {end} end")
    # F of 4 (6.0206 dB) at one band edge, 5 outside the band on both sides
    inside = [4, 3, 2, 1.5, 1.2] if end == "low" else [1.2, 1.5, 2, 3, 4]
    factor = np.array([5] + inside + [5])
    record = noise.NoiseRecord(frequency=np.array([3.0, 3.168, 3.6, 4.0, 4.4, 4.752, 5.0]) * 1e9,
                               input_density=np.sqrt(factor) * SOURCE_DENSITY)
    worst = noise.nf_max_db(record, 3.168e9, 4.752e9)
    assert worst.value == pytest.approx(6.0206, abs=1e-4)
    assert worst.frequency == (3.168e9 if end == "low" else 4.752e9)


def test_nf_between_points():
    print("NF between grid points")
    # F of 2 and 4 at 3 and 5 GHz gives F = 3 (4.7712 dB) at 4 GHz on the linear factor
    record = noise.NoiseRecord(frequency=np.array([3e9, 5e9]),
                               input_density=np.sqrt([2.0, 4.0]) * SOURCE_DENSITY)
    assert noise.nf_db_at(record, 4e9) == pytest.approx(4.7712, abs=1e-4)


# Contributors

def test_group_shares_by_hand():
    print("group shares by hand")
    # Powers 1, 2, 3 and 4 (squares of the densities) out of 10
    devices = {"rs": [1.0, 2.0], "r.xdut.rfeed": [math.sqrt(2), 1.0],
               "n.xdut.xcs.xm1.nsg13_lv_nmos": [math.sqrt(3), 1.0], "n.xdut.xcg.xm2.nsg13_lv_nmos": [2.0, 1.0]}
    groups = {"source": r"^rs$", "bias": r"\.rfeed$", "m1": r"\.xm1\.", "m2": r"\.xm2\."}
    total = [math.sqrt(10), math.sqrt(7)]
    shares = noise.group_shares(devices, groups, total)
    assert shares["source"] == pytest.approx([0.1, 4 / 7])
    assert shares["bias"] == pytest.approx([0.2, 1 / 7])
    assert shares["m1"] == pytest.approx([0.3, 1 / 7])
    assert shares["m2"] == pytest.approx([0.4, 1 / 7])


def test_integrated_totals():
    print("shares from integrated totals")
    # noise2 gives one integrated value per device, in V
    devices = {"rs": 3e-5, "r1": 4e-5}
    shares = noise.group_shares(devices, {"source": "^rs$", "pad": "^r1$"}, total=5e-5)
    assert shares["source"] == pytest.approx(0.36)
    assert shares["pad"] == pytest.approx(0.64)


def test_device_in_no_group():
    print("device that matches no group")
    with pytest.raises(MeasurementError, match="match no group: r.xdut.rstray"):
        noise.group_shares({"rs": [1.0], "r.xdut.rstray": [1.0]}, {"source": "^rs$"})


def test_device_in_two_groups():
    print("device that matches two groups")
    with pytest.raises(MeasurementError, match="more than one group"):
        noise.group_shares({"rs": [1.0], "r1": [1.0]}, {"source": "^rs$", "pad": "^r", "one": "1"})


def test_device_missing_from_total():
    print("devices that fall short of the total")
    with pytest.raises(MeasurementError, match="a device is missing"):
        noise.group_shares({"rs": [1.0], "r1": [1.0]}, {"all": "."}, total=[math.sqrt(2.1)])


def test_parts_are_not_devices(tmp_path):
    print("device totals among their parts")
    path = tmp_path / "noise.txt"
    names = ["frequency", "inoise_spectrum", "onoise_spectrum", "onoise_rs", "onoise_rs_thermal",
             "onoise_rs_1overf", "onoise_r.xdut.rfeed", "onoise_r.xdut.rfeed_thermal",
             "onoise_n.xdut.xcs.xm1.nsg13_lv_nmos", "onoise_n.xdut.xcs.xm1.nsg13_lv_nmos_idid"]
    write_table(path, names, [[4e9, 2e-9, 3e-9, 1e-9, 1e-9, 0, 2e-9, 2e-9, 2e-9, 1.9e-9]])
    record = noise.read_noise(path)
    assert sorted(record.devices) == ["n.xdut.xcs.xm1.nsg13_lv_nmos", "r.xdut.rfeed", "rs"]
    assert record.devices["r.xdut.rfeed"] == pytest.approx([2e-9])


# ngspice .noise of a matched 3 dB pad

@pytest.mark.parametrize("celsius, name", [(85, "nf_pad_85.txt"), (-40, "nf_pad_m40.txt")])
def test_ngspice_pad(tmp_path, celsius, name):
    print(f"ngspice .noise of a matched 3 dB pad at {celsius} C")
    run_ngspice(CASES / "nf_pad.sp", tmp_path)
    record = noise.read_noise(tmp_path / name)
    kelvin = celsius + 273.15
    expected = pad_figure_db(kelvin)
    assert noise.nf_db_at(record, 4e9) == pytest.approx(expected, abs=0.002)
    assert noise.nf_max_db(record, 3.168e9, 4.752e9).value == pytest.approx(expected, abs=0.002)

    # The source share is 1 / F, since the source sits at 290 K
    shares = noise.group_shares_at(record, PAD_GROUPS, 4e9)
    assert shares["source"] == pytest.approx(1 / (1 + kelvin / 290), abs=1e-4)
    assert shares["pad"] == pytest.approx(1 - 1 / (1 + kelvin / 290), abs=1e-4)
    shares = noise.group_shares(record.devices, PAD_GROUPS, record.output_density)
    assert noise.source_kelvin(record.input_density, shares["source"]) == pytest.approx(290, abs=0.05)


def test_post_on_pad(tmp_path, monkeypatch):
    print("noise_post.py figures on the pad at 85 C")
    run_ngspice(CASES / "nf_pad.sp", tmp_path)
    shutil.copy(tmp_path / "nf_pad_85.txt", tmp_path / "noise.txt")
    post = load_post(monkeypatch, tmp_path, PAD_GROUPS)
    figures = dict(post.measure())
    assert list(figures) == ["nf_max_db", "nf_4ghz_db", "share_source_pct", "share_pad_pct"]
    assert figures["nf_max_db"] == pytest.approx(3.4928, abs=0.002)
    assert figures["nf_4ghz_db"] == pytest.approx(3.4928, abs=0.002)
    assert figures["share_source_pct"] == pytest.approx(100 * 290 / (290 + 358.15), abs=0.01)
    assert figures["share_pad_pct"] == pytest.approx(100 * 358.15 / (290 + 358.15), abs=0.01)


def test_post_flags_hot_source(tmp_path, monkeypatch):
    print("noise_post.py on a source set by instance temp")
    # ngspice 45 gives an instance temp=16.85 the noise of 16.85 C + TNOM (27 C), 317.0 K
    run_ngspice(CASES / "nf_pad_instance_temp.sp", tmp_path)
    record = noise.read_noise(tmp_path / "noise.txt")
    shares = noise.group_shares(record.devices, PAD_GROUPS, record.output_density)
    kelvin = noise.source_kelvin(record.input_density, shares["source"])
    assert kelvin == pytest.approx(317.0, abs=0.1)
    post = load_post(monkeypatch, tmp_path, PAD_GROUPS)
    with pytest.raises(MeasurementError, match="317.0 K instead of 290 K"):
        post.measure()


# Missing or garbled input

@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" frequency inoise_spectrum\n", "no data rows"),
    (" frequency onoise_spectrum\n 4e9 1e-9\n", "no column inoise_spectrum"),
    (" frequency inoise_spectrum\n 4e9 nan\n", "inoise_spectrum is nan"),
    (" frequency inoise_spectrum\n 4e9\n", "1 fields"),
    (" frequency inoise_spectrum v(out)\n 4e9 1e-9 1\n", "unexpected column v\\(out\\)"),
    (" frequency inoise_spectrum onoise_rs\n 4e9 1e-9 -1e-9\n", "negative"),
    (" frequency inoise_spectrum\n 4e9 1e-9\n 3e9 1e-9\n", "does not rise"),
])
def test_garbled_file(tmp_path, text, message):
    print(f"garbled noise file: {message}")
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        noise.read_noise(path)


def test_space_in_vector_name(tmp_path):
    print("wrdata all, whose part names hold spaces")
    path = tmp_path / "noise.txt"
    path.write_text(" frequency inoise_spectrum onoise_n.xr1.nr1 onoise_n.xr1.nr1_body thermal noise\n"
                    " 4e9 1e-9 1e-9 1e-9\n")
    with pytest.raises(MeasurementError, match="header names 6 columns"):
        noise.read_noise(path)


def test_band_without_points():
    print("NF band between grid points")
    record = noise.NoiseRecord(frequency=np.array([3e9, 5e9]), input_density=np.full(2, SOURCE_DENSITY))
    with pytest.raises(MeasurementError, match="no frequency point"):
        noise.nf_max_db(record, 3.168e9, 4.752e9)


def test_shares_without_total(tmp_path):
    print("device columns without onoise_spectrum")
    path = tmp_path / "noise.txt"
    write_table(path, ["frequency", "inoise_spectrum", "onoise_rs"], [[3e9, 1e-9, 1e-9], [5e9, 1e-9, 1e-9]])
    record = noise.read_noise(path)
    with pytest.raises(MeasurementError, match="onoise_spectrum is missing"):
        noise.group_shares_at(record, {"source": "^rs$"}, 4e9)


def test_post_without_devices(tmp_path):
    print("noise_post.py on a file with no device columns")
    density = math.sqrt(2) * SOURCE_DENSITY
    write_table(tmp_path / "noise.txt", ["frequency", "inoise_spectrum"],
                [[3e9, density], [4e9, density], [5e9, density]])
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["nf_max_db = 3.0103", "nf_4ghz_db = 3.0103"]
    assert "no per-device columns" in result.stderr


def test_post_without_file(tmp_path):
    print("noise_post.py with no noise.txt")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert result.stdout == ""
