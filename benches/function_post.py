# Enable transient figures

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rfmeasure import MeasurementError, enable  # noqa: E402
from rfmeasure.post import main, progress, run_folder  # noqa: E402
from rfmeasure.wrdata import read_table  # noqa: E402

TONE = 4e9
SOURCE_AMPLITUDE = 0.02
COLUMNS = {
    "out": "v(rfout)",
    "bias": "v(xdut.xcore.g1)",
    "en": "v(en)",
    "bias_voltage": "v(ibias)",
    "supply_current": "i(vsupply)",
    "bias_current": "i(vibias)",
}
AC_COLUMNS = {"out": "v(rfout)", "source": "v(src)"}


def measure():
    supply = os.environ.get("SIGNOFF_VDD")
    if not supply:
        raise MeasurementError("SIGNOFF_VDD is not set")
    folder = run_folder()

    # Read the transient
    path = folder / "function.txt"
    progress(f"reading {path}")
    table = read_table(path)
    columns = {key: table.real(name) for key, name in COLUMNS.items()}
    result = enable.measure(table.real("time"), columns, TONE, SOURCE_AMPLITUDE, float(supply))
    progress(f"enable rises at {result.rise * 1e9:.2f} ns and falls at {result.fall * 1e9:.2f} ns")

    # Compare with the small-signal gain of the same circuit
    path = folder / "function_ac.txt"
    progress(f"reading {path}")
    table = read_table(path)
    small_signal = enable.ac_gain_db(table.real("frequency"), table.complex(AC_COLUMNS["out"]),
                                     table.complex(AC_COLUMNS["source"]), TONE)
    progress(f"gain at {TONE / 1e9:g} GHz is {result.gain_db:.3f} dB in transient "
             f"and {small_signal:.3f} dB small-signal")

    return [
        ("gain_db", result.gain_db),
        ("gain_vs_s21_db", abs(result.gain_db - small_signal)),
        ("settle_ns", result.settle * 1e9),
        ("power_mw", result.power_w * 1e3),
        ("off_ua", result.off_current * 1e6),
    ]


if __name__ == "__main__":
    main(measure)
