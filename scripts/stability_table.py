# Stability figures table

import re
import sys
from pathlib import Path

FIGURES = ["k_min", "k_min_ghz", "mu_min", "mu_min_ghz", "delta_max", "delta_max_ghz"]


def figures(log, corner):
    """The stability figures that 'signoff sim' printed at one corner."""
    if not log.is_file():
        raise SystemExit(f"error: {log} not found")
    for line in log.read_text().splitlines():
        match = re.match(rf"stability {re.escape(corner)}: (.*)$", line)
        if match:
            found = dict(pair.split("=", 1) for pair in match[1].split(", ") if "=" in pair)
            missing = [name for name in FIGURES if name not in found]
            if missing:
                raise SystemExit(f"error: {log} has no {', '.join(missing)} at {corner}")
            return [found[name] for name in FIGURES]
    raise SystemExit(f"error: {log} has no stability figures at {corner}")


def main():
    if len(sys.argv) < 3:
        raise SystemExit("usage: stability_table.py FOLDER CORNER...")
    folder, corners = Path(sys.argv[1]), sys.argv[2:]

    # Read every corner before printing
    rows = [[corner] + figures(folder / f"{corner}.log", corner) for corner in corners]

    # Print one row a corner
    header = ["corner (schematic)"] + FIGURES
    widths = [max(len(str(row[column])) for row in rows + [header]) for column in range(len(header))]
    for row in [header] + rows:
        print("  ".join(f"{value:<{width}}" for value, width in zip(row, widths)).rstrip())


if __name__ == "__main__":
    main()
