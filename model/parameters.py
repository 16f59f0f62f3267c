#!/usr/bin/env python3
"""Stage model against its transistors, and the converter figures of the model."""

import argparse
import collections
import concurrent.futures
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "calibration"))
import stage_record  # noqa: E402
import trim  # noqa: E402

# Design values
VREF = 0.5
HOLD_TIME = 89.5e-9
LAG_LIMIT_PS = 50.0
STAGE_CODE = 16

# Block decks and the figures each must print
BLOCK_DECKS = {
    "scaler": ("benches/scaler.sp", ("input_loading",)),
    "lag": ("benches/lag.sp", ("lag_aux_main_ps_code0", "lag_aux_main_ps_code16",
                               "lag_aux_main_ps_code31", "lag_flash_main_ps")),
    "flash": ("benches/flash.sp", ("offset_m3_mv", "offset_m1_mv", "offset_p1_mv",
                                   "offset_p3_mv")),
    "mdac": ("benches/mdac.sp", ("main_gain", "main_gain_neg", "main_gain_pos",
                                 "main_offset_mv", "main_reference_neg", "main_reference_pos",
                                 "aux_gain", "aux_gain_neg", "aux_gain_pos", "aux_offset_mv",
                                 "aux_reference_neg", "aux_reference_pos")),
    "ota_loop": ("benches/ota_loop.sp", ("dc_loop_gain", "pm_deg", "beta_gbw_mhz")),
    "noise": ("benches/noise.sp", ("main_uv", "aux_uv")),
}
STAGE_DECK = "benches/stage_dc.sp"
MODEL_SOURCES = ("model/hoksam_backend.sv", "model/hoksam_model.sv", "rtl/decoder.sv",
                 "tb/model_tb.sv")

# Finer flash search
# The flash deck halves a 192 mV window eight times, which its rows need, and prints the
# centre of the last 0.75 mV window. The command's own copy of the deck halves it fourteen
# times, to 12 uV, so that the model takes measured comparator offsets.
FLASH_SEARCH = (("while step < 8\n", "while step < 14\n"), ("let step = 8\n", "let step = 14\n"))
DECK_CHANGES = {"flash": FLASH_SEARCH}

# Multi-carrier record
# 64 frames of 1024 samples at 5 MS/s. Each frame carries fresh 64-QAM data on 120 of 128 tone
# slots, bins 5 + 3k of the frame, with every sixteenth slot left empty for MTPR.
FRAME = 1024
FRAMES = 64
SAMPLE_RATE = 5e6
FIRST_BIN = 5
SPACING = 3
SLOTS = 128
EMPTY_EVERY = 16
SIGNAL_SEED = 2026
NOISE_SEED = 1

# Levels
# The source is held to the specified ±1.25 V, and 0 dBFS is the power of a sine of that peak.
SOURCE_LIMIT = 1.25
FULL_SCALE_RMS = SOURCE_LIMIT / math.sqrt(2)

# Sweep
# A coarse pass over the first 16 frames finds each peak in 2 dB steps from -26 dBFS to
# -2 dBFS, and a Fibonacci search on the whole record places it on a 0.1 dB grid, 1.7 dB either
# side of its start.
MODES = ("dual", "plain")
COARSE_FRAMES = 16
COARSE_LEVELS_DB = tuple(-26.0 + 2.0 * k for k in range(13))
FINE_STEP_DB = 0.1
FINE_REACH = 17
FIBONACCI = (1, 2, 3, 5, 8, 13, 21, 34, 55, 89)

# Transfer over a slow ramp
RAMP_POINTS = 520


class ModelError(Exception):
    """A block deck, the stage or the model that the command cannot use."""


def say(text):
    """Print a progress line at once."""
    print(f"model: {text}", flush=True)


# Numbers from bench output

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(text, names, source):
    """Take the named figures from a bench's output, every one present and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ModelError(f"{source} printed {match.group(1)} as '{match.group(2)}'")
            if not math.isfinite(value):
                raise ModelError(f"{source} printed {match.group(1)} as {value}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{source} did not print {', '.join(missing)}")
    return found


def ratio_table(text, source):
    """The scaler's ratio error by code, from its progress lines."""
    table = {}
    for line in text.splitlines():
        match = re.match(r"^progress: code (\d+) error (\S+) %$", line.strip())
        if match:
            table[int(match.group(1))] = float(match.group(2))
    if sorted(table) != list(range(32)):
        raise ModelError(f"{source} gave the ratio of {len(table)} codes, not all 32")
    return [table[code] for code in range(32)]


def check_lag(figures):
    """Fail when a channel lags the other by more than the plan allows at codes 0, 16 or 31."""
    for code in (0, 16, 31):
        lag = figures[f"lag_aux_main_ps_code{code}"]
        if abs(lag) > LAG_LIMIT_PS:
            raise ModelError(f"the channels are {lag:.1f} ps apart at code {code}, more than "
                             f"{LAG_LIMIT_PS:g} ps")


# Settling

def settling_error(beta_gbw_hz, phase_margin_deg, t):
    """Unsettled share of a step after t in a two-pole loop, as the model computes it."""
    crossover = 2 * math.pi * beta_gbw_hz
    second_pole = crossover / math.tan(math.radians(90 - phase_margin_deg))
    integrator = crossover * math.sqrt(1 + (crossover / second_pole) ** 2)
    natural = math.sqrt(integrator * second_pole)
    damping = 0.5 * math.sqrt(second_pole / integrator)
    if damping < 0.999:
        root = math.sqrt(1 - damping ** 2)
        return math.exp(-damping * natural * t) * (
            math.cos(root * natural * t) + damping / root * math.sin(root * natural * t))
    if damping > 1.001:
        root = math.sqrt(damping ** 2 - 1)
        s1 = -natural * (damping - root)
        s2 = -natural * (damping + root)
        return (s2 * math.exp(s1 * t) - s1 * math.exp(s2 * t)) / (s2 - s1)
    return (1 + natural * t) * math.exp(-natural * t)


def closed_loop(loop_gain, beta_gbw_hz, phase_margin_deg):
    """Share of the capacitor gain that the loop delivers by the end of hold."""
    return 1 / (1 + 1 / loop_gain) * (1 - settling_error(beta_gbw_hz, phase_margin_deg,
                                                         HOLD_TIME))


# Parameters

def parameters_from(figures, table, corner):
    """The model's parameter set from the block decks' figures."""
    loop_gain = figures["dc_loop_gain"]
    beta_gbw = figures["beta_gbw_mhz"] * 1e6
    phase_margin = figures["pm_deg"]
    delivered = closed_loop(loop_gain, beta_gbw, phase_margin)
    return {
        "CORNER": corner,
        "INPUT_LOADING": figures["input_loading"],
        "LAG_AUX": figures["lag_aux_main_ps_code16"] * 1e-12,
        "LAG_FLASH": figures["lag_flash_main_ps"] * 1e-12,
        "THRESHOLD_OFFSET_M3": figures["offset_m3_mv"] * 1e-3,
        "THRESHOLD_OFFSET_M1": figures["offset_m1_mv"] * 1e-3,
        "THRESHOLD_OFFSET_P1": figures["offset_p1_mv"] * 1e-3,
        "THRESHOLD_OFFSET_P3": figures["offset_p3_mv"] * 1e-3,
        "CAPACITOR_GAIN_MAIN": figures["main_gain"] / delivered,
        "CAPACITOR_GAIN_AUX": figures["aux_gain"] / delivered,
        "CAPACITOR_GAIN_MAIN_NEG": figures["main_gain_neg"] / delivered,
        "CAPACITOR_GAIN_MAIN_POS": figures["main_gain_pos"] / delivered,
        "CAPACITOR_GAIN_AUX_NEG": figures["aux_gain_neg"] / delivered,
        "CAPACITOR_GAIN_AUX_POS": figures["aux_gain_pos"] / delivered,
        "OFFSET_MAIN": figures["main_offset_mv"] * 1e-3,
        "OFFSET_AUX": figures["aux_offset_mv"] * 1e-3,
        "REFERENCE_GAIN_MAIN_POS": figures["main_reference_pos"],
        "REFERENCE_GAIN_MAIN_NEG": figures["main_reference_neg"],
        "REFERENCE_GAIN_AUX_POS": figures["aux_reference_pos"],
        "REFERENCE_GAIN_AUX_NEG": figures["aux_reference_neg"],
        "LOOP_GAIN": loop_gain,
        "BETA_GBW_HZ": beta_gbw,
        "PHASE_MARGIN_DEG": phase_margin,
        "OUTPUT_SWING": 1.0,
        "NOISE_MAIN": figures["main_uv"] * 1e-6,
        "NOISE_AUX": figures["aux_uv"] * 1e-6,
        "RATIO_TABLE": table,
    }


def corner_package(parameters, source):
    """SystemVerilog text of the corner package."""
    lines = [
        f"// Hoksam model corner: {parameters['CORNER']}",
        f"// Written by model/parameters.py from {source}. Do not edit by hand.",
        "",
        "package hoksam_corner;",
        "",
        f'  localparam string CORNER = "{parameters["CORNER"]}";',
        "",
    ]
    for name, value in parameters.items():
        if name not in ("CORNER", "RATIO_TABLE"):
            lines.append(f"  localparam real {name} = {value!r};")
    lines += [
        "",
        "  // Trim table",
        "  // Give the auxiliary ratio's error by code, in percent.",
        "  function automatic real ratio_error_pct(input logic [4:0] code);",
        "    case (code)",
    ]
    for code, value in enumerate(parameters["RATIO_TABLE"]):
        lines.append(f"      5'd{code}: return {value!r};")
    lines += [
        "      default: return 0.0;",
        "    endcase",
        "  endfunction",
        "",
        "endpackage",
        "",
    ]
    return "\n".join(lines)


def read_corner_package(path):
    """Parameters back from a corner package."""
    text = Path(path).read_text()
    parameters = {"CORNER": re.search(r'CORNER = "([^"]*)"', text).group(1)}
    for name, value in re.findall(r"localparam real (\w+) = (\S+);", text):
        parameters[name] = float(value)
    table = [float(value) for value in re.findall(r"5'd\d+: return (\S+);", text)]
    if len(table) != 32:
        raise ModelError(f"{path} holds {len(table)} ratio codes, not 32")
    parameters["RATIO_TABLE"] = table
    return parameters


# Channel lines by stage code

def code_lines(parameters, trim_code, die_ratio_pct=0.0):
    """Slope and intercept of the residue against the source input for each stage code."""
    delivered = parameters["INPUT_LOADING"] * closed_loop(
        parameters["LOOP_GAIN"], parameters["BETA_GBW_HZ"], parameters["PHASE_MARGIN_DEG"])
    aux_division = division(parameters, trim_code, die_ratio_pct)

    def slope(name, share=1.0):
        return parameters[name] * delivered * share

    return {
        0: (slope("CAPACITOR_GAIN_AUX_NEG", aux_division),
            parameters["OFFSET_AUX"] + VREF * parameters["REFERENCE_GAIN_AUX_NEG"]),
        1: (slope("CAPACITOR_GAIN_MAIN_NEG"),
            parameters["OFFSET_MAIN"] + VREF * parameters["REFERENCE_GAIN_MAIN_NEG"]),
        2: (slope("CAPACITOR_GAIN_MAIN"), parameters["OFFSET_MAIN"]),
        3: (slope("CAPACITOR_GAIN_MAIN_POS"),
            parameters["OFFSET_MAIN"] - VREF * parameters["REFERENCE_GAIN_MAIN_POS"]),
        4: (slope("CAPACITOR_GAIN_AUX_POS", aux_division),
            parameters["OFFSET_AUX"] - VREF * parameters["REFERENCE_GAIN_AUX_POS"]),
    }


def division(parameters, trim_code, die_ratio_pct=0.0):
    """The auxiliary scaler's division at a trim code, as the model applies it."""
    return (1 + (parameters["RATIO_TABLE"][trim_code] + die_ratio_pct) / 100) / 3


def ratio_error_pct(parameters, trim_code, die_ratio_pct=0.0):
    """Ratio of the channels' slopes at D = 0 against 1/3, in %, as the trim reads it."""
    return (3 * parameters["CAPACITOR_GAIN_AUX"] * division(parameters, trim_code, die_ratio_pct)
            / parameters["CAPACITOR_GAIN_MAIN"] - 1) * 100


def trimmed_code(parameters):
    """The code whose ratio of the channels' slopes lies nearest 1/3."""
    return min(range(32), key=lambda code: abs(ratio_error_pct(parameters, code)))


# Multi-carrier record and its figures

def tone_slots():
    """Bins of the loaded and the empty tones within a frame."""
    slots = [FIRST_BIN + SPACING * index for index in range(SLOTS)]
    empty = slots[EMPTY_EVERY // 2::EMPTY_EVERY]
    loaded = [slot for slot in slots if slot not in empty]
    return loaded, empty


Record = collections.namedtuple("Record", "signal slope loaded empty")


def multicarrier(frames=FRAMES, seed=SIGNAL_SEED):
    """Samples and slopes of the QAM record at 1 V rms, with its loaded and empty bins.

    Each frame draws its own 64-QAM symbols, so no two frames repeat. A tone a cos(wt + p)
    is written as I cos(wt) - Q sin(wt) from the symbol I + jQ, and the slope is its
    derivative at each sample, which the model needs for its lags.
    """
    loaded, empty = tone_slots()
    generator = numpy.random.default_rng(seed)
    axis = numpy.arange(-7, 8, 2)
    in_phase = generator.choice(axis, (frames, len(loaded)))
    quadrature = generator.choice(axis, (frames, len(loaded)))
    t = numpy.arange(FRAME) / SAMPLE_RATE
    omega = 2 * numpy.pi * numpy.array(loaded) * SAMPLE_RATE / FRAME
    cosine = numpy.cos(numpy.outer(t, omega))
    sine = numpy.sin(numpy.outer(t, omega))
    signal = (cosine @ in_phase.T - sine @ quadrature.T).T.reshape(-1)
    slope = -(sine @ (omega * in_phase).T + cosine @ (omega * quadrature).T).T.reshape(-1)
    norm = math.sqrt(numpy.mean(signal ** 2))
    return Record(signal / norm, slope / norm, loaded, empty)


def level_scale(level_dbfs):
    """Source volts for each volt rms of the record at a level in dBFS."""
    return FULL_SCALE_RMS * 10 ** (level_dbfs / 20)


def spectrum_figures(samples, reference, loaded, empty, frame=FRAME):
    """SNDR and MTPR in dB of a record of whole frames.

    SNDR takes the whole record against its unclipped input, scaled by the gain that fits
    best, so that clipping and distortion on the loaded bins count as error. MTPR takes each
    frame's own spectrum, and sets the mean power of the loaded bins over all frames against
    that of the empty ones.
    """
    samples = numpy.asarray(samples, dtype=float)
    reference = numpy.asarray(reference, dtype=float)
    if samples.ndim != 1 or len(samples) < frame or len(samples) % frame:
        raise ModelError(f"a record of {len(samples)} samples is not whole frames of {frame}")
    if 2 * (max(loaded + empty) + 1) > frame:
        raise ModelError("the frame is too short for its tones")
    if reference.shape != samples.shape:
        raise ModelError(f"{len(reference)} input samples against {len(samples)} in the record")
    if not numpy.all(numpy.isfinite(samples)) or not numpy.all(numpy.isfinite(reference)):
        raise ModelError("the record holds a value that is not finite")
    record = samples - numpy.mean(samples)
    applied = reference - numpy.mean(reference)
    gain = numpy.dot(record, applied) / numpy.dot(applied, applied)
    error = record - gain * applied
    power = numpy.abs(numpy.fft.rfft(record.reshape(-1, frame), axis=1)) ** 2
    empty_power = power[:, empty].mean()
    if numpy.dot(error, error) <= 0 or empty_power <= 0:
        raise ModelError("the record has no error power, so its SNDR is unbounded")
    sndr = 10 * math.log10(gain ** 2 * numpy.dot(applied, applied) / numpy.dot(error, error))
    return sndr, 10 * math.log10(power[:, loaded].mean() / empty_power)


# Simulations

def inline(text, depth=0):
    """Text with $ROOT resolved and every .include of the project's files read in place.

    ngspice resolves $ROOT in an .include path from the environment, but not inside a model's
    parameters (the decoder's d_cosim library), so the project's includes are read in here as
    signoff does.
    """
    if depth > 5:
        raise ModelError("includes nest more than five deep")
    lines = []
    for line in text.replace("$ROOT", str(ROOT)).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith(str(ROOT)):
            path = Path(words[1])
            if not path.is_file():
                raise ModelError(f"an include names {path}, which does not exist")
            lines.append(f"* {path.relative_to(ROOT)}")
            lines.append(inline(path.read_text(), depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def change_deck(text, changes, deck):
    """The deck's text with each change made, every one at exactly one place."""
    for old, new in changes:
        count = text.count(old)
        if count != 1:
            raise ModelError(f"{deck} holds '{old.strip()}' {count} times, so the command "
                             f"cannot change it to '{new.strip()}'")
        text = text.replace(old, new)
    return text


def compose_deck(deck, header, netlist, folder, changes=()):
    """A signoff-style deck with the corner's header, the blocks' netlist and any changes."""
    lines = change_deck(inline((ROOT / deck).read_text()), changes, deck).splitlines()
    body = "\n".join(lines[1:]) + "\n"
    parts = [lines[0], header, netlist]
    # Add the kit cells that the deck uses and nothing defines.
    cells = trim.standard_cells(netlist + body)
    if cells:
        parts.append(cells)
    parts.append(body)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / Path(deck).name
    path.write_text("\n".join(parts))
    return path


# Start-up settings of every deck, as signoff gives them to its own runs
SPICE_INIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
              "set ngbehavior=hsa")


def deck_environment(folder):
    """The environment for a deck: signoff's start-up file where signoff runs the command.

    Run by hand, the command writes the same settings to the deck's folder. Without
    ngbehavior=hsa the kit's models read differently, and the lag deck gave -41.75 ps of
    flash lag where the sign-off gives -48.83 ps.
    """
    environment = dict(os.environ)
    if not environment.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    return environment


def run_deck(name, path):
    """Run one deck in its folder with ngspice, and fail on any error."""
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True,
                            text=True, env=deck_environment(path.parent))
    text = result.stdout + result.stderr
    (path.parent / "run.log").write_text(text)
    errors = [line for line in text.splitlines()
              if re.match(r"^\s*(error|fatal)", line, re.IGNORECASE)
              or any(words in line.lower() for words in (
                  "no such vector", "timestep too small", "failed to load", "cannot open"))]
    if result.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit status {result.returncode}"
        raise ModelError(f"the {name} deck failed: {detail} (see {path.parent / 'run.log'})")
    say(f"{name} deck done in {time.monotonic() - start:.0f} s")
    return text


def compile_model(corner_file, folder):
    """Compile the model with its corner and the conversion bench in Icarus."""
    binary = folder / "model_tb.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), str(corner_file)]
    command += [str(ROOT / source) for source in MODEL_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"the model does not compile: {(result.stdout + result.stderr).strip()}")
    return binary


def write_inputs(path, inputs, rates):
    """Write the bench's inputs file, one source voltage and slope a line."""
    Path(path).write_text("".join(f"{float(value)!r} {float(rate)!r}\n"
                                  for value, rate in zip(inputs, rates)))
    return Path(path)


def convert(binary, folder, inputs, rates, plan, tag):
    """Run the model over the inputs once for each plan line, and return its conversions."""
    inputs_path = write_inputs(folder / f"{tag}.inputs", inputs, rates)
    plan_path = folder / f"{tag}.plan"
    plan_path.write_text(plan_text(plan))
    return run_bench(binary, inputs_path, plan_path, folder / f"{tag}.conversions", len(plan),
                     len(inputs), tag)


def plan_text(plan):
    """The plan file's text, one run a line."""
    return "".join(" ".join(str(field) for field in line) + "\n" for line in plan)


def run_bench(binary, inputs_path, plan_path, output_path, runs, samples, tag,
              rebuilt_only=False):
    """Run the conversion bench on its files, and fail unless it finished every run.

    With rebuilt_only the bench writes the rebuilt input alone, and the runs come back as an
    array of one row a run.
    """
    command = ["vvp", "-n", str(binary), f"+inputs={inputs_path}", f"+plan={plan_path}",
               f"+output={output_path}"]
    result = subprocess.run(command + (["+rebuilt_only"] if rebuilt_only else []),
                            capture_output=True, text=True)
    if result.returncode != 0 or f"model_tb: {runs} runs" not in result.stdout:
        raise ModelError(f"the model's {tag} runs failed: {(result.stdout + result.stderr).strip()}")
    if rebuilt_only:
        return read_rebuilt(output_path, runs, samples)
    return read_conversions(output_path, runs, samples)


def read_rebuilt(path, runs, samples):
    """Rebuilt inputs of each run, one number a line, every one present and finite."""
    try:
        values = numpy.loadtxt(path, dtype=float, ndmin=1)
    except ValueError as error:
        raise ModelError(f"{path} holds a line that is not one number ({error})")
    if values.ndim != 1 or len(values) != runs * samples:
        raise ModelError(f"{path} holds {values.size} rebuilt inputs, not {runs} runs of "
                         f"{samples}")
    if not numpy.all(numpy.isfinite(values)):
        raise ModelError(f"{path} holds a rebuilt input that is not finite")
    return values.reshape(runs, samples)


def read_conversions(path, runs, samples):
    """Rows of (code, flag, residue, rebuilt) for each run, every one present and numeric."""
    table = [[None] * samples for _ in range(runs)]
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 7:
            raise ModelError(f"line {number} of {path} has {len(fields)} fields, not 7")
        try:
            run, sample, code, flag = (int(field) for field in fields[:4])
            residue, rebuilt = float(fields[4]), float(fields[6])
        except ValueError:
            raise ModelError(f"line {number} of {path} is not numeric")
        if not (0 <= run < runs and 0 <= sample < samples):
            raise ModelError(f"line {number} of {path} names run {run} sample {sample}")
        table[run][sample] = (code, flag, residue, rebuilt)
    if any(row is None for run in table for row in run):
        raise ModelError(f"{path} lacks conversions")
    return table


def plan_line(scale=1.0, limit=0.0, aux_enable=1, force_aux=0, trim_code=STAGE_CODE,
              noise_seed=0, corrections=(0.0,) * 5, die=(0.0,) * 7):
    """One run of the conversion bench, without noise or a source limit unless given."""
    return [scale, limit, aux_enable, force_aux, trim_code, noise_seed, *corrections, *die]


def residue_error(model_rows, stage_rows):
    """Largest difference of residue, with its input and the inputs whose codes differ.

    A code that differs is a disagreement like any other, so it is counted, not raised.
    """
    if len(model_rows) != len(stage_rows) or not stage_rows:
        raise ModelError(f"{len(model_rows)} model points against {len(stage_rows)} stage points")
    worst = (0.0, None)
    differing = []
    for (code, _flag, residue, _rebuilt), row in zip(model_rows, stage_rows):
        if code != int(round(row["code"])):
            differing.append(row["applied"])
        difference = residue - row["residue"]
        if worst[1] is None or abs(difference) > abs(worst[0]):
            worst = (difference, row["applied"])
    return worst[0], worst[1], differing


# Command

def parse_arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=("tt", "ss_cold", "ff_hot"),
                        help="corner for the own header when signoff gives none (default tt)")
    parser.add_argument("--dir", type=Path,
                        help="working folder (default build/model/CORNER, or "
                             "build/model/package_NAME with --package)")
    parser.add_argument("--write-corner", type=Path,
                        help="also write the corner package here, for model/corners/")
    parser.add_argument("--jobs", type=int, default=3,
                        help="block decks run at once (default 3)")
    parser.add_argument("--package", type=Path,
                        help="convert the multi-carrier record alone, with this corner package "
                             "and no decks")
    return parser.parse_args(argv)


OWN_CORNERS = {"tt": (27.0, 1.8), "ss_cold": (-40.0, 1.62), "ff_hot": (85.0, 1.98)}


def run(arguments):
    environment = os.environ
    corner = environment.get("SIGNOFF_CORNER") or arguments.corner
    own = (f"package_{arguments.package.stem}" if arguments.package else corner)
    folder = Path(environment["SIGNOFF_DIR"]) if environment.get("SIGNOFF_DIR") else (
        arguments.dir or ROOT / "build" / "model" / own)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp") + (() if arguments.package else ("ngspice",)):
        if not shutil.which(tool):
            raise ModelError(f"{tool} is not on PATH")
    if arguments.package:
        say(f"package {arguments.package}, working in {folder}")
        start, cpu = time.monotonic(), children_seconds()
        converter(compile_model(arguments.package, folder), folder,
                  read_corner_package(arguments.package), start, cpu)
        return
    say(f"corner {corner}, working in {folder}")

    # Header and blocks
    if environment.get("SIGNOFF_HEADER"):
        header = trim.read_text(environment["SIGNOFF_HEADER"])
    else:
        temp, vdd = OWN_CORNERS[corner]
        header = trim.own_header(corner, temp, vdd, 1, False)
    if environment.get("SIGNOFF_NETLIST"):
        netlist = trim.read_text(environment["SIGNOFF_NETLIST"])
    else:
        netlist = "".join(trim.read_text(ROOT / "spice" / f"{cell}.spice") for cell in (
            "scaler_main", "scaler_aux", "sampler", "flash_input", "strongarm", "clkgen",
            "refmux", "ota"))
    source = ("block decks at " + corner + (" on signoff's netlist"
                                            if environment.get("SIGNOFF_NETLIST") else
                                            " on the schematics"))

    # Block decks and the whole stage, side by side
    decks = {name: compose_deck(deck, header, netlist, folder / name, DECK_CHANGES.get(name, ()))
             for name, (deck, _) in BLOCK_DECKS.items()}
    decks["stage"] = compose_deck(STAGE_DECK, header, netlist, folder / "stage")
    order = ["stage"] + list(BLOCK_DECKS)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        futures = {name: pool.submit(run_deck, name, decks[name]) for name in order}
        outputs = {name: future.result() for name, future in futures.items()}

    # Parameters
    figures = {}
    for name, (deck, names) in BLOCK_DECKS.items():
        figures.update(read_figures(outputs[name], names, f"the {name} deck"))
    check_lag(figures)
    table = ratio_table(outputs["scaler"], "the scaler deck")
    parameters = parameters_from(figures, table, corner)
    package = corner_package(parameters, source)
    corner_file = folder / "hoksam_corner.sv"
    corner_file.write_text(package)
    if arguments.write_corner:
        arguments.write_corner.write_text(package)
    for name in ("INPUT_LOADING", "CAPACITOR_GAIN_MAIN", "CAPACITOR_GAIN_AUX", "OFFSET_MAIN",
                 "OFFSET_AUX", "LAG_AUX"):
        say(f"{name.lower()} {parameters[name]:.6g}")

    # Agreement at 33 DC points
    try:
        stage_rows = stage_record.read_record(str(folder / "stage" / "stage_dc.dat"))
    except stage_record.RecordError as error:
        raise ModelError(str(error))
    if len(stage_rows) != 33:
        raise ModelError(f"the stage deck recorded {len(stage_rows)} points, not 33")
    icarus_start, icarus_cpu = time.monotonic(), children_seconds()
    binary = compile_model(corner_file, folder)
    applied = [row["applied"] for row in stage_rows]
    model_rows = convert(binary, folder, applied, [0.0] * len(applied), [plan_line()], "dc")[0]
    with open(folder / "agreement.csv", "w") as handle:
        handle.write("input_v,code,flag,model_residue_v,stage_code,stage_residue_v\n")
        for (code, flag, residue, _), row in zip(model_rows, stage_rows):
            say(f"{row['applied']:+.5f} V: code {code}, model {residue * 1e3:+9.3f} mV, "
                f"stage {row['residue'] * 1e3:+9.3f} mV")
            handle.write(f"{row['applied']!r},{code},{flag},{residue!r},"
                         f"{int(round(row['code']))},{row['residue']!r}\n")
    difference, worst_input, differing = residue_error(model_rows, stage_rows)
    say(f"worst difference at {worst_input:+.5f} V")
    for vin in differing:
        say(f"codes differ at {vin:+.5f} V")
    print(f"code_differences = {len(differing)}")
    print(f"residue_error_mv = {abs(difference) * 1e3:.6g}", flush=True)

    # Transfer over a slow ramp
    ramp = [-1.3 + 2.6 * k / RAMP_POINTS for k in range(RAMP_POINTS + 1)]
    rows = convert(binary, folder, ramp, [0.0] * len(ramp), [plan_line()], "ramp")[0]
    with open(folder / "ramp.csv", "w") as handle:
        handle.write("input_v,code,flag,residue_v\n")
        for vin, (code, flag, residue, _) in zip(ramp, rows):
            handle.write(f"{vin!r},{code},{flag},{residue!r}\n")

    # Converter on the multi-carrier record
    converter(binary, folder, parameters, icarus_start, icarus_cpu)


def children_seconds():
    """Processor seconds that the command's finished simulations have taken."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def converter(binary, folder, parameters, icarus_start, icarus_cpu):
    """Sweep the multi-carrier record with and without the auxiliary channel, and print."""
    code = trimmed_code(parameters)
    constants = trim.corrections(code_lines(parameters, code))
    corrections = tuple(constants[stage_code] for stage_code in range(5))
    say(f"multi-carrier record at trim code {code}")
    curves = sweep(binary, folder, multicarrier(), code, corrections)
    write_curves(folder / "multicarrier.csv", curves)
    dual, plain = curves["dual"]["peak"], curves["plain"]["peak"]
    say(f"peaks at {dual[0]:+.1f} dBFS with the auxiliary channel and {plain[0]:+.1f} dBFS "
        f"without it")
    say(f"the model's Icarus runs took {time.monotonic() - icarus_start:.0f} s, "
        f"{children_seconds() - icarus_cpu:.0f} s of it in the simulator")
    print(f"sndr_db = {dual[1]:.6g}")
    print(f"sndr_plain_db = {plain[1]:.6g}")
    print(f"sndr_gain_db = {dual[1] - plain[1]:.6g}")
    print(f"sndr_level_dbfs = {dual[0]:.6g}")
    print(f"sndr_plain_level_dbfs = {plain[0]:.6g}")
    print(f"mtpr_db = {dual[2]:.6g}", flush=True)


class PeakSearch:
    """Fibonacci search for the largest value on a grid of levels.

    Ask it for the levels that it wants, tell it their values, and repeat until it is done.
    Each round after the first wants one level, as the search keeps an inner point of the
    last bracket. A peak at the edge of its bracket starts a new bracket about that edge.
    """

    def __init__(self, centre, step=FINE_STEP_DB, reach=FINE_REACH, extensions=2):
        if 2 * reach not in FIBONACCI:
            raise ModelError(f"a bracket of {2 * reach} steps is not a Fibonacci number")
        self.centre, self.step, self.reach, self.extensions = centre, step, reach, extensions
        self.values = {}
        self.bracket(0)

    def bracket(self, middle):
        self.edges = (middle - self.reach, middle + self.reach)
        self.low, self.high = self.edges

    def level(self, index):
        return round(self.centre + index * self.step, 6)

    def inner(self):
        """The two inner points of the bracket, or its three last points."""
        length = self.high - self.low
        if length <= 2:
            return list(range(self.low, self.high + 1))
        shorter = FIBONACCI[FIBONACCI.index(length) - 2]
        return [self.low + shorter, self.high - shorter]

    def wanted(self):
        """Levels whose values the search needs next, none once it is done."""
        while True:
            points = self.inner()
            missing = [index for index in points if index not in self.values]
            if missing:
                return [self.level(index) for index in missing]
            if len(points) == 2:
                first, second = points
                if self.values[first] >= self.values[second]:
                    self.high = second
                else:
                    self.low = first
                continue
            best = self.best_index()
            if best in self.edges and self.extensions > 0:
                self.extensions -= 1
                self.bracket(best)
                continue
            return []

    def tell(self, level, value):
        self.values[round((level - self.centre) / self.step)] = value

    def best_index(self):
        return max(self.values, key=lambda index: self.values[index])

    def best(self):
        """The level and value of the largest value found."""
        index = self.best_index()
        return self.level(index), self.values[index]


def measure(binary, folder, inputs, record, points, code, corrections, die=(0.0,) * 7,
            tag="multicarrier", noise_seed=NOISE_SEED):
    """SNDR and MTPR of the record at each (mode, level) point, in one run of the bench.

    The inputs file must hold the record. Every run draws its noise from the same seed, so
    that the points differ by their level and mode alone.
    """
    plan = [plan_line(scale=level_scale(level), limit=SOURCE_LIMIT,
                      aux_enable=1 if mode == "dual" else 0, trim_code=code,
                      noise_seed=noise_seed, corrections=corrections, die=die)
            for mode, level in points]
    plan_path = folder / f"{tag}.plan"
    plan_path.write_text(plan_text(plan))
    output = folder / f"{tag}.conversions"
    runs = run_bench(binary, inputs, plan_path, output, len(plan), len(record.signal), tag,
                     rebuilt_only=True)
    output.unlink()
    return {(mode, level): spectrum_figures(rebuilt, level_scale(level) * record.signal,
                                            record.loaded, record.empty)
            for (mode, level), rebuilt in zip(points, runs)}


def sweep(binary, folder, record, code, corrections, die=(0.0,) * 7, tag="multicarrier",
          report=True, modes=MODES, noise_seed=NOISE_SEED):
    """SNDR and MTPR by level for the stage with and without its auxiliary channel.

    The coarse pass finds each peak on the first frames, and the search on the whole record
    places it. Returns each mode's points by level, for the coarse pass and the whole record,
    and its peak with the MTPR there.
    """
    folder.mkdir(parents=True, exist_ok=True)
    coarse = Record(record.signal[:COARSE_FRAMES * FRAME], record.slope[:COARSE_FRAMES * FRAME],
                    record.loaded, record.empty)
    records = {"coarse": coarse, "whole": record}
    curves = {mode: {"coarse": {}, "whole": {}} for mode in modes}

    def run_levels(levels_by_mode, part):
        points = [(mode, level) for mode, levels in levels_by_mode.items() for level in levels]
        found = measure(binary, folder, inputs[part], records[part], points, code, corrections,
                        die, tag, noise_seed)
        for (mode, level), figures in found.items():
            curves[mode][part][level] = figures
            if report:
                say(f"{mode} at {level:+.1f} dBFS on {len(records[part].signal) // FRAME} "
                    f"frames: SNDR {figures[0]:.2f} dB, MTPR {figures[1]:.2f} dB")

    inputs = {part: write_inputs(folder / f"{tag}_{part}.inputs", signal.signal, signal.slope)
              for part, signal in records.items()}
    try:
        # Find each peak on the coarse grid
        run_levels({mode: COARSE_LEVELS_DB for mode in modes}, "coarse")

        # Start each search lower by the ratio of the two records' largest peaks, as the whole
        # record clips that much sooner.
        shift = 20 * math.log10(numpy.max(numpy.abs(coarse.signal))
                                / numpy.max(numpy.abs(record.signal)))
        searches = {}
        for mode in modes:
            points = curves[mode]["coarse"]
            start = max(points, key=lambda level: points[level][0])
            if start in (COARSE_LEVELS_DB[0], COARSE_LEVELS_DB[-1]):
                raise ModelError(f"the {mode} stage's SNDR peaks at {start:+.0f} dBFS, the end of "
                                 f"the coarse sweep")
            searches[mode] = PeakSearch(round(start + shift, 1))

        # Place each peak on the whole record
        while True:
            wanted = {mode: search.wanted() for mode, search in searches.items()}
            if not any(wanted.values()):
                break
            run_levels(wanted, "whole")
            for mode, levels in wanted.items():
                for level in levels:
                    searches[mode].tell(level, curves[mode]["whole"][level][0])
    finally:
        for path in inputs.values():
            path.unlink(missing_ok=True)
    for mode, search in searches.items():
        level, sndr = search.best()
        curves[mode]["peak"] = (level, sndr, curves[mode]["whole"][level][1])
    return curves


def write_curves(path, curves):
    """Write every point of the sweep, with the frames that it took."""
    with open(path, "w") as handle:
        handle.write("mode,frames,level_dbfs,sndr_db,mtpr_db\n")
        for mode, curve in curves.items():
            for part, frames in (("coarse", COARSE_FRAMES), ("whole", FRAMES)):
                for level in sorted(curve[part]):
                    sndr, mtpr = curve[part][level]
                    handle.write(f"{mode},{frames},{level:.2f},{sndr:.4f},{mtpr:.4f}\n")


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        run(arguments)
    except (ModelError, trim.TrimError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
