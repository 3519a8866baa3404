"""Tables of signoff sim runs as Markdown.

rows: the judged figures of one run (its spec/values.csv), each with the bench that printed it.
figures: every figure that benches printed in one or more runs' logs, by bench and corner,
including benches that no row judges; a run that printed no figure shows its message.
"""

import argparse
import csv
import os
import re
import sys
import tomllib

RUN_LINE = re.compile(r"^(\w+) ([\w.=,+-]+(?: [\w.=,+-]+)*): (.*)$")
FIGURE = re.compile(r"^(\w+)=(\S.*)$")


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


def read_runs(log_paths):
    """(bench, where, figures or message) for every run line in signoff sim logs."""
    runs = []
    for path in log_paths:
        try:
            with open(path) as handle:
                lines = handle.read().splitlines()
        except OSError as error:
            raise TableError(f"{path}: {error}") from None
        for line in lines:
            match = RUN_LINE.match(line)
            if not match or line.startswith(("Not a sign-off", "row ")):
                continue
            bench, where, rest = match.groups()
            pairs = [FIGURE.match(part.strip()) for part in rest.split(",")]
            if all(pairs):
                runs.append((bench, where, {pair.group(1): pair.group(2) for pair in pairs}))
            else:
                runs.append((bench, where, rest))
    if not runs:
        raise TableError("no bench printed a figure or a message in " + ", ".join(map(str, log_paths)))
    return runs


def build_figures(runs):
    lines = ["| Bench | Where | Figures |", "|---|---|---|"]
    for bench, where, result in runs:
        if isinstance(result, dict):
            text = ", ".join(f"{name} = {value}" for name, value in result.items())
        else:
            text = f"no figures: {result}"
        lines.append(f"| {bench} | {where} | {text} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    rows = commands.add_parser("rows", help="judged figures of one run")
    rows.add_argument("values", help="spec/values.csv of a signoff sim run")
    rows.add_argument("config", help="the configuration the run used")
    figures = commands.add_parser("figures", help="every printed figure of one or more runs")
    figures.add_argument("logs", nargs="+", help="what signoff sim printed")
    args = parser.parse_args(argv)
    try:
        if args.command == "rows":
            print(build(args.values, read_rows(args.config)))
        else:
            print(build_figures(read_runs(args.logs)))
    except TableError as error:
        print(f"table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
