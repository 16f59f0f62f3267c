#!/usr/bin/env python3
"""Stage record check"""

import argparse
import os
import sys

VREF = 0.5
COLUMNS = ("sample", "held", "residue", "code", "flag", "applied")
REFERENCE_SIGN = {0: -1, 1: -1, 2: 0, 3: 1, 4: 1}


class RecordError(Exception):
    pass


def read_record(path):
    # Resolve a bench's file from its run folder
    if not os.path.isabs(path) and "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    if not os.path.isfile(path):
        raise RecordError(f"record {path} is missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or tuple(lines[0]) != COLUMNS:
        raise RecordError(f"record {path} lacks the header '{' '.join(COLUMNS)}'")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise RecordError(f"line {number} of {path} has {len(fields)} fields, not {len(COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"line {number} of {path} is not numeric: {' '.join(fields)}")
        if any(value != value for value in values):
            raise RecordError(f"line {number} of {path} holds nan")
        rows.append(dict(zip(COLUMNS, values)))
    if not rows:
        raise RecordError(f"record {path} has no samples")
    return rows


def rebuild(row):
    # Invert residue = G*vin - D*Vref with the gain that the flag names
    code = int(round(row["code"]))
    if code not in REFERENCE_SIGN:
        return None
    gain = 2.0 / 3.0 if row["flag"] > 0.5 else 2.0
    return (row["residue"] + REFERENCE_SIGN[code] * VREF) / gain


def count_switch_overs(rows):
    # Count channel changes between consecutive samples, each direction
    to_aux = to_main = 0
    for before, after in zip(rows, rows[1:]):
        if before["flag"] < 0.5 <= after["flag"]:
            to_aux += 1
        if before["flag"] >= 0.5 > after["flag"]:
            to_main += 1
    return to_aux, to_main


def judge(rows, reference):
    errors = 0
    worst = 0.0
    for row in rows:
        rebuilt = rebuild(row)
        if rebuilt is None:
            errors += 1
            continue
        miss = abs(rebuilt - row[reference])
        worst = max(worst, miss)
        if miss > VREF / 16:
            errors += 1
    largest_residue = max(abs(row["residue"]) for row in rows)
    codes = sorted({int(round(row["code"])) for row in rows})
    return {
        "code_errors": errors,
        "worst_miss_mv": worst * 1e3,
        "margin_mv": (VREF - largest_residue) * 1e3,
        "codes_seen": len(codes),
        "codes": codes,
        "switch_overs": count_switch_overs(rows),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rebuild the input from a stage record and count code errors.")
    parser.add_argument("record", help="file written by a stage bench, relative to SIGNOFF_DIR when set")
    parser.add_argument("--reference", choices=("held", "applied"), default="held",
                        help="held: the main sampler's held input; applied: the source's input")
    parser.add_argument("--require-all-codes", action="store_true", help="fail unless codes 0 to 4 all occur")
    parser.add_argument("--require-switch-overs", action="store_true",
                        help="fail unless the channel changes both ways between samples")
    arguments = parser.parse_args(argv)

    print(f"stage_record: reading {arguments.record}", flush=True)
    try:
        rows = read_record(arguments.record)
    except RecordError as error:
        print(f"stage_record: error: {error}", file=sys.stderr)
        return 2
    result = judge(rows, arguments.reference)
    print(f"stage_record: {len(rows)} samples, codes {result['codes']}, "
          f"switch-overs to aux {result['switch_overs'][0]}, to main {result['switch_overs'][1]}", flush=True)

    # Refuse a record that does not exercise the stage
    if arguments.require_all_codes and result["codes"] != [0, 1, 2, 3, 4]:
        print(f"stage_record: error: codes {result['codes']} do not cover 0 to 4", file=sys.stderr)
        return 1
    if arguments.require_switch_overs and min(result["switch_overs"]) == 0:
        print("stage_record: error: the channel does not switch both ways", file=sys.stderr)
        return 1

    print(f"code_errors = {result['code_errors']}")
    print(f"margin_mv = {result['margin_mv']:.3f}")
    print(f"worst_miss_mv = {result['worst_miss_mv']:.3f}")
    print(f"codes_seen = {result['codes_seen']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
