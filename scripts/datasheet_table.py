# Datasheet figures table

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def progress(message):
    print(message, file=sys.stderr, flush=True)


def load_config(path):
    """A configuration with its includes merged, lists added up as signoff does."""
    config = tomllib.loads((ROOT / path).read_text())
    include = config.pop("include", None)
    merged = load_config(include) if include else {}
    for key, value in config.items():
        if isinstance(value, list) and isinstance(merged.get(key), list):
            merged[key] = merged[key] + value
        elif isinstance(value, dict) and isinstance(merged.get(key), dict):
            merged[key] = {**merged[key], **value}
        else:
            merged[key] = value
    return merged


def source(config, figure):
    """Where a figure comes from, read from the configuration that made it."""
    bench_name, _ = figure.split(".", 1)
    cells = {cell["name"]: cell for cell in config.get("cell", [])}
    if bench_name in cells:
        return "layout"
    bench = next((bench for bench in config.get("bench", []) if bench["name"] == bench_name), None)
    if bench is None:
        raise SystemExit(f"error: no bench {bench_name} in the configuration, for {figure}")
    drawn = any("layout" in cell for cell in cells.values())
    if "benches/model.py" in bench.get("command", ""):
        return "model, parameters from the extracted core"
    return "extracted" if drawn else "schematic"


def read_values(path):
    if not path.is_file():
        raise SystemExit(f"error: {path} not found; run signoff run first")
    values = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except ValueError:
                raise SystemExit(f"error: {path} holds an unreadable value '{record['value']}' "
                                 f"for row {record['row']}") from None
            values.setdefault(record["row"], []).append((record["where"], value))
    return values


def number(value):
    text = f"{value:,.0f}" if abs(value) >= 1e4 else f"{value:.4g}"
    return text.replace("-", "\u2212")


def limit(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    parts = []
    if "min" in spec:
        parts.append(f"at least {number(spec['min'])}{unit}")
    if "max" in spec:
        parts.append(f"at most {number(spec['max'])}{unit}")
    return ", ".join(parts) or "printed"


def table(config_path, values_path, command):
    config = load_config(config_path)
    values = read_values(values_path)
    names = [corner["name"] for corner in config.get("corner", [])]
    lines = []
    for spec in config.get("spec", []):
        found = values.get(spec["name"])
        if not found:
            raise SystemExit(f"error: {values_path} holds no value of row {spec['name']}")
        unit = f" {spec['unit']}" if spec.get("unit") else ""
        typical = [value for where, value in found if where.split()[0] == "tt"]
        numbers = [value for _, value in found]
        corners = [name for name in names if any(where.split()[0] == name for where, _ in found)]
        others = sorted({where for where, _ in found if where.split()[0] not in names})
        samples = any("sample" in where for where, _ in found)
        kind = "stretch" if spec.get("stretch") else ("own" if spec["name"] not in LOCKED else "locked")
        where = ", ".join(corners + others) + (f", {spec.get('samples')} seeds" if samples else "")
        lines.append([
            spec.get("about", spec["name"]),
            limit(spec),
            (number(typical[0]) if len(typical) == 1 else
             f"{number(min(typical))} to {number(max(typical))}") + unit if typical else "",
            number(min(numbers)) + unit,
            number(max(numbers)) + unit,
            where,
            kind,
            source(config, spec["figure"]),
            f"``{command}``",
        ])
        progress(f"row {spec['name']}: {len(found)} values")
    return lines


LOCKED = set()


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet's table of figures from signoff runs.")
    parser.add_argument("output", type=Path)
    parser.add_argument("runs", nargs="+",
                        help="CONFIG=VALUES pairs, such as signoff/lna.toml=build/signoff/lna/spec/values.csv")
    arguments = parser.parse_args()

    rows = []
    for pair in arguments.runs:
        config_path, values_path = pair.split("=", 1)
        config = tomllib.loads((ROOT / config_path).read_text())
        if "include" in config:
            LOCKED.update(spec["name"] for spec in tomllib.loads((ROOT / config["include"]).read_text()).get("spec", []))
        progress(f"reading {values_path} for {config_path}")
        rows += table(config_path, ROOT / values_path, f"signoff run {config_path}")

    # Write the table as a list-table
    header = ["Figure", "Limit", "Typical (tt)", "Least", "Greatest", "Corners", "Row", "Source", "Run"]
    out = [".. Generated by scripts/datasheet_table.py (make datasheet-table) from the values.csv",
           "   of each signoff run named in the Run column; do not edit.", "",
           ".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        cells = [str(cell).replace("|", "\\|") for cell in row]
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    arguments.output.write_text("\n".join(out) + "\n")
    progress(f"wrote {arguments.output} with {len(rows)} rows")


if __name__ == "__main__":
    main()
