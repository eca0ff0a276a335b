# Tests of scripts/typical_table.py: the table that `make` prints, with a missed row
# told from a failed run

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "scripts" / "typical_table.py"

OP_LINE = "op tt: supply_ma=6.2395, ibias_v=0.63802, gm1_zd1_3g168=2.1318"
SPARAM_LINE = "sparam tt: s21_min_db=12.64, s11_max_db=-9.69"


def write(folder, bench, status, *lines):
    (folder / f"{bench}.log").write_text("\n".join(lines) + "\nNot a sign-off.\n")
    (folder / f"{bench}.status").write_text(f"{status}\n")


def run(folder, *benches):
    return subprocess.run([sys.executable, str(TABLE), str(folder), *benches], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_all_met(tmp_path):
    print("two benches, every row met")
    write(tmp_path, "op", 0, OP_LINE, "row mirror, met: 0.68 % (at most 5) at tt")
    write(tmp_path, "sparam", 0, SPARAM_LINE, "row s21, met: 12.64 dB (at least 10) at tt")
    result = run(tmp_path, "op", "sparam")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].split() == ["figure", "(extracted,", "tt)", "value"]
    assert [line.split() for line in lines[1:6]] == [
        ["op.supply_ma", "6.2395"], ["op.ibias_v", "0.63802"], ["op.gm1_zd1_3g168", "2.1318"],
        ["sparam.s21_min_db", "12.64"], ["sparam.s11_max_db", "-9.69"]]
    assert lines[6] == "missed rows at tt: none"


@pytest.mark.parametrize("order", [("op", "sparam"), ("sparam", "op")])
def test_miss_is_printed_and_passes(tmp_path, order):
    print("a missed row exits signoff sim with 1, which the table lists and does not fail on, in both orders")
    write(tmp_path, "op", 1, OP_LINE, "row mirror, met: 0.68 % (at most 5) at tt",
          "row miller, missed: 2.131753 (at most 2) at tt")
    write(tmp_path, "sparam", 0, SPARAM_LINE, "row s21, met: 12.64 dB (at least 10) at tt")
    result = run(tmp_path, *order)
    assert result.returncode == 0, result.stderr
    assert "op.gm1_zd1_3g168" in result.stdout and "sparam.s21_min_db" in result.stdout
    tail = result.stdout.splitlines()[-2:]
    assert tail == ["missed rows at tt:", "  row miller, missed: 2.131753 (at most 2) at tt"]


def test_failed_run_fails_after_the_table(tmp_path):
    print("a run with no figure line fails, and the other bench's figures are still printed")
    write(tmp_path, "op", 0, OP_LINE)
    write(tmp_path, "sparam", 1, "error: ngspice: sparam.sp: timestep too small")
    result = run(tmp_path, "op", "sparam")
    assert result.returncode == 1
    assert "op.supply_ma" in result.stdout
    assert "sparam failed: no figures for sparam at tt (exit status 1)" in result.stderr
    assert "timestep too small" in result.stderr


def test_unmeasured_row_is_a_failure(tmp_path):
    print("exit 1 with figures and a missed row, but another row not measured, is a failed run")
    write(tmp_path, "op", 1, OP_LINE, "row miller, missed: 2.13 (at most 2) at tt", "row mirror, not measured")
    result = run(tmp_path, "op")
    assert result.returncode == 1
    assert "op failed: exit status 1, verdicts missed, not measured" in result.stderr


def test_exit_one_without_a_miss_is_a_failure(tmp_path):
    print("exit 1 with figures but every row met is a failed run")
    write(tmp_path, "op", 1, OP_LINE, "row mirror, met: 0.68 % (at most 5) at tt")
    result = run(tmp_path, "op")
    assert result.returncode == 1
    assert "op failed: exit status 1, verdicts met" in result.stderr


def test_other_exit_status_is_a_failure(tmp_path):
    print("exit 2 (a configuration that can't be read) fails even with a missed row printed")
    write(tmp_path, "op", 2, OP_LINE, "row miller, missed: 2.13 (at most 2) at tt")
    result = run(tmp_path, "op")
    assert result.returncode == 1
    assert "op failed: exit status 2" in result.stderr


def test_exit_zero_without_figures_is_a_failure(tmp_path):
    print("exit 0 with no figure line fails")
    write(tmp_path, "op", 0, "row mirror, met: 0.68 % (at most 5) at tt")
    result = run(tmp_path, "op")
    assert result.returncode == 1
    assert "no figures for op at tt (exit status 0)" in result.stderr


@pytest.mark.parametrize("missing", ["log", "status"])
def test_missing_file_is_a_failure(tmp_path, missing):
    print(f"a bench without its {missing} file fails")
    write(tmp_path, "op", 0, OP_LINE)
    (tmp_path / f"op.{missing}").unlink()
    result = run(tmp_path, "op")
    assert result.returncode == 1
    assert f"op.{missing} not found" in result.stderr


def test_garbled_figure_fails(tmp_path):
    print("a figure without '=' fails")
    write(tmp_path, "op", 0, "op tt: supply_ma=6.2, ibias_v")
    result = run(tmp_path, "op")
    assert result.returncode != 0
    assert "unreadable figure" in result.stderr


def test_no_bench_fails(tmp_path):
    print("no bench named fails")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "usage" in result.stderr
