# Two-tone bench figures

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rfmeasure import MeasurementError  # noqa: E402
from rfmeasure import linearity  # noqa: E402
from rfmeasure.post import main, progress, run_folder  # noqa: E402

TONE_LOW = 3.995e9
TONE_HIGH = 4.005e9

# Available power per tone from the 50 ohm source, and the file each run writes
LEVELS_DBM = {-35.0: "twotone_-35.txt", -30.0: "twotone_-30.txt"}

# IIP3 is extrapolated from a slope of 3, so a measured slope further off
# means the levels are outside the weakly nonlinear range.
SLOPE_TOLERANCE = 0.5


def measure():
    folder = run_folder()
    results = []
    for pin_dbm, name in sorted(LEVELS_DBM.items()):
        path = folder / name
        progress(f"reading {path} ({pin_dbm:g} dBm per tone)")
        time, values = linearity.read_waveform(path)
        step = linearity.uniform_step(time)
        result = linearity.two_tone(values, step, TONE_LOW, TONE_HIGH, pin_dbm)
        progress(f"window of {result.samples} samples, tones at {result.fundamental_dbv[0]:.2f} and "
                 f"{result.fundamental_dbv[1]:.2f} dBV, IM3 at {result.im3_dbv[0]:.2f} and "
                 f"{result.im3_dbv[1]:.2f} dBV over a floor of {result.floor_dbv:.1f} dBV, "
                 f"IIP3 {result.iip3_lower_dbm:.2f} dBm from the lower and "
                 f"{result.iip3_upper_dbm:.2f} dBm from the upper sideband")
        results.append(result)

    # Check the IM3 slope between the levels
    quiet, loud = results
    slope = linearity.im3_slope(quiet, loud)
    if abs(slope - 3) > SLOPE_TOLERANCE:
        raise MeasurementError(
            f"IM3 slope is {slope:.2f} dB/dB, not 3 within {SLOPE_TOLERANCE}, so IIP3 cannot be extrapolated")
    return [("iip3_dbm", quiet.iip3_dbm), ("im3_slope", slope)]


if __name__ == "__main__":
    main(measure)
