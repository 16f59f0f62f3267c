#!/usr/bin/env python3
"""Trim search on the model with its noise, over seeded dice."""

import argparse
import math
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "calibration"))
import parameters as model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# Readings, as the trim takes them
VREF = 0.5
VIN_MAIN = VREF / 16
VIN_AUX = 3 * VREF / 8
MIDDLE_CODE = 16

# Dice
# Each die shifts the auxiliary ratio by a normal draw whose sigma covers the untrimmed spread
# of the trim's mismatch samples. The model's noise gives each reading its own draw.
DICE = 100
DIE_SEED = 7
RATIO_SIGMA_PCT = 0.3
LIMIT_PCT = 0.15


def say(text):
    print(f"model_trim: {text}", flush=True)


class Search:
    """The trim's search run on every die at once."""

    def __init__(self, binary, folder, dice_ratio, average):
        self.binary = binary
        self.folder = folder
        self.dice_ratio = dice_ratio
        self.average = average
        self.cache = {}
        self.calls = 0
        self.main_slopes = self.slopes(VIN_MAIN, 0, [MIDDLE_CODE] * len(dice_ratio))

    def slopes(self, vin, force_aux, codes):
        """Each die's slope from averaged readings at +vin and -vin."""
        inputs = [1.0] * self.average + [-1.0] * self.average
        # Give each die's run its own noise seed, as each reading of a die has its own noise.
        self.calls += 1
        plan = [model.plan_line(scale=vin, force_aux=force_aux, trim_code=code,
                                noise_seed=(1000 * self.average + self.calls) * 1000 + die + 1,
                                die=(ratio, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0))
                for die, (code, ratio) in enumerate(zip(codes, self.dice_ratio))]
        runs = model.convert(self.binary, self.folder, inputs, [0.0] * len(inputs), plan,
                             f"trim_{self.average}")
        slopes = []
        for rows in runs:
            if any(row[0] != 2 for row in rows):
                raise model.ModelError("a trim reading came with a code other than 2")
            high = numpy.mean([row[2] for row in rows[:self.average]])
            low = numpy.mean([row[2] for row in rows[self.average:]])
            slopes.append((high - low) / (2 * vin))
        return slopes

    def errors(self, codes):
        """Each die's ratio error in % at its code, read through the model."""
        missing = sorted({(die, code) for die, code in enumerate(codes)
                          if (die, code) not in self.cache})
        if missing:
            aux = self.slopes(VIN_AUX, 1, codes)
            for die, code in enumerate(codes):
                self.cache[(die, code)] = (3 * aux[die] / self.main_slopes[die] - 1) * 100
        return [self.cache[(die, code)] for die, code in enumerate(codes)]

    def run(self):
        """Bits from the MSB down, then the nearer of the code and its upper neighbour."""
        codes = [0] * len(self.dice_ratio)
        for bit in range(4, -1, -1):
            trials = [code | (1 << bit) for code in codes]
            errors = self.errors(trials)
            codes = [trial if error < 0 else code
                     for code, trial, error in zip(codes, trials, errors)]
            say(f"bit {bit} decided for {len(codes)} dice")
        upper = [min(code + 1, 31) for code in codes]
        here = self.errors(codes)
        above = self.errors(upper)
        return [up if code < 31 and abs(error_up) < abs(error) else code
                for code, up, error, error_up in zip(codes, upper, here, above)]


def true_errors(parameters, codes, dice_ratio):
    """Noise-free ratio error of each die at its trimmed code, in %."""
    return [model.ratio_error_pct(parameters, code, ratio)
            for code, ratio in zip(codes, dice_ratio)]


def spread(values):
    """Mean, sigma, least, largest and the count beyond the limit."""
    if not values:
        raise model.ModelError("no dice to take a spread of")
    array = numpy.asarray(values)
    return (float(array.mean()), float(array.std()), float(array.min()), float(array.max()),
            int(numpy.sum(numpy.abs(array) > LIMIT_PCT)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner-file", type=Path, default=ROOT / "model" / "corners" / "tt.sv",
                        help="model corner to trim on (default model/corners/tt.sv)")
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "model_trim",
                        help="working folder (default build/model_trim)")
    parser.add_argument("--averages", type=int, nargs="+", default=[1, 1024],
                        help="conversions a reading (default 1 and 1024)")
    arguments = parser.parse_args(argv)
    try:
        arguments.dir.mkdir(parents=True, exist_ok=True)
        parameters = model.read_corner_package(arguments.corner_file)
        if parameters["NOISE_MAIN"] <= 0 or parameters["NOISE_AUX"] <= 0:
            raise model.ModelError(f"{arguments.corner_file} has no noise to trim with")
        binary = model.compile_model(arguments.corner_file, arguments.dir)
        dice_ratio = list(numpy.random.default_rng(DIE_SEED).normal(0.0, RATIO_SIGMA_PCT, DICE))
        say(f"{DICE} dice on the {parameters['CORNER']} corner, ratio sigma "
            f"{RATIO_SIGMA_PCT}%, noise {parameters['NOISE_MAIN'] * 1e6:.0f} uV main and "
            f"{parameters['NOISE_AUX'] * 1e6:.0f} uV auxiliary")
        for average in arguments.averages:
            say(f"searching with {average} conversions a reading")
            codes = Search(binary, arguments.dir, dice_ratio, average).run()
            mean, sigma, least, largest, beyond = spread(true_errors(parameters, codes,
                                                                     dice_ratio))
            print(f"trimmed_mean_pct_{average} = {mean:.6g}")
            print(f"trimmed_sigma_pct_{average} = {sigma:.6g}")
            print(f"trimmed_least_pct_{average} = {least:.6g}")
            print(f"trimmed_largest_pct_{average} = {largest:.6g}")
            print(f"trimmed_beyond_limit_{average} = {beyond}", flush=True)
    except (model.ModelError, OSError) as error:
        print(f"model_trim: error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
