# Noise bench figures

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rfmeasure import MeasurementError  # noqa: E402
from rfmeasure import noise  # noqa: E402
from rfmeasure.post import main, progress, run_folder  # noqa: E402

NOISE_FILE = "noise.txt"

NF_BAND = (3.168e9, 4.752e9)
CENTER = 4e9

# Contributor groups, as regular expressions searched in ngspice's flattened
# device names (n.xdut.xcore.xcs.xm1.nsg13_lv_nmos, r.xdut.xlg.r1). Every
# device must match exactly one group, so a new device fails until it is placed.
GROUPS = {
    "lg": r"\.xlg\.",
    "m1": r"\.xcs\.xm1\.",
    "m2": r"\.xcg\.xm2\.",
    "coils": r"\.x(ls|li|lout)\.|\.xcs\.xcin\.",
    "rdamp": r"\.xcg\.xrdamp\.",
    "bias": r"\.xbias\.",
    "source": r"^rsource$",
    "other": r"\.x(cascode|dcblock)\.|\.xcs\.xcex\.|\.xcg\.xcdec\d\.|^n\.xm(ref|out)\.|^r(en|lead)$",
}

# The source group must hold the source resistor alone, because its share
# and F together give its noise temperature, which must be 290 K.
SOURCE_GROUP = "source"
SOURCE_KELVIN_TOLERANCE = 1.0


def measure():
    path = run_folder() / NOISE_FILE
    progress(f"reading {path}")
    record = noise.read_noise(path)
    progress(f"{record.frequency.size} points from {record.frequency[0] / 1e9:g} "
             f"to {record.frequency[-1] / 1e9:g} GHz, {len(record.devices)} devices")

    # Take the noise figure
    highest = noise.nf_max_db(record, *NF_BAND)
    progress(f"nf_max_db is found at {highest.frequency / 1e9:g} GHz")
    figures = [("nf_max_db", highest.value), ("nf_4ghz_db", noise.nf_db_at(record, CENTER))]

    if not record.devices:
        progress("no per-device columns, so no shares are printed and the source temperature is not checked")
        return figures

    # Take each group's share at the center
    for group, share in noise.group_shares_at(record, GROUPS, CENTER).items():
        figures.append((f"share_{group}_pct", 100 * share))

    # Check the source temperature at every point
    shares = noise.group_shares(record.devices, GROUPS, record.output_density)
    kelvin = noise.source_kelvin(record.input_density, shares[SOURCE_GROUP])
    worst = kelvin[np.argmax(np.abs(kelvin - noise.REFERENCE_KELVIN))]
    if abs(worst - noise.REFERENCE_KELVIN) > SOURCE_KELVIN_TOLERANCE:
        raise MeasurementError(
            f"the source resistor's noise temperature reaches {worst:.1f} K instead of "
            f"{noise.REFERENCE_KELVIN:g} K, so F is wrong")
    progress(f"source resistor noise temperature {worst:.2f} K")
    return figures


if __name__ == "__main__":
    main(measure)
