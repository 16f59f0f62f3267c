#!/usr/bin/env python3
"""Converter figures of an ideal stage with planted channel errors, against a known estimate."""

import argparse
import re
import statistics
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "calibration"))
import parameters as model  # noqa: E402
import sweep as model_sweep  # noqa: E402
import trim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# Known estimate
# Made outside the project on 256 frames within ±1.25 V, with the stage's noise and an ideal
# 10-bit backend: the error-free stage's gain, and what an offset between the channels or a
# ratio error costs it, in dB.
KNOWN_GAIN_DB = 4.5
KNOWN_OFFSET_COST_DB = {0.25: 0.3, 0.5: 1.1, 1.0: 3.4, 1.5: 5.6}
KNOWN_RATIO_COST_DB = {0.1: 0.6}

# Other records for the error-free gain's spread
OTHER_SEEDS = (1, 2, 3)


def say(text):
    print(f"model_estimate: {text}", flush=True)


def offset_die(offset):
    """A die whose auxiliary channel rebuilds the input offset by this many volts."""
    steps = {"m3": -offset, "m1": 0.0, "p1": 0.0, "p3": offset}
    return (0.0,) + model_sweep.die_levels(steps)


def figure_name(kind, value, unit):
    """A figure's name with its planted value, such as cost_offset_0p25_mv_db."""
    return f"cost_{kind}_{value:g}_{unit}".replace(".", "p").replace("-", "minus_")


class Estimate:
    """Sweeps of one ideal corner, each planted error against the error-free stage."""

    def __init__(self, binary, folder, code):
        self.binary, self.folder, self.code = binary, folder, code
        self.record = model.multicarrier()
        self.inputs = model.write_inputs(folder / "estimate.inputs", self.record.signal,
                                         self.record.slope)

    def peaks(self, label, die=(0.0,) * 7, corrections=(0.0,) * 5, modes=("dual",),
              record=None):
        curves = model.sweep(self.binary, self.folder, record or self.record, self.code,
                             corrections, die=die, tag=re.sub(r"\W+", "_", label), report=False,
                             modes=modes)
        for mode in modes:
            level, sndr, mtpr = curves[mode]["peak"]
            say(f"{label}, {mode}: peak SNDR {sndr:.2f} dB at {level:+.1f} dBFS, MTPR {mtpr:.1f} dB")
        return {mode: curves[mode]["peak"] for mode in modes}

    def at_level(self, level, die=(0.0,) * 7, corrections=(0.0,) * 5):
        """SNDR with the auxiliary channel at one level of the project's record."""
        found = model.measure(self.binary, self.folder, self.inputs, self.record,
                              [("dual", level)], self.code, corrections, die, "fixed")
        return found[("dual", level)][0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner-file", type=Path, default=ROOT / "model" / "corners" / "nominal.sv",
                        help="ideal corner to plant the errors in (default model/corners/nominal.sv)")
    parser.add_argument("--noise-file", type=Path, default=ROOT / "model" / "corners" / "tt.sv",
                        help="corner whose input-referred noise the stage takes "
                             "(default model/corners/tt.sv)")
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "model_estimate",
                        help="working folder (default build/model_estimate)")
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        # Ideal corner with the stage's noise
        arguments.dir.mkdir(parents=True, exist_ok=True)
        parameters = model.read_corner_package(arguments.corner_file)
        noisy = model.read_corner_package(arguments.noise_file)
        parameters.update(CORNER="estimate", NOISE_MAIN=noisy["NOISE_MAIN"],
                          NOISE_AUX=noisy["NOISE_AUX"])
        if parameters["NOISE_MAIN"] <= 0 or parameters["NOISE_AUX"] <= 0:
            raise model.ModelError(f"{arguments.noise_file} has no noise to take")
        corner_file = arguments.dir / "estimate_corner.sv"
        corner_file.write_text(model.corner_package(
            parameters, f"{arguments.corner_file.name} with the noise of {arguments.noise_file.name}"))
        binary = model.compile_model(corner_file, arguments.dir)
        code = model.trimmed_code(parameters)
        say(f"{arguments.corner_file.name} at trim code {code}, noise "
            f"{parameters['NOISE_MAIN'] * 1e6:.0f} uV main and {parameters['NOISE_AUX'] * 1e6:.0f} uV "
            f"auxiliary from {arguments.noise_file.name}, {model.FRAMES} frames")
        estimate = Estimate(binary, arguments.dir, code)

        # Error-free stage against a plain one
        free = estimate.peaks("error-free", modes=model.MODES)
        level, reference = free["dual"][0], free["dual"][1]
        gain = reference - free["plain"][1]
        say(f"error-free gain {gain:.2f} dB, known estimate about {KNOWN_GAIN_DB} dB")
        print(f"error_free_gain_db = {gain:.4g}", flush=True)

        # The same on other records
        gains = [gain]
        for seed in OTHER_SEEDS:
            other = estimate.peaks(f"error-free on record seed {seed}", modes=model.MODES,
                                   record=model.multicarrier(seed=seed))
            gains.append(other["dual"][1] - other["plain"][1])
            say(f"error-free gain on record seed {seed} {gains[-1]:.2f} dB")
        print(f"error_free_gain_least_db = {min(gains):.4g}")
        print(f"error_free_gain_mean_db = {statistics.mean(gains):.4g}")
        print(f"error_free_gain_largest_db = {max(gains):.4g}", flush=True)

        # Each planted error, at its own peak and at the error-free peak's level
        def report(label, name, known, die, corrections=(0.0,) * 5):
            sndr = estimate.peaks(label, die=die, corrections=corrections)["dual"][1]
            fixed = estimate.at_level(level, die=die, corrections=corrections)
            known_text = f", known estimate {known} dB" if known is not None else ""
            say(f"{label} costs {reference - sndr:.2f} dB at its own peak and "
                f"{reference - fixed:.2f} dB at {level:+.1f} dBFS{known_text}")
            print(f"{name}_db = {reference - sndr:.4g}")
            print(f"{name}_fixed_level_db = {reference - fixed:.4g}", flush=True)

        # Offsets between the channels, in both signs
        for offset, known in KNOWN_OFFSET_COST_DB.items():
            for sign in (1, -1):
                report(f"offset {sign * offset:+g} mV", figure_name("offset", sign * offset, "mv"),
                       known, offset_die(sign * offset * 1e-3))

        # Ratio errors, with the steps that they make and with those corrected
        for ratio, known in KNOWN_RATIO_COST_DB.items():
            for sign in (1, -1):
                die = (sign * ratio,) + (0.0,) * 6
                name = figure_name("ratio", sign * ratio, "pct")
                report(f"ratio {sign * ratio:+g}%", name, known, die)
                constants = trim.corrections(model.code_lines(parameters, code, sign * ratio))
                report(f"ratio {sign * ratio:+g}% with its steps corrected", f"{name}_corrected",
                       None, die, tuple(constants[stage_code] for stage_code in range(5)))
        estimate.inputs.unlink()
    except (model.ModelError, trim.TrimError, OSError) as error:
        print(f"model_estimate: error: {error}", file=sys.stderr, flush=True)
        return 1
    say(f"took {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
