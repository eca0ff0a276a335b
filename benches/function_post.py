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
    "bias": "v(xdut.xcore.g1)",
    "en": "v(en)",
    "bias_voltage": "v(ibias)",
    "supply_current": "i(vsupply)",
    "bias_current": "i(vibias)",
}
GAIN_COLUMNS = {"out": "v(rfout)", "en": "v(en)", "bias": "v(xdut.xcore.g1)"}
AC_COLUMNS = {"out": "v(rfout)", "source": "v(src)"}


def read(folder, name, columns):
    path = folder / name
    progress(f"reading {path}")
    table = read_table(path)
    return table.real("time"), {key: table.real(column) for key, column in columns.items()}


def measure():
    supply = os.environ.get("SIGNOFF_VDD")
    if not supply:
        raise MeasurementError("SIGNOFF_VDD is not set")
    supply = float(supply)
    folder = run_folder()

    # Gain, enabled from time zero
    time, columns = read(folder, "function_gain.txt", GAIN_COLUMNS)
    gain = enable.measure_gain(time, columns["out"], columns["en"], TONE, SOURCE_AMPLITUDE, supply)
    enabled_bias = enable.operating_point(time, columns["bias"])
    start, stop = gain.window
    progress(f"gain over {start * 1e9:.2f} to {stop * 1e9:.2f} ns is {gain.gain_db:.3f} dB, "
             f"halves {gain.first_half_db:.4f} and {gain.second_half_db:.4f} dB")
    progress(f"g1 sits at {enabled_bias:.4f} V enabled")

    # Small-signal gain at the same point
    path = folder / "function_ac.txt"
    progress(f"reading {path}")
    table = read_table(path)
    small_signal = enable.ac_gain_db(table.real("frequency"), table.complex(AC_COLUMNS["out"]),
                                     table.complex(AC_COLUMNS["source"]), TONE)
    progress(f"gain at {TONE / 1e9:g} GHz is {gain.gain_db:.3f} dB in transient "
             f"and {small_signal:.3f} dB small-signal")

    # Enable pulse
    time, columns = read(folder, "function.txt", COLUMNS)
    result = enable.measure(time, columns, supply, enabled_bias)
    progress(f"enable rises at {result.rise * 1e9:.2f} ns and falls at {result.fall * 1e9:.2f} ns")
    progress(f"g1 moves from {result.before:.4f} V and settles {result.settle * 1e9:.1f} ns after the rise")

    return [
        ("gain_db", gain.gain_db),
        ("gain_vs_s21_db", abs(gain.gain_db - small_signal)),
        ("settle_ns", result.settle * 1e9),
        ("power_mw", result.power_w * 1e3),
        ("off_ua", result.off_current * 1e6),
    ]


if __name__ == "__main__":
    main(measure)
