"""Side-by-side figures of two sign-off runs that differ only in the first time step.

python3 -m katydid.robustness CONFIG BASE.csv CHANGED.csv [CONFIG BASE.csv CHANGED.csv ...]
    --base-step 20n --changed-step 15n
reads the values.csv that each `signoff run` leaves, for one or more
configurations, and writes doc/robustness.md as Markdown on standard output, for
the rows whose bench is a converter deck (one that includes the converter's
simulator settings). It exits non-zero when such a row is missing from either run.
"""

import argparse
import csv
import datetime
import pathlib
import sys
import tomllib

SETTINGS = "benches/simulator.inc"

# A pair agrees within the larger of an absolute tolerance in the figure's unit
# and 3% of the figure. The output's 1 mV is 0.083% of 1.2 V.
ABSOLUTE = {"mV": 1.0, "V": 1e-3, "us": 1.0, "ns": 1.0}
ERROR_PCT = 100 * 1e-3 / 1.2
RELATIVE = 0.03


class RunError(Exception):
    """A values file that cannot be compared."""


def converter_rows(config):
    """Names of the rows of a configuration, its included files too, read from converter decks."""
    path = pathlib.Path(config)
    try:
        settings = tomllib.loads(path.read_text())
        included = tomllib.loads(pathlib.Path(settings["include"]).read_text()) if "include" in settings else {}
        decks = {bench["name"]: pathlib.Path(bench["deck"]) for bench in settings.get("bench", []) if "deck" in bench}
        converter = {name for name, deck in decks.items() if SETTINGS in deck.read_text()}
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"cannot read {config}: {error}") from error
    specs = included.get("spec", []) + settings.get("spec", [])
    rows = {spec["name"] for spec in specs if spec.get("figure", "").split(".")[0] in converter}
    if not rows:
        raise RunError(f"{config} has no row on a converter deck")
    return rows


def read(path, rows):
    """{(row, where): (value, unit)} of one run; a sample's figures keep their order."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise RunError(f"cannot read {path}: {error}") from error
    if not lines or set(lines[0]) < {"row", "where", "value", "unit"}:
        raise RunError(f"{path} has no row, where, value and unit columns")
    figures = {}
    for line in lines:
        if line["row"] not in rows:
            continue
        key, number = (line["row"], line["where"]), 1
        while key in figures:
            number += 1
            key = (line["row"], f"{line['where']} #{number}")
        try:
            figures[key] = (float(line["value"]), line["unit"])
        except ValueError as error:
            raise RunError(f"{path}: {line['row']} at {line['where']}: {error}") from error
    return figures


def tolerance(row, value, unit):
    absolute = ERROR_PCT if unit == "%" and row.startswith("regulation") else ABSOLUTE.get(unit, 0.0)
    return max(absolute, RELATIVE * abs(value))


def compare(base, changed):
    """[(row, where, base, changed, unit, agrees)] over the rows of both runs."""
    missing = sorted(set(base) ^ set(changed))
    if missing:
        raise RunError("rows in one run only: " + ", ".join(f"{row} at {where}" for row, where in missing))
    pairs = []
    for (row, where), (value, unit) in sorted(base.items()):
        other = changed[(row, where)][0]
        pairs.append((row, where, value, other, unit, abs(other - value) <= tolerance(row, value, unit)))
    return pairs


def markdown(pairs, base_step, changed_step, date):
    outside = [pair for pair in pairs if not pair[5]]
    lines = [
        "# Robustness run",
        "",
        f"Every converter deck was run at every corner twice, with the first time step of tran",
        f"at {base_step} and at {changed_step}, on {date} (the runs of `make robustness`, schematic). The first",
        "runs are those of the sign-off run of the same commit and of `make startup-cases`.",
        "Two figures agree when they lie within 1 mV, 1 us or 3% of the figure,",
        "whichever is larger (1 mV of the output is 0.083% of regulation error).",
        f"{len(pairs) - len(outside)} of {len(pairs)} pairs agree.",
        "",
        f"| row | where | {base_step} | {changed_step} | unit | agrees |",
        "|---|---|---|---|---|---|",
    ]
    for row, where, value, other, unit, agrees in pairs:
        lines.append(f"| {row} | {where} | {value:.6g} | {other:.6g} | {unit} | {'yes' if agrees else 'no'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="+", metavar="CONFIG BASE CHANGED")
    parser.add_argument("--base-step", required=True)
    parser.add_argument("--changed-step", required=True)
    parser.add_argument("--date", default=datetime.date.today().isoformat())
    args = parser.parse_args(argv)
    try:
        if len(args.runs) % 3:
            raise RunError("give each configuration with its two values files")
        pairs = []
        for config, base, changed in zip(*[iter(args.runs)] * 3):
            rows = converter_rows(config)
            pairs += compare(read(base, rows), read(changed, rows))
    except RunError as error:
        print(f"robustness: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(markdown(pairs, args.base_step, args.changed_step, args.date))
    return 0


if __name__ == "__main__":
    sys.exit(main())
