# Noise bench figures

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rfmeasure import MeasurementError  # noqa: E402
from rfmeasure import noise  # noqa: E402
from rfmeasure.post import main, progress, run_folder  # noqa: E402

NOISE_FILE = "noise.raw"

NF_BAND = (3.168e9, 4.752e9)
CENTER = 4e9


# Levels below the core are joined by dots in the schematic (xcore.xcs.xm1)
# and may be joined by underscores once the core is extracted flat (xcore.xcs_xm1).
def core(*levels):
    return r"\.xdut\.xcore" + "".join(rf"[._]{level}" for level in levels) + r"[._]"


# Contributor groups, as regular expressions searched in ngspice's device
# names (n.xdut.xcore.xcs.xm1.nsg13_lv_nmos, r.xdut.xlg.r1). Every device
# must match exactly one group, so a new device fails until it is placed.
GROUPS = {
    "source": r"^rsource$",
    "lg": r"\.xdut\.xlg\.",
    "m1": core("xcs", "xm1"),
    "m2": core("xcg", "xm2"),
    "ls": r"\.xdut\.xls\.",
    "li": r"\.xdut\.xli\.",
    "lout": r"\.xdut\.xlout\.",
    "rdamp": core("xcg", "xrdamp"),
    "bias": core("xbias"),
    "other": "|".join([core("xcascode"), core("xcg", r"xcdec\d+"), core("xcs", "xc(ex|in)"), core("xdcblock"),
                       r"^n\.xm(ref|out)\.", r"^r(en|lead)$"]),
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
    if not record.devices:
        raise MeasurementError(f"{path} holds no device spectra (give noise its summary argument)")

    # Take the noise figure
    highest = noise.nf_max_db(record, *NF_BAND)
    progress(f"nf_max_db is found at {highest.frequency / 1e9:g} GHz")
    figures = [("nf_max_db", highest.value), ("nf_4ghz_db", noise.nf_db_at(record, CENTER))]

    # Take each group's share at the center
    owners = list(noise.assign_groups(record.devices, GROUPS).values())
    progress("devices per group: " + ", ".join(f"{group} {owners.count(group)}" for group in GROUPS))
    for group, share in noise.group_shares_at(record, GROUPS, CENTER).items():
        figures.append((f"share_{group}_pct", 100 * share))

    # Take them again at the top of the band, where NF is highest
    for group, share in noise.group_shares_at(record, GROUPS, NF_BAND[1]).items():
        figures.append((f"share_{group}_top_pct", 100 * share))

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
