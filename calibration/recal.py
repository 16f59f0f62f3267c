#!/usr/bin/env python3
"""Field recalibration of the channel offsets."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "calibration"))
import trim  # noqa: E402

# Stage codes by channel, with the gain that refers a residue to the input
MAIN_CODES = (1, 2, 3)
AUX_CODES = (0, 4)
MAIN_GAIN = 2.0
AUX_GAIN = 2.0 / 3.0

# Boundaries: name, code below, code above, as the trim names them
BOUNDARIES = tuple((name, below, above) for name, _, below, above in trim.BOUNDARIES)

# Figures of the trim's result that the recalibration needs
TRIM_FIGURES = (("code", "seed", "trim_temp", "trim_vdd", "baseline_main_mv", "baseline_aux_mv")
                + tuple(f"correction_{code}_mv" for code in range(5))
                + tuple(f"step_trim_{name}_mv" for name, _, _ in BOUNDARIES))


class RecalError(Exception):
    """A reading or a trim result that the recalibration cannot use."""


def say(text):
    """Print a progress line at once."""
    print(f"recal: {text}", flush=True)


# Arithmetic

def moves(baseline, field):
    """Change of each code's constant, in volts of rebuilt input.

    baseline and field are each channel's residue at zero input, (main, aux) in volts, at the
    trim and where the stage works. A residue offset reaches the rebuilt input divided by its
    channel's gain, so codes 1 to 3 move by -1/2 of the main change and codes 0 and 4 by -3/2
    of the auxiliary one.
    """
    for label, pair in (("baseline", baseline), ("field", field)):
        if len(pair) != 2 or not all(isinstance(value, (int, float)) and math.isfinite(value)
                                     for value in pair):
            raise RecalError(f"the {label} readings are not two finite numbers: {pair!r}")
    change_main = field[0] - baseline[0]
    change_aux = field[1] - baseline[1]
    shift = {code: -change_main / MAIN_GAIN for code in MAIN_CODES}
    shift.update({code: -change_aux / AUX_GAIN for code in AUX_CODES})
    return shift


def recalibrated(constants, baseline, field):
    """The five constants after the recalibration."""
    if sorted(constants) != list(range(5)):
        raise RecalError(f"constants for codes {sorted(constants)}, not 0 to 4")
    shift = moves(baseline, field)
    return {code: constants[code] + shift[code] for code in range(5)}


def steps_left(corrected_steps, baseline, field):
    """Steps of the rebuilt input after the recalibration.

    corrected_steps are the steps that the trim's constants leave at the same conditions, the
    code above less the code below, so each step moves by the change of the constant above
    less the change of the one below.
    """
    if sorted(corrected_steps) != sorted(name for name, _, _ in BOUNDARIES):
        raise RecalError(f"steps at {sorted(corrected_steps)}, not at the four boundaries")
    shift = moves(baseline, field)
    return {name: corrected_steps[name] + shift[above] - shift[below]
            for name, below, above in BOUNDARIES}


# Trim result

HEADER = re.compile(r"^# Trim result: corner (\w+), seed (\d+), mismatch ([01]), stage (.+)$")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def read_trim_result(path):
    """The trim's printed figures, every one that the recalibration needs present and finite."""
    path = Path(path)
    if not path.is_file():
        raise RecalError(f"no trim result at {path}; run make trim first")
    lines = path.read_text().splitlines()
    header = HEADER.match(lines[0]) if lines else None
    if not header:
        raise RecalError(f"{path} does not start with the trim's header line")
    figures = {}
    for number, line in enumerate(lines[1:], start=2):
        match = FIGURE.match(line.strip())
        if not match:
            raise RecalError(f"line {number} of {path} is not 'name = number': {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise RecalError(f"line {number} of {path} gives {match.group(1)} as "
                             f"{match.group(2)!r}") from None
        if not math.isfinite(value):
            raise RecalError(f"line {number} of {path} gives {match.group(1)} as {value}")
        if match.group(1) in figures:
            raise RecalError(f"line {number} of {path} gives {match.group(1)} a second time")
        figures[match.group(1)] = value
    missing = [name for name in TRIM_FIGURES if name not in figures]
    if missing:
        raise RecalError(f"{path} lacks {', '.join(missing)}")
    if figures["code"] != int(figures["code"]) or not 0 <= figures["code"] <= 31:
        raise RecalError(f"{path} gives trim code {figures['code']}")
    if int(header.group(2)) != figures["seed"]:
        raise RecalError(f"{path} names seed {header.group(2)} but gives seed {figures['seed']}")
    die = {"corner": header.group(1), "seed": int(header.group(2)),
           "mismatch": int(header.group(3)), "stage": header.group(4)}
    return die, figures


# Command

def parse_arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trim", type=Path, default=ROOT / "build" / "trim" / "result.txt",
                        help="the trim's result (default build/trim/result.txt, from make trim)")
    parser.add_argument("--corner", default="tt", help="process corner of the die (default tt)")
    parser.add_argument("--temp", type=float, default=27.0,
                        help="temperature where the stage works, in C (default 27)")
    parser.add_argument("--vdd", type=float, default=1.8,
                        help="supply where the stage works, in V (default 1.8)")
    parser.add_argument("--seed", type=int, default=1,
                        help="mismatch seed of the die, as trimmed (default 1)")
    parser.add_argument("--stage", nargs="+", type=Path,
                        help="netlists that define the hoksam subcircuit in place of the "
                             "project's spice/ files (test fixtures)")
    parser.add_argument("--reltol", type=float, default=1e-4,
                        help="transient reltol (default 1e-4, as the trim's readings away from "
                             "its conditions)")
    parser.add_argument("--dir", type=Path, help="working folder (default build/recal)")
    return parser.parse_args(argv)


def run(arguments):
    # Take the die from the command line alone, never from a sign-off run's environment.
    for name in [name for name in os.environ if name.startswith("SIGNOFF_")]:
        del os.environ[name]
    die, result = read_trim_result(arguments.trim)
    stage = " ".join(path.name for path in arguments.stage) if arguments.stage else "spice"
    if (die["corner"], die["seed"], die["stage"]) != (arguments.corner, arguments.seed, stage):
        raise RecalError(f"the trim result is for corner {die['corner']}, seed {die['seed']} and "
                         f"stage {die['stage']}, not {arguments.corner}, {arguments.seed} and "
                         f"{stage}: a recalibration reads the die that was trimmed")
    code = int(result["code"])
    baseline = (result["baseline_main_mv"] * 1e-3, result["baseline_aux_mv"] * 1e-3)
    constants = {stage_code: result[f"correction_{stage_code}_mv"] * 1e-3
                 for stage_code in range(5)}
    steps_trimmed = {name: result[f"step_trim_{name}_mv"] * 1e-3 for name, _, _ in BOUNDARIES}
    say(f"trim code {code}, baseline main {baseline[0] * 1e3:+.4f} mV and auxiliary "
        f"{baseline[1] * 1e3:+.4f} mV at {result['trim_temp']:g} C and {result['trim_vdd']:g} V")

    # Session at the working conditions
    session_arguments = trim.parse_arguments(
        ["--corner", arguments.corner, "--temp", str(arguments.temp), "--vdd", str(arguments.vdd),
         "--seed", str(arguments.seed), "--reltol", str(arguments.reltol),
         "--away-reltol", str(arguments.reltol)]
        + (["--mismatch"] if die["mismatch"] else [])
        + ["--dir", str(arguments.dir or ROOT / "build" / "recal")]
        + (["--stage", *map(str, arguments.stage)] if arguments.stage else []))
    procedure = trim.open_session(session_arguments)
    procedure.use_conditions(arguments.temp, arguments.vdd)

    # Field readings at zero input
    field = (procedure.zero(0, code), procedure.zero(1, code))
    new_constants = recalibrated(constants, baseline, field)
    say(f"main moved {(field[0] - baseline[0]) * 1e3:+.4f} mV and auxiliary "
        f"{(field[1] - baseline[1]) * 1e3:+.4f} mV of residue")

    # Steps left, from the channels' lines at the same conditions
    steps = trim.boundary_steps(procedure.code_lines(code))
    corrected = {name: steps[name] - steps_trimmed[name] for name in steps}
    left = steps_left(corrected, baseline, field)

    print(f"code = {code}")
    print(f"zero_main_mv = {field[0] * 1e3:.6g}")
    print(f"zero_aux_mv = {field[1] * 1e3:.6g}")
    for stage_code in range(5):
        print(f"recalibrated_{stage_code}_mv = {new_constants[stage_code] * 1e3:.6g}")
    for name, _, _ in BOUNDARIES:
        print(f"step_corrected_{name}_mv = {corrected[name] * 1e3:.6g}")
        print(f"step_recalibrated_{name}_mv = {left[name] * 1e3:.6g}")
    print(f"step_recalibrated_error_mv = {trim.worst(list(left.values())) * 1e3:.6g}",
          flush=True)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        run(arguments)
    except (RecalError, trim.TrimError, OSError) as error:
        print(f"recal: error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
