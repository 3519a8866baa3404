"""One table of the figures of a signoff sim run, each row with the bench that printed it.

Reads the run's spec/values.csv and the rows of the configuration (its own and the
included ones) and prints a Markdown table.
"""

import argparse
import csv
import os
import sys
import tomllib


class TableError(ValueError):
    pass


def read_rows(config_path):
    """Rows by name from a configuration and every file it includes."""
    rows = {}
    pending = [config_path]
    root = os.path.dirname(os.path.dirname(os.path.abspath(config_path)))
    while pending:
        path = pending.pop()
        try:
            with open(path, "rb") as handle:
                config = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}") from None
        include = config.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            pending.append(os.path.join(root, name))
        for row in config.get("spec", []):
            rows[row["name"]] = row
    return rows


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def meets(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def build(values_path, rows):
    try:
        with open(values_path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"{values_path}: {error}") from None
    if not records:
        raise TableError(f"{values_path}: no figures")

    lines = [
        "| Row | Bench | Figure | Where | Value | Limit | Unit | Status |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for record in records:
        row = rows.get(record["row"])
        if row is None:
            raise TableError(f"{values_path}: row {record['row']} is in no configuration")
        try:
            value = float(record["value"])
        except ValueError:
            raise TableError(f"{values_path}: {record['row']} has no number: {record['value']!r}") from None
        bench, _, figure = row["figure"].partition(".")
        status = "met" if meets(row, value) else "missed"
        if row.get("stretch"):
            status += " (stretch)"
        lines.append(
            f"| {record['row']} | {bench} | {figure} | {record['where']} | {value:.4g} | "
            f"{limit_text(row)} | {record['unit']} | {status} on the {record['netlist']} |"
        )
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff sim run")
    parser.add_argument("config", help="the configuration the run used")
    args = parser.parse_args(argv)
    try:
        print(build(args.values, read_rows(args.config)))
    except TableError as error:
        print(f"table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
