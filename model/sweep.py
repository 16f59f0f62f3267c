#!/usr/bin/env python3
"""Multi-carrier SNDR of the model with each trim sample's ratio error and steps."""

import argparse
import concurrent.futures
import re
import statistics
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "calibration"))
import parameters as model  # noqa: E402
import trim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

BOUNDARY_NAMES = ("m3", "m1", "p1", "p3")
SAMPLE_FOLDER = re.compile(r"^(tt|ss_cold|ff_hot)_sample_(\d+)$")

# Steps of each setting, as the trim's command prints them
# After the 27 C trim alone the backend holds the trim's constants, and after the field
# recalibration it holds the constants moved by the change of both channels' offsets.
SETTINGS = {"trim": "step_corrected_{}_mv", "recalibrated": "step_recalibrated_{}_mv"}


def say(text):
    print(f"model_sweep: {text}", flush=True)


def read_sample(path):
    """Code, ratio error and the boundary steps of each setting from one trim command's output."""
    names = ("code", "ratio_error_pct") + tuple(
        pattern.format(name) for pattern in SETTINGS.values() for name in BOUNDARY_NAMES)
    figures = model.read_figures(Path(path).read_text(), names, str(path))
    code = figures["code"]
    if code != int(code) or not 0 <= code <= 31:
        raise model.ModelError(f"{path} gives trim code {code}")
    return {
        "code": int(code),
        "ratio_error_pct": figures["ratio_error_pct"],
        "steps": {label: {name: figures[pattern.format(name)] * 1e-3 for name in BOUNDARY_NAMES}
                  for label, pattern in SETTINGS.items()},
    }


def die_levels(steps):
    """Channel levels in volts of residue that give these rebuilt-input steps.

    The rebuilt error of code 2 stays put. Each code's error is its neighbour's plus or minus
    the boundary's step, and a level moves the residue by the channel's gain times it.
    """
    errors = {2: 0.0}
    errors[1] = errors[2] - steps["m1"]
    errors[0] = errors[1] - steps["m3"]
    errors[3] = errors[2] + steps["p1"]
    errors[4] = errors[3] + steps["p3"]
    return (2.0 * errors[1], 0.0, 2.0 * errors[3], 2 / 3 * errors[0], 0.0, 2 / 3 * errors[4])


def settings(parameters, sample):
    """Die and corrections of one sample after the trim alone and after the recalibration.

    The backend takes away the steps of the model with the sample's ratio, and the die
    carries the steps that the sample had left in each setting.
    """
    code = sample["code"]
    # Give the die the sample's ratio first, so that its steps are counted once.
    ratio = sample["ratio_error_pct"] - model.ratio_error_pct(parameters, code)
    constants = trim.corrections(model.code_lines(parameters, code, ratio))
    corrections = tuple(constants[stage_code] for stage_code in range(5))
    return {label: ((ratio,) + die_levels(sample["steps"][label]), corrections)
            for label in SETTINGS}


def sweep_sample(name, corner_file, sample, folder, record):
    """Peak SNDR of each mode of one sample, after the trim and after the recalibration."""
    start = time.monotonic()
    parameters = model.read_corner_package(corner_file)
    folder.mkdir(parents=True, exist_ok=True)
    binary = model.compile_model(corner_file, folder)
    peaks = {}
    for label, (die, corrections) in settings(parameters, sample).items():
        curves = model.sweep(binary, folder, record, sample["code"], corrections, die=die,
                             tag=label, report=False)
        for mode in model.MODES:
            peaks[(label, mode)] = curves[mode]["peak"]
    for label in SETTINGS:
        steps = " ".join(f"{sample['steps'][label][name] * 1e3:+.3f}" for name in BOUNDARY_NAMES)
        dual, plain = peaks[(label, "dual")], peaks[(label, "plain")]
        say(f"{name}: code {sample['code']}, ratio {sample['ratio_error_pct']:+.4f}%, after the "
            f"{'trim alone' if label == 'trim' else 'recalibration'} steps {steps} mV, SNDR "
            f"{dual[1]:.2f} dB at {dual[0]:+.1f} dBFS against {plain[1]:.2f} dB at "
            f"{plain[0]:+.1f} dBFS, gain {dual[1] - plain[1]:+.2f} dB")
    say(f"{name} took {time.monotonic() - start:.0f} s")
    return peaks


def spread(peaks, label, corner):
    """Least and largest SNDR, and least, median and largest gain, of one setting at a corner."""
    chosen = [values for name, values in peaks.items()
              if corner == "all" or SAMPLE_FOLDER.match(name).group(1) == corner]
    if not chosen:
        raise model.ModelError(f"no samples at {corner}")
    dual = [values[(label, "dual")][1] for values in chosen]
    gain = [values[(label, "dual")][1] - values[(label, "plain")][1] for values in chosen]
    return {"sndr_least": min(dual), "sndr_largest": max(dual), "gain_least": min(gain),
            "gain_median": statistics.median(gain), "gain_largest": max(gain)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "hoksam",
                        help="sign-off output folder whose trim samples to use "
                             "(default build/signoff/hoksam)")
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "model_sweep",
                        help="working folder (default build/model_sweep)")
    parser.add_argument("--jobs", type=int, default=2, help="samples at once (default 2)")
    arguments = parser.parse_args(argv)
    try:
        folders = sorted(path for path in (arguments.run / "spec" / "trim").glob("*_sample_*")
                         if SAMPLE_FOLDER.match(path.name))
        if not folders:
            raise model.ModelError(f"no trim samples under {arguments.run / 'spec' / 'trim'}")
        samples = {path.name: read_sample(path / "command.log") for path in folders}
        say(f"{len(samples)} trim samples from {arguments.run}")
        record = model.multicarrier()
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            futures = {}
            for name, sample in samples.items():
                corner = SAMPLE_FOLDER.match(name).group(1)
                corner_file = ROOT / "model" / "corners" / f"{corner}.sv"
                futures[name] = pool.submit(sweep_sample, name, corner_file, sample,
                                            arguments.dir / name, record)
            peaks = {name: future.result() for name, future in futures.items()}

        # Table of every sample
        table = arguments.dir / "sweep.csv"
        with open(table, "w") as handle:
            handle.write("sample,code,ratio_error_pct,setting,"
                         + ",".join(f"step_{name}_mv" for name in BOUNDARY_NAMES)
                         + ",dual_level_dbfs,dual_db,plain_level_dbfs,plain_db,gain_db\n")
            for name, values in peaks.items():
                sample = samples[name]
                for label in SETTINGS:
                    dual, plain = values[(label, "dual")], values[(label, "plain")]
                    steps = ",".join(f"{sample['steps'][label][boundary] * 1e3:.6g}"
                                     for boundary in BOUNDARY_NAMES)
                    handle.write(f"{name},{sample['code']},{sample['ratio_error_pct']:.6g},"
                                 f"{label},{steps},{dual[0]:.1f},{dual[1]:.4f},{plain[0]:.1f},"
                                 f"{plain[1]:.4f},{dual[1] - plain[1]:.4f}\n")
        say(f"table in {table}")

        # Spread of each setting by corner and over all samples
        corners = sorted({SAMPLE_FOLDER.match(name).group(1) for name in peaks})
        for label in SETTINGS:
            for corner in corners + ["all"]:
                for name, value in spread(peaks, label, corner).items():
                    print(f"sweep_{label}_{corner}_{name}_db = {value:.4g}", flush=True)
    except (model.ModelError, trim.TrimError, OSError) as error:
        print(f"model_sweep: error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
