# Typical-corner figures table

import re
import sys
from pathlib import Path


def figures(log, bench):
    """The figures that 'signoff sim' printed for one bench at tt."""
    for line in log.read_text().splitlines():
        match = re.match(rf"{re.escape(bench)} tt: (.*)$", line)
        if match:
            return [pair.split("=", 1) for pair in match[1].split(", ")]
    raise SystemExit(f"error: {log} has no figures for {bench} at tt")


def main():
    folder, benches = Path(sys.argv[1]), sys.argv[2:]
    if not benches:
        raise SystemExit("usage: typical_table.py FOLDER BENCH...")

    # Print one row a figure
    rows = [(bench, name, value) for bench in benches for name, value in figures(folder / f"{bench}.log", bench)]
    width = max(len(f"{bench}.{name}") for bench, name, _ in rows)
    print(f"{'figure (extracted, tt)':<{width}}  value")
    for bench, name, value in rows:
        print(f"{bench + '.' + name:<{width}}  {value}")


if __name__ == "__main__":
    main()
