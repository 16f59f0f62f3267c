#!/usr/bin/env python3
"""Multi-carrier SNDR of the model with each trim sample's ratio error and steps."""

import argparse
import concurrent.futures
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "calibration"))
import parameters as model  # noqa: E402
import trim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

BOUNDARY_NAMES = ("m3", "m1", "p1", "p3")
SAMPLE_FOLDER = re.compile(r"^(tt|ss_cold|ff_hot)_sample_(\d+)$")


def say(text):
    print(f"model_sweep: {text}", flush=True)


def read_sample(path):
    """Code, ratio error and boundary steps from one trim command's output."""
    figures = model.read_figures(
        Path(path).read_text(),
        ("code", "ratio_error_pct") + tuple(f"step_{name}_mv" for name in BOUNDARY_NAMES)
        + tuple(f"step_corrected_{name}_mv" for name in BOUNDARY_NAMES), str(path))
    code = figures["code"]
    if code != int(code) or not 0 <= code <= 31:
        raise model.ModelError(f"{path} gives trim code {code}")
    return {
        "code": int(code),
        "ratio_error_pct": figures["ratio_error_pct"],
        "steps": {name: figures[f"step_{name}_mv"] * 1e-3 for name in BOUNDARY_NAMES},
        "corrected": {name: figures[f"step_corrected_{name}_mv"] * 1e-3
                      for name in BOUNDARY_NAMES},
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
    """Die and corrections of one sample, before and after the per-code correction.

    Before, the die carries the sample's own steps and the backend adds nothing. After, the
    backend takes away the steps of the model with the sample's ratio, and the die carries
    what the sample had left.
    """
    code = sample["code"]
    # Give the die the sample's ratio first, so that its steps are counted once.
    ratio = sample["ratio_error_pct"] - model.ratio_error_pct(parameters, code)
    lines = model.code_lines(parameters, code, ratio)
    own_steps = trim.boundary_steps(lines)
    constants = trim.corrections(lines)
    before = {name: sample["steps"][name] - own_steps[name] for name in BOUNDARY_NAMES}
    return {
        "before": ((ratio,) + die_levels(before), (0.0,) * 5),
        "after": ((ratio,) + die_levels(sample["corrected"]),
                  tuple(constants[stage_code] for stage_code in range(5))),
    }


def sweep_sample(name, corner_file, sample, folder, signal, slope, loaded, empty):
    """Peak SNDR of each mode of one sample, before and after the correction."""
    parameters = model.read_corner_package(corner_file)
    folder.mkdir(parents=True, exist_ok=True)
    binary = model.compile_model(corner_file, folder)
    peaks = {}
    for label, (die, corrections) in settings(parameters, sample).items():
        curves = model.sweep(binary, folder, signal, slope, loaded, empty, sample["code"],
                             corrections, die=die, tag=label, report=False)
        for mode, points in curves.items():
            levels = sorted(points)
            peaks[(label, 1 if mode == "dual" else 0)] = model.peak(
                levels, [points[level][0] for level in levels])[1]
    say(f"{name}: code {sample['code']}, ratio {sample['ratio_error_pct']:+.4f}%, dual "
        f"{peaks[('before', 1)]:.2f} / {peaks[('after', 1)]:.2f} dB, plain "
        f"{peaks[('before', 0)]:.2f} / {peaks[('after', 0)]:.2f} dB (before / after)")
    return peaks


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "hoksam",
                        help="sign-off output folder whose trim samples to use "
                             "(default build/signoff/hoksam)")
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "model_sweep",
                        help="working folder (default build/model_sweep)")
    parser.add_argument("--jobs", type=int, default=4, help="samples at once (default 4)")
    arguments = parser.parse_args(argv)
    try:
        folders = sorted(path for path in (arguments.run / "spec" / "trim").glob("*_sample_*")
                         if SAMPLE_FOLDER.match(path.name))
        if not folders:
            raise model.ModelError(f"no trim samples under {arguments.run / 'spec' / 'trim'}")
        samples = {path.name: read_sample(path / "command.log") for path in folders}
        say(f"{len(samples)} trim samples from {arguments.run}")
        signal, slope, loaded, empty = model.multicarrier()
        with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = {}
            for name, sample in samples.items():
                corner = SAMPLE_FOLDER.match(name).group(1)
                corner_file = ROOT / "model" / "corners" / f"{corner}.sv"
                futures[name] = pool.submit(sweep_sample, name, corner_file, sample,
                                            arguments.dir / name, signal, slope, loaded, empty)
            peaks = {name: future.result() for name, future in futures.items()}
        table = arguments.dir / "sweep.csv"
        with open(table, "w") as handle:
            handle.write("sample,code,ratio_error_pct,dual_before_db,dual_after_db,"
                         "plain_before_db,plain_after_db\n")
            for name, values in peaks.items():
                sample = samples[name]
                handle.write(f"{name},{sample['code']},{sample['ratio_error_pct']:.6g},"
                             f"{values[('before', 1)]:.4f},{values[('after', 1)]:.4f},"
                             f"{values[('before', 0)]:.4f},{values[('after', 0)]:.4f}\n")
        say(f"table in {table}")
        for label in ("before", "after"):
            dual = [values[(label, 1)] for values in peaks.values()]
            gain = [values[(label, 1)] - values[(label, 0)] for values in peaks.values()]
            print(f"sweep_sndr_{label}_least_db = {min(dual):.4g}")
            print(f"sweep_sndr_{label}_median_db = {statistics.median(dual):.4g}")
            print(f"sweep_sndr_{label}_largest_db = {max(dual):.4g}")
            print(f"sweep_gain_{label}_least_db = {min(gain):.4g}")
            print(f"sweep_gain_{label}_median_db = {statistics.median(gain):.4g}")
            print(f"sweep_gain_{label}_largest_db = {max(gain):.4g}", flush=True)
    except (model.ModelError, trim.TrimError, OSError) as error:
        print(f"model_sweep: error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
