# Typical-corner figures table, the missed rows, and the runs that failed

import re
import sys
from pathlib import Path

from simlog import read_log

# "row NAME, VERDICT: ..." or "row NAME, VERDICT" and nothing after it
VERDICT = re.compile(r"^row \S+, ([^:(]+?)\s*(?::|\(|$)")


def outcome(folder, bench):
    """The bench's figures at tt, its missed-row lines, and why its run failed ('' if it didn't).

    signoff sim exits 1 both when a row is missed and when a run fails, so an exit of 1
    counts as misses only when the figure line is there, at least one row is missed and
    every row has a verdict of met or missed.
    """
    log, status_file = folder / f"{bench}.log", folder / f"{bench}.status"
    for path in (log, status_file):
        if not path.is_file():
            return {}, [], f"{path} not found"
    status = status_file.read_text().strip()
    figures = read_log(log).get("tt", {}).get(bench, {})
    lines = log.read_text().splitlines()
    verdicts = [(line, match[1]) for line in lines if (match := VERDICT.match(line))]
    missed = [line for line, verdict in verdicts if verdict == "missed"]
    verdicts = {verdict for _, verdict in verdicts}
    if not figures:
        return figures, missed, f"no figures for {bench} at tt (exit status {status})"
    if status == "0":
        return figures, missed, ""
    if status == "1" and missed and verdicts <= {"met", "missed"}:
        return figures, missed, ""
    return figures, missed, f"exit status {status}, verdicts {', '.join(sorted(verdicts)) or 'none'}"


def main():
    folder, benches = Path(sys.argv[1]), sys.argv[2:]
    if not benches:
        raise SystemExit("usage: typical_table.py FOLDER BENCH...")
    results = {bench: outcome(folder, bench) for bench in benches}

    # Print one row a figure, from every bench that printed its figures
    rows = [(bench, name, value) for bench, (figures, _, _) in results.items() for name, value in figures.items()]
    if rows:
        width = max(len(f"{bench}.{name}") for bench, name, _ in rows)
        print(f"{'figure (extracted, tt)':<{width}}  value")
        for bench, name, value in rows:
            print(f"{bench + '.' + name:<{width}}  {value}")

    # Then the missed rows, which do not fail the command, and the failed runs, which do
    missed = [line for _, lines, _ in results.values() for line in lines]
    print("missed rows at tt:" if missed else "missed rows at tt: none")
    for line in missed:
        print(f"  {line}")
    failed = [(bench, reason) for bench, (_, _, reason) in results.items() if reason]
    for bench, reason in failed:
        log = folder / f"{bench}.log"
        if log.is_file():
            print("\n".join(log.read_text().splitlines()[-20:]), file=sys.stderr)
        print(f"error: {bench} failed: {reason}; see {log}", file=sys.stderr)
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
