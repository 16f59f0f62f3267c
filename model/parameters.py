#!/usr/bin/env python3
"""Stage model against its transistors, and the converter figures of the model."""

import argparse
import concurrent.futures
import math
import os
import re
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

# Multi-carrier signal
# 128 tone slots 24 bins apart in 8192 samples at 5 MS/s, every sixteenth left empty for MTPR,
# each loaded slot a 64-QAM symbol from a fixed seed.
SAMPLES = 8192
SAMPLE_RATE = 5e6
FIRST_BIN = 40
SPACING = 24
SLOTS = 128
EMPTY_EVERY = 16
SIGNAL_SEED = 2026
NOISE_SEED = 1
FULL_SCALE = 1.25
LEVELS_DB = [float(level) for level in range(-36, -3)]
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


# Multi-carrier signal and its spectrum

def tone_slots():
    """Bins of the loaded and the empty tones."""
    slots = [FIRST_BIN + SPACING * index for index in range(SLOTS)]
    empty = slots[EMPTY_EVERY // 2::EMPTY_EVERY]
    loaded = [slot for slot in slots if slot not in empty]
    return loaded, empty


def multicarrier(seed=SIGNAL_SEED):
    """Samples and slopes of the QAM signal at 1 V rms, with its loaded and empty bins."""
    loaded, empty = tone_slots()
    generator = numpy.random.default_rng(seed)
    axis = numpy.arange(-7, 8, 2)
    symbols = generator.choice(axis, len(loaded)) + 1j * generator.choice(axis, len(loaded))
    phases = numpy.angle(symbols)
    amplitudes = numpy.abs(symbols)
    t = numpy.arange(SAMPLES) / SAMPLE_RATE
    frequencies = numpy.array(loaded) * SAMPLE_RATE / SAMPLES
    angle = 2 * numpy.pi * numpy.outer(t, frequencies) + phases
    signal = numpy.cos(angle) @ amplitudes
    slope = -(numpy.sin(angle) * (2 * numpy.pi * frequencies)) @ amplitudes
    norm = math.sqrt(numpy.mean(signal ** 2))
    return signal / norm, slope / norm, loaded, empty


def spectrum_figures(samples, reference, loaded, empty):
    """SNDR and MTPR in dB of a coherent record.

    SNDR takes the record against its input, scaled by the gain that fits best, so that
    distortion landing on the loaded bins counts as error. MTPR takes the mean power of a
    loaded bin against the mean power of an empty one.
    """
    samples = numpy.asarray(samples, dtype=float)
    reference = numpy.asarray(reference, dtype=float)
    if samples.ndim != 1 or len(samples) < 2 * (max(loaded + empty) + 1):
        raise ModelError("the record is too short for its tones")
    if reference.shape != samples.shape:
        raise ModelError(f"{len(reference)} input samples against {len(samples)} in the record")
    if not numpy.all(numpy.isfinite(samples)) or not numpy.all(numpy.isfinite(reference)):
        raise ModelError("the record holds a value that is not finite")
    record = samples - numpy.mean(samples)
    applied = reference - numpy.mean(reference)
    gain = numpy.dot(record, applied) / numpy.dot(applied, applied)
    error = record - gain * applied
    power = numpy.abs(numpy.fft.rfft(record)) ** 2
    empty_power = power[empty].mean()
    if numpy.dot(error, error) <= 0 or empty_power <= 0:
        raise ModelError("the record has no error power, so its SNDR is unbounded")
    sndr = 10 * math.log10(gain ** 2 * numpy.dot(applied, applied) / numpy.dot(error, error))
    return sndr, 10 * math.log10(power[loaded].mean() / empty_power)


def peak(levels, values):
    """The level and value where values is largest."""
    if not levels or len(levels) != len(values):
        raise ModelError("no sweep to take a peak of")
    index = max(range(len(values)), key=lambda k: values[k])
    return levels[index], values[index]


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


def compose_deck(deck, header, netlist, folder):
    """A signoff-style deck with the corner's header and the blocks' netlist."""
    lines = inline((ROOT / deck).read_text()).splitlines()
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


def run_deck(name, path):
    """Run one deck in its folder with ngspice, and fail on any error."""
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True,
                            text=True)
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


def convert(binary, folder, inputs, rates, plan, tag, seed=1):
    """Run the model over the inputs once for each plan line, and return its conversions."""
    inputs_path = folder / f"{tag}.inputs"
    plan_path = folder / f"{tag}.plan"
    inputs_path.write_text("".join(f"{float(value)!r} {float(rate)!r}\n"
                                   for value, rate in zip(inputs, rates)))
    plan_path.write_text("".join(" ".join(str(field) for field in line) + "\n" for line in plan))
    return run_bench(binary, inputs_path, plan_path, folder / f"{tag}.conversions", len(plan),
                     len(inputs), tag, seed)


def run_bench(binary, inputs_path, plan_path, output_path, runs, samples, tag, seed=1):
    """Run the conversion bench on its files, and fail unless it finished every run."""
    result = subprocess.run(["vvp", "-n", str(binary), f"+inputs={inputs_path}",
                             f"+plan={plan_path}", f"+output={output_path}", f"+seed={seed}"],
                            capture_output=True, text=True)
    if result.returncode != 0 or f"model_tb: {runs} runs" not in result.stdout:
        raise ModelError(f"the model's {tag} runs failed: {(result.stdout + result.stderr).strip()}")
    return read_conversions(output_path, runs, samples)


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


def plan_line(scale=1.0, aux_enable=1, force_aux=0, trim_code=STAGE_CODE, noise=0,
              corrections=(0.0,) * 5, die=(0.0,) * 7):
    """One run of the conversion bench."""
    return [scale, aux_enable, force_aux, trim_code, noise, *corrections, *die]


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
    parser.add_argument("--dir", type=Path, help="working folder (default build/model/CORNER)")
    parser.add_argument("--write-corner", type=Path,
                        help="also write the corner package here, for model/corners/")
    parser.add_argument("--jobs", type=int, default=3,
                        help="block decks run at once (default 3)")
    return parser.parse_args(argv)


OWN_CORNERS = {"tt": (27.0, 1.8), "ss_cold": (-40.0, 1.62), "ff_hot": (85.0, 1.98)}


def run(arguments):
    environment = os.environ
    corner = environment.get("SIGNOFF_CORNER") or arguments.corner
    folder = Path(environment["SIGNOFF_DIR"]) if environment.get("SIGNOFF_DIR") else (
        arguments.dir or ROOT / "build" / "model" / corner)
    folder.mkdir(parents=True, exist_ok=True)
    say(f"corner {corner}, working in {folder}")
    for tool in ("ngspice", "iverilog", "vvp"):
        if not shutil.which(tool):
            raise ModelError(f"{tool} is not on PATH")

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
    decks = {name: compose_deck(deck, header, netlist, folder / name)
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

    # Converter on the multi-carrier signal
    code = trimmed_code(parameters)
    constants = trim.corrections(code_lines(parameters, code))
    corrections = tuple(constants[stage_code] for stage_code in range(5))
    say(f"multi-carrier at trim code {code}")
    signal, slope, loaded, empty = multicarrier()
    curves = sweep(binary, folder, signal, slope, loaded, empty, code, corrections)
    with open(folder / "multicarrier.csv", "w") as handle:
        handle.write("mode,level_dbfs,sndr_db,mtpr_db\n")
        for mode, points in curves.items():
            for level in sorted(points):
                sndr, mtpr = points[level]
                handle.write(f"{mode},{level:.3f},{sndr:.4f},{mtpr:.4f}\n")
    peaks = {}
    for mode, points in curves.items():
        levels = sorted(points)
        peaks[mode] = peak(levels, [points[level][0] for level in levels])
    mtpr = curves["dual"][peaks["dual"][0]][1]
    say(f"peaks at {peaks['dual'][0]:+.1f} dBFS (dual) and {peaks['plain'][0]:+.1f} dBFS (plain)")
    print(f"sndr_db = {peaks['dual'][1]:.6g}")
    print(f"sndr_plain_db = {peaks['plain'][1]:.6g}")
    print(f"sndr_gain_db = {peaks['dual'][1] - peaks['plain'][1]:.6g}")
    print(f"mtpr_db = {mtpr:.6g}", flush=True)


def sweep(binary, folder, signal, slope, loaded, empty, code, corrections, die=(0.0,) * 7,
          tag="multicarrier", report=True, seed=NOISE_SEED):
    """SNDR and MTPR by level for the stage with and without its auxiliary channel.

    A coarse sweep in 1 dB steps finds each peak, and a fine one in 0.1 dB steps within 1 dB
    of it places the peak, which sits at the edge where clipping sets in.
    """
    curves = {"dual": {}, "plain": {}}

    def run_levels(levels_by_mode, stage):
        plan, keys = [], []
        for mode, levels in levels_by_mode.items():
            for level in levels:
                plan.append(plan_line(scale=FULL_SCALE * 10 ** (level / 20),
                                      aux_enable=1 if mode == "dual" else 0, trim_code=code,
                                      noise=1, corrections=corrections, die=die))
                keys.append((mode, level))
        runs = convert(binary, folder, signal, slope, plan, f"{tag}_{stage}", seed=seed)
        for (mode, level), rows in zip(keys, runs):
            curves[mode][level] = spectrum_figures([row[3] for row in rows], signal, loaded,
                                                    empty)
            if report:
                say(f"{mode} at {level:+.1f} dBFS: SNDR {curves[mode][level][0]:.2f} dB, "
                    f"MTPR {curves[mode][level][1]:.2f} dB")

    run_levels({mode: LEVELS_DB for mode in curves}, "coarse")
    fine = {}
    for mode, points in curves.items():
        best = max(points, key=lambda level: points[level][0])
        fine[mode] = [round(best + step / 10, 1) for step in range(-10, 11)
                      if step != 0 and round(best + step / 10, 1) not in points]
    run_levels(fine, "fine")
    return curves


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
