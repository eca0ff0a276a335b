# Bench post-processing harness

import math
import os
import sys
from pathlib import Path

from rfmeasure import MeasurementError


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def progress(message):
    # Progress goes to stderr, so that stdout holds only figures
    print(message, file=sys.stderr, flush=True)


def main(measure):
    """Run measure(), which returns (name, value) pairs, and print them once all are good."""
    try:
        figures = measure()
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is {value}")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
