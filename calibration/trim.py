#!/usr/bin/env python3
"""Gain ratio trim of the two channels."""

import argparse
import bisect
import ctypes
import ctypes.util
import math
import os
import re
import shutil
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Stage timing, as the bench drives it
PERIOD = 200e-9
HOLD_READ = 189.5e-9      # just before phi2 falls at 190 ns
CODE_READ = 10e-9         # after phi1 rises and the code is registered

# Readings
VREF = 0.5
VIN_MAIN = VREF / 16      # 94 mV from the inner thresholds
VIN_AUX = 3 * VREF / 8    # 187 mV from the outer thresholds
VIN_MAIN_OUTER = VREF / 2     # codes 1 and 3, residue near zero
VIN_AUX_OUTER = 3 * VREF / 2  # codes 0 and 4 with force_aux, residue near zero
MIDDLE_CODE = 16
NEAR_PCT = 0.15           # search trials nearer zero than this read their full line
FAR_CODES = 8             # and so do trials further than this from the nearest full line
MOST_READINGS = 40

# Ends of the supply and temperature ranges that the typical corner leaves out: temperature, supply
RANGE_ENDS = (("cold", -40.0, 1.62), ("hot", 85.0, 1.62))

# Decoder walk at the start of each transient: input and code
WALK = ((-2 * VREF, 0), (0.6 * VREF, 3), (2 * VREF, 4))

# Stage codes: reference D and nominal gain G
STAGE_CODES = {0: (-1, 2 / 3), 1: (-1, 2.0), 2: (0, 2.0), 3: (1, 2.0), 4: (1, 2 / 3)}

# Boundaries: name, threshold, code below, code above
BOUNDARIES = (("m3", -3 * VREF / 4, 0, 1), ("m1", -VREF / 4, 1, 2),
              ("p1", VREF / 4, 2, 3), ("p3", 3 * VREF / 4, 3, 4))

# Corners by name: process, resistors, capacitors, corner factor
CORNERS = {
    "tt": ("tt", "nom", "nom", 0),
    "ss": ("ss", "nom", "nom", 1),
    "ff": ("ff", "nom", "nom", 1),
    "sf": ("sf", "nom", "nom", 1),
    "fs": ("fs", "nom", "nom", 1),
    "ss_cold": ("ss", "high", "high", 1),
    "ff_hot": ("ff", "low", "low", 1),
}
RESCAP = {("nom", "nom"): "res_typical__cap_typical", ("high", "high"): "res_high__cap_high",
          ("low", "low"): "res_low__cap_low"}


class TrimError(Exception):
    """A reading or a simulation that the procedure cannot use."""


# Tools and kit

def kit_folder():
    """The kit's folder, from PDK_ROOT and PDK."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TrimError("PDK_ROOT is not set, so the kit's models and cells cannot be found")
    kit = Path(root) / os.environ.get("PDK", "sky130A")
    if not kit.is_dir():
        raise TrimError(f"no kit at {kit} (from PDK_ROOT and PDK)")
    return kit


def find_libngspice():
    """The shared ngspice library: NGSPICE_LIBRARY, else beside the ngspice on PATH."""
    named = os.environ.get("NGSPICE_LIBRARY")
    if named:
        if not Path(named).is_file():
            raise TrimError(f"NGSPICE_LIBRARY names {named}, which does not exist")
        return named
    program = shutil.which("ngspice")
    if program:
        prefix = Path(program).resolve().parent.parent
        for folder in ("lib", "lib64", "lib/x86_64-linux-gnu"):
            candidate = prefix / folder / "libngspice.so"
            if candidate.is_file():
                return str(candidate)
    found = ctypes.util.find_library("ngspice")
    if found:
        return found
    raise TrimError("libngspice is not installed: no NGSPICE_LIBRARY, none beside the ngspice "
                    "on PATH, and none that the loader knows")


def say(text):
    """Print a progress line at once."""
    print(f"trim: {text}", flush=True)


# Settings

def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS),
                        help="process corner for the own header (default tt)")
    parser.add_argument("--temp", type=float, default=27.0,
                        help="measuring temperature in C (default 27)")
    parser.add_argument("--vdd", type=float, default=1.8,
                        help="measuring supply in V (default 1.8)")
    parser.add_argument("--seed", type=int, default=1, help="mismatch seed (default 1)")
    parser.add_argument("--mismatch", action="store_true",
                        help="draw device mismatch in the own header")
    parser.add_argument("--trim-temp", type=float, default=27.0,
                        help="trim temperature in C (default 27)")
    parser.add_argument("--trim-vdd", type=float, default=1.8,
                        help="trim supply in V (default 1.8)")
    parser.add_argument("--average", type=int, default=1,
                        help="conversions averaged per reading (default 1 in simulation; "
                             "a production test on a real die takes the mean of 1024)")
    parser.add_argument("--warmup", type=int, default=5,
                        help="clock periods from the start of a transient before the first "
                             "reading, for the OTA and its common-mode feedback; the first "
                             "three walk the decoder through codes 0, 3 and 4 (default 5)")
    parser.add_argument("--stage", nargs="+", type=Path,
                        help="netlists that define the hoksam subcircuit in place of the "
                             "project's spice/ files (test fixtures)")
    parser.add_argument("--reltol", type=float, default=3e-4,
                        help="transient reltol at the trim conditions (default 3e-4, which "
                             "agreed with 1e-5 within 2 uV of residue in each of the four "
                             "readings at code 16 on a mismatch sample at tt, 27 C and 1.8 V, "
                             "where 1e-3 read up to 96 uV off)")
    parser.add_argument("--away-reltol", type=float, default=1e-4,
                        help="transient reltol at any other conditions (default 1e-4, which "
                             "agreed with 1e-5 and 0.5 ns steps within 0.005%% of ratio on the "
                             "stage at tt, -40 C and 1.62 V, where 1e-3 read it about 0.09%% low)")
    parser.add_argument("--range-ends", action="store_true",
                        help="where the session measures at the trim conditions, also read the "
                             "trimmed ratio at 1.62 V at -40 C and at 85 C")
    parser.add_argument("--dir", type=Path, help="working folder (default build/trim)")
    arguments = parser.parse_args(argv)
    if arguments.average < 1 or arguments.warmup < len(WALK):
        parser.error(f"--average takes at least 1 and --warmup at least {len(WALK)}")
    return arguments


def settings_from(arguments):
    """Merge the command line with signoff's environment."""
    environment = os.environ
    settings = {
        "header": environment.get("SIGNOFF_HEADER"),
        "netlist": environment.get("SIGNOFF_NETLIST"),
        "dir": Path(environment["SIGNOFF_DIR"]) if environment.get("SIGNOFF_DIR") else None,
        "vdd": float(environment["SIGNOFF_VDD"]) if environment.get("SIGNOFF_VDD") else arguments.vdd,
        "temp": float(environment["SIGNOFF_TEMP"]) if environment.get("SIGNOFF_TEMP") else arguments.temp,
        "seed": int(environment["SIGNOFF_SEED"]) if environment.get("SIGNOFF_SEED") else arguments.seed,
        "corner": environment.get("SIGNOFF_CORNER") or arguments.corner,
    }
    settings["stage"] = (" ".join(Path(path).name for path in arguments.stage) if arguments.stage
                         else "signoff netlist" if settings["netlist"] else "spice")
    settings["dir"] = settings["dir"] or arguments.dir or ROOT / "build" / "trim"
    return settings


# Deck

def own_header(corner, temp, vdd, seed, mismatch):
    """Kit header for one corner, as signoff writes it."""
    process, resistors, capacitors, factor = CORNERS[corner]
    rescap = RESCAP[(resistors, capacitors)]
    models = kit_folder() / "libs.tech" / "combined"
    switch = 1 if mismatch else 0
    lines = [
        f"* Trim header: {process}, res {resistors}, cap {capacitors}, {vdd} V, {temp} C, seed {seed}",
        f".param MC_MM_SWITCH={switch}",
        ".param MC_PR_SWITCH=0",
        f".param corner_factor={factor}",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    for name in (f"parameters_fet_{process}", f"parameters_res_{resistors}",
                 f"parameters_cap_{capacitors}", "models_global", "models_fet", "models_bjt",
                 "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {models}/continuous/{name}.spice")
    lines += [
        f".include {models}/corners/{process}.spice",
        f".include {models}/corners/{process}/specialized_cells.spice",
        f".include {models}/rescap/{rescap}.spice",
        f".include {models}/rescap/{rescap}__lin.spice",
        f".option seed={seed}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


def read_text(path):
    """Read a netlist and resolve $ROOT in it."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"netlist {path} does not exist")
    return path.read_text().replace("$ROOT", str(ROOT))


def subcircuits(text):
    """Names of the subcircuits that a netlist defines."""
    return {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}


def standard_cells(text):
    """Subcircuits of the kit's standard cells that a netlist uses and does not define."""
    used = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", text, re.IGNORECASE))
    defined = set(re.findall(r"^\.subckt\s+(sky130_fd_sc_hd__\w+)", text, re.IGNORECASE | re.MULTILINE))
    needed = {name.lower() for name in used - defined}
    if not needed:
        return ""
    cells = kit_folder() / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not cells.is_file():
        raise TrimError(f"the kit's standard cells are not at {cells}")
    found, keep, lines = set(), False, ["* Kit standard cells"]
    for line in cells.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            keep = len(words) > 1 and words[1].lower() in needed
            if keep:
                found.add(words[1].lower())
        if keep:
            lines.append(line)
        if words and words[0].lower() == ".ends":
            keep = False
    missing = needed - found
    if missing:
        raise TrimError(f"standard cells not in the kit: {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def build_deck(arguments, settings):
    """Write the session's deck and return its path."""
    parts = ["* Gain ratio trim session\n"]
    # Header
    if settings["header"]:
        header = read_text(settings["header"])
    else:
        header = own_header(arguments.corner, settings["temp"], settings["vdd"],
                            settings["seed"], arguments.mismatch)
    parts.append(header)
    # Name the die by whether its header draws mismatch.
    switch = re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\d)", header, re.IGNORECASE | re.MULTILINE)
    settings["mismatch"] = int(switch.group(1)) if switch else 0
    # Stage
    if arguments.stage:
        stage_files = arguments.stage
    elif settings["netlist"]:
        # Take signoff's blocks first, extracted where drawn, then the levels above them.
        # A drawn block's netlist is flat, so a file counts as given when its own block is.
        netlist = read_text(settings["netlist"])
        parts.append(netlist)
        defined = subcircuits(netlist)
        stage_files = [path for path in sorted((ROOT / "spice").glob("*.spice"))
                       if path.stem.lower() not in defined]
    else:
        stage_files = sorted((ROOT / "spice").glob("*.spice"))
    for path in stage_files:
        parts.append(f"* {Path(path).name}\n" + read_text(path))
    # Kit standard cells that the stage uses
    cells = standard_cells("".join(parts))
    if cells:
        parts.append(cells)
    # Bench, with the start of the stage's floating nodes unless a stand-in replaces it
    parts.append(read_text(ROOT / "calibration" / "trim_bench.sp"))
    if not arguments.stage:
        parts.append(read_text(ROOT / "calibration" / "trim_start.sp"))
    parts.append(".end\n")
    settings["dir"].mkdir(parents=True, exist_ok=True)
    deck = settings["dir"] / "trim_session.sp"
    deck.write_text("\n".join(parts))
    return deck


# Session

class VectorInfo(ctypes.Structure):
    _fields_ = [("vname", ctypes.c_char_p), ("vtype", ctypes.c_int), ("vflags", ctypes.c_short),
                ("vrealdata", ctypes.POINTER(ctypes.c_double)), ("vcompdata", ctypes.c_void_p),
                ("vlength", ctypes.c_int)]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)
BACKGROUND = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# ngspice lines that void a simulation
FAILURES = ("error", "aborted", "timestep too small", "singular matrix", "no convergence",
            "fatal")


class Session:
    """One ngspice session through libngspice, kept for the whole procedure."""

    def __init__(self, deck, log_path):
        self.log = open(log_path, "w")
        self.lines = []
        self.exited = False
        self.library = ctypes.CDLL(find_libngspice())
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        # Keep the callbacks referenced for the library's lifetime.
        self.callbacks = (SEND_CHAR(self._text), SEND_STAT(self._status),
                          CONTROLLED_EXIT(self._exit), BACKGROUND(self._background))
        self.library.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2],
                                  None, None, self.callbacks[3], None)
        self.command("set ngbehavior=hsa")
        self.command("set ng_nomodcheck")
        self.command("set num_threads=1")
        self.vdd = None
        self.command(f"source {deck}", "loading the deck")

    def _text(self, text, ident, user):
        line = text.decode(errors="replace")
        # Skip the transient's progress lines.
        if "Reference value" in line:
            return 0
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _status(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit_request, ident, user):
        self.exited = True
        self.lines.append(f"stderr ngspice exited with status {status}")
        return 0

    def _background(self, running, ident, user):
        return 0

    def command(self, text, what=None):
        """Run one command, and fail on any error line it prints."""
        if self.exited:
            raise TrimError("the ngspice session has ended")
        start = len(self.lines)
        self.log.write(f"> {text}\n")
        status = self.library.ngSpice_Command(text.encode())
        self.log.flush()
        errors = [line for line in self.lines[start:]
                  if line.startswith("stderr") and any(word in line.lower() for word in FAILURES)]
        if status != 0 or errors or self.exited:
            detail = errors[0][7:].strip() if errors else f"status {status}"
            raise TrimError(f"ngspice failed {what or 'on ' + repr(text)}: {detail}")

    def vector(self, name, first=0):
        """A real vector of the current plot from index first on, or None."""
        pointer = self.library.ngGet_Vec_Info(name.encode())
        if not pointer:
            return None
        info = pointer.contents
        if not info.vrealdata or info.vlength < 1:
            return None
        return [info.vrealdata[i] for i in range(first, info.vlength)]

    def set_conditions(self, temp, vdd):
        """Set temperature and supply, with every source that follows the supply."""
        self.command(f"option temp={temp}")
        self.command(f"alter vsupply dc = {vdd}")
        self.command(f"alter @vphi1_source[pulse] = [ 0 {vdd} 0 0.5n 0.5n 89.5n 200n ]")
        self.command(f"alter @vphi2_source[pulse] = [ 0 {vdd} 100n 0.5n 0.5n 89.5n 200n ]")
        self.command(f"alter @vphi2b_source[pulse] = [ {vdd} 0 100n 0.5n 0.5n 89.5n 200n ]")
        self.command(f"alter @vrst[pwl] = [ 0 0 150n 0 151n {vdd} ]")
        self.vdd = vdd


def transient_room(average):
    """Periods that a transient leaves for the readings at one set of conditions.

    The most that any conditions take is 28 readings (the search and the lines at the trim
    conditions), each of average periods after its sources change. MOST_READINGS leaves room
    beyond that for the warm-up and the decoder walk.
    """
    return max(200, MOST_READINGS * (average + 1))


def interpolate(times, values, at):
    """Value at a time, linear between the two nearest points."""
    index = bisect.bisect_left(times, at)
    if index == 0 or index >= len(times):
        raise TrimError(f"no simulated point around {at * 1e9:.1f} ns")
    t0, t1 = times[index - 1], times[index]
    v0, v1 = values[index - 1], values[index]
    return v0 + (v1 - v0) * (at - t0) / (t1 - t0) if t1 > t0 else v1


class Trim:
    """The procedure: readings, slopes, search and report.

    Each set of conditions is one transient that pauses after every reading:
    the sources change 10 ns into a track phase, and the conversions of the
    following periods are read. Only a new temperature starts a new transient.
    """

    def __init__(self, session, average, warmup, reltol=3e-4, away_reltol=1e-4,
                 trim_conditions=(27.0, 1.8)):
        self.session = session
        self.average = average
        self.warmup = warmup
        self.reltol = reltol
        self.away_reltol = away_reltol
        self.trim_conditions = trim_conditions
        self.lines = {}
        self.conditions = None
        self.now = None
        self.limit = None

    def use_conditions(self, temp, vdd):
        if self.conditions == (temp, vdd):
            return
        # Take the tighter reltol away from the trim conditions, where the looser one reads low.
        reltol = self.reltol if (temp, vdd) == self.trim_conditions else self.away_reltol
        self.session.command(f"option reltol={reltol}")
        self.session.set_conditions(temp, vdd)
        self.conditions = (temp, vdd)
        self.now = None
        say(f"conditions {temp:g} C, {vdd:g} V, reltol {reltol:g}")

    def set_sources(self, vin, force_aux, code):
        vdd = self.session.vdd
        command = self.session.command
        for bit in range(5):
            command(f"alter vtrim{bit} dc = {vdd if (code >> bit) & 1 else 0.0}")
        command(f"alter vforce dc = {vdd if force_aux else 0.0}")
        command(f"alter vinp_source dc = {0.9 + vin / 2!r}")
        command(f"alter vinn_source dc = {0.9 - vin / 2!r}")

    def step(self, target, what):
        """Simulate up to a time, starting the transient if needed."""
        session = self.session
        try:
            session.command("delete all")
            session.command(f"stop when time > {target!r}")
            if self.limit is None:
                # Leave room for every reading that can follow at these conditions.
                self.limit = target + transient_room(self.average) * PERIOD
                session.command(f"tran 0.1n {self.limit!r} 0 2n")
            else:
                if target > self.limit:
                    raise TrimError("more readings than the transient has room for")
                session.command("resume")
        except TrimError as error:
            raise TrimError(f"missing {what}: {error}") from None
        times = session.vector("time")
        if times is None or times[-1] < target:
            end = "nothing" if times is None else f"{times[-1] * 1e9:.1f} ns"
            raise TrimError(f"missing {what}: the transient reached {end} of {target * 1e9:.1f} ns")
        self.now = target
        return times

    def start(self, code, what):
        """Start a transient with the decoder walked through codes 0, 3 and 4.

        The decoder's compiled model keeps its state from the last transient and
        sends an event only when an output changes, so an output that ended that
        transient high would stay low behind its bridge. Every output changes in
        the walk, which also serves as the warm-up of the OTA's common mode.
        """
        self.now = CODE_READ
        self.limit = None
        for vin, expected in WALK:
            walk = f"{what} (decoder walk)"
            self.set_sources(vin, 0, code)
            times = self.step(self.now + PERIOD, walk)
            self.conversions(times, 1, walk, 0, expected)
        say(f"decoder walked through codes {', '.join(str(stage_code) for _, stage_code in WALK)}")

    def advance(self, periods, what):
        """Simulate whole periods after the sources have changed."""
        return self.step(self.now + periods * PERIOD, what)

    def conversions(self, times, count, what, force_aux, expected):
        """Residues and codes of the last count periods before self.now."""
        vdd = self.session.vdd
        window = self.now - count * PERIOD
        first = max(bisect.bisect_left(times, window) - 2, 0)
        times = times[first:]
        waves = {}
        for name in ("voutp", "voutn", "code2", "code1", "code0", "aux_flag"):
            wave = self.session.vector(name, first)
            if wave is None or len(wave) != len(times):
                raise TrimError(f"missing {what}: no waveform for {name}")
            waves[name] = wave
        residues = []
        for period in range(count):
            begin = window + period * PERIOD - CODE_READ
            at = begin + HOLD_READ
            # Check the code first, as a wrong code also puts the residue out of range.
            bits = []
            for name in ("code2", "code1", "code0", "aux_flag"):
                level = interpolate(times, waves[name], begin + PERIOD + CODE_READ)
                if not math.isfinite(level) or 0.3 * vdd < level < 0.7 * vdd:
                    raise TrimError(f"garbled {what}: {name} at {level!r} V of {vdd} V")
                bits.append(1 if level >= 0.7 * vdd else 0)
            stage_code = 4 * bits[0] + 2 * bits[1] + bits[2]
            if stage_code != expected:
                raise TrimError(f"{what} came with code {stage_code}, not {expected}")
            flag = 1 if force_aux or expected in (0, 4) else 0
            if bits[3] != flag:
                raise TrimError(f"{what} came with aux_flag {bits[3]}")
            residue = (interpolate(times, waves["voutp"], at)
                       - interpolate(times, waves["voutn"], at))
            if not math.isfinite(residue):
                raise TrimError(f"garbled {what}: residue {residue!r} V")
            if abs(residue) > VREF:
                raise TrimError(f"garbled {what}: residue {residue * 1e3:+.1f} mV at "
                                f"{at * 1e9:.1f} ns is beyond the stage's range")
            residues.append(residue)
        return residues

    def reading(self, vin, force_aux, code, expected=2):
        """Mean residue of the averaged conversions at one input."""
        channel = "aux" if force_aux else "main"
        what = f"{channel} reading at {vin * 1e3:+.2f} mV"
        started = time.monotonic()
        periods = self.average
        if self.now is None:
            self.start(code, what)
            periods += self.warmup - len(WALK)
        self.set_sources(vin, force_aux, code)
        times = self.advance(periods, what)
        residues = self.conversions(times, self.average, what, force_aux, expected)
        mean = sum(residues) / len(residues)
        say(f"{channel} at {vin * 1e3:+.2f} mV, code {code}: residue {mean * 1e3:+.4f} mV, "
            f"stage code {expected}, {self.now * 1e9:.0f} ns simulated "
            f"({time.monotonic() - started:.0f} s)")
        return mean

    def point(self, vin, force_aux, code, expected):
        """One reading away from code 2, kept for the conditions."""
        key = (self.conditions, vin, force_aux, code, expected)
        if key not in self.lines:
            self.lines[key] = self.reading(vin, force_aux, code, expected)
        return self.lines[key]

    def code_lines(self, code):
        """Slope and zero-input residue of each stage code at one trim code.

        Codes 1 and 3 take the main slope, codes 0 and 4 the auxiliary one, each
        through its own reading with the residue near zero.
        """
        slope_main, intercept_main = self.main_line()
        slope_aux, intercept_aux = self.line(VIN_AUX, 1, code)
        lines = {2: (slope_main, intercept_main)}
        for stage_code, vin, force_aux, slope in ((1, -VIN_MAIN_OUTER, 0, slope_main),
                                                  (3, VIN_MAIN_OUTER, 0, slope_main),
                                                  (0, -VIN_AUX_OUTER, 1, slope_aux),
                                                  (4, VIN_AUX_OUTER, 1, slope_aux)):
            residue = self.point(vin, force_aux, code, stage_code)
            lines[stage_code] = (slope, residue - slope * vin)
        return lines

    def line(self, vin, force_aux, code):
        """Slope and intercept from readings at +vin and -vin."""
        key = (self.conditions, vin, force_aux, code)
        if key not in self.lines:
            high = self.point(vin, force_aux, code, 2)
            low = self.point(-vin, force_aux, code, 2)
            slope = (high - low) / (2 * vin)
            if slope == 0 or not math.isfinite(slope):
                raise TrimError(f"no slope from the readings at +-{vin * 1e3:.2f} mV")
            self.lines[key] = (slope, (high + low) / 2)
        return self.lines[key]

    def zero(self, force_aux, code):
        """Residue at zero differential input, code 2 in either mode."""
        return self.point(0.0, force_aux, code, 2)

    def main_line(self):
        return self.line(VIN_MAIN, 0, MIDDLE_CODE)

    def aux_slope(self, code, full):
        """Auxiliary slope at a trim code.

        A full reading takes the line from +V and -V. Otherwise +V alone is read against the
        intercept of the nearest code with a full line at these conditions, as the residue at
        zero input moves with the code by up to about 20 uV a code (0.017% of slope).
        """
        lined = self.full_lines()
        if full or code in lined or not lined:
            return self.line(VIN_AUX, 1, code)[0]
        nearest = min(lined, key=lambda known: (abs(known - code), known))
        intercept = self.lines[(self.conditions, VIN_AUX, 1, nearest)][1]
        return (self.point(VIN_AUX, 1, code, 2) - intercept) / VIN_AUX

    def full_lines(self):
        """Trim codes with a full auxiliary line at these conditions."""
        return [key[3] for key in self.lines
                if len(key) == 4 and key[:3] == (self.conditions, VIN_AUX, 1)]

    def line_distance(self, code):
        """Codes from a trim code to the nearest full auxiliary line at these conditions."""
        return min((abs(known - code) for known in self.full_lines()), default=0)

    def error_pct(self, code, full=True):
        """Ratio error against 1/3 at one code, in %."""
        slope_main, _ = self.main_line()
        error = (3 * self.aux_slope(code, full) / slope_main - 1) * 100
        lined = (self.conditions, VIN_AUX, 1, code) in self.lines
        say(f"code {code}: ratio error {error:+.4f} %" + ("" if lined else " (from +V alone)"))
        return error

    def search(self):
        """Bits from the MSB down, then the nearer of the code and its upper neighbour.

        The first trial reads a full line, the others +V alone. A trial whose estimate lies
        within NEAR_PCT of zero, where the intercept's move with the code could flip its sign,
        reads its full line before the bit is decided. The code that the bits give then has its
        full line, and its upper neighbour is read against it.
        """
        code = 0
        for bit in range(4, -1, -1):
            trial = code | (1 << bit)
            error = self.error_pct(trial, full=self.line_distance(trial) > FAR_CODES)
            if abs(error) < NEAR_PCT:
                error = self.error_pct(trial)
            if error < 0:
                code = trial
        error = self.error_pct(code)
        if code < 31 and abs(self.error_pct(code + 1, full=False)) < abs(error):
            code += 1
        return code


# Channel steps

def rebuilt_error(lines, stage_code, vin):
    """Rebuilt input less the input, as the backend's (residue + D Vref)/G gives it."""
    reference, gain = STAGE_CODES[stage_code]
    slope, intercept = lines[stage_code]
    return (slope * vin + intercept + reference * VREF) / gain - vin


def boundary_steps(lines):
    """Step of the rebuilt input at each threshold, the code above less the code below."""
    return {name: rebuilt_error(lines, above, threshold) - rebuilt_error(lines, below, threshold)
            for name, threshold, below, above in BOUNDARIES}


def corrections(lines):
    """Constants the backend adds to the rebuilt input by code.

    They null the rebuilt error at zero input and every step at the nominal
    thresholds, so the corrected transfer is continuous.
    """
    steps = boundary_steps(lines)
    constants = {2: -rebuilt_error(lines, 2, 0.0)}
    constants[1] = constants[2] + steps["m1"]
    constants[0] = constants[1] + steps["m3"]
    constants[3] = constants[2] - steps["p1"]
    constants[4] = constants[3] - steps["p3"]
    return constants


def worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise TrimError("no value to pick the worst of")
    return max(values, key=abs)


def open_session(arguments):
    """Write the session's deck, load it in ngspice and return the procedure around it."""
    settings = settings_from(arguments)
    say(f"working in {settings['dir']}")
    deck = build_deck(arguments, settings)
    say(f"loading {deck}")
    session = Session(deck, settings["dir"] / "trim_session.log")
    # Set reltol by conditions. A 0.01% ratio step is 12 uV of main residue at Vref/16.
    procedure = Trim(session, arguments.average, arguments.warmup, arguments.reltol,
                     arguments.away_reltol, (arguments.trim_temp, arguments.trim_vdd))
    procedure.settings = settings
    return procedure


def run(arguments):
    import recal

    trim = open_session(arguments)
    settings = trim.settings
    result = settings["dir"] / "result.txt"
    result.unlink(missing_ok=True)

    # Trim
    trim.use_conditions(arguments.trim_temp, arguments.trim_vdd)
    code = trim.search()
    end_of_range = 1 if code in (0, 31) else 0
    say(f"trimmed code {code}" + (", at the end of the range" if end_of_range else ""))
    trimmed_error = trim.error_pct(code)
    lines_trimmed = trim.code_lines(code)
    steps_trimmed = boundary_steps(lines_trimmed)
    constants = corrections(lines_trimmed)

    # Baseline of the field recalibration
    baseline = (trim.zero(0, code), trim.zero(1, code))

    # Measure
    trim.use_conditions(settings["temp"], settings["vdd"])
    slope_main, intercept_main = trim.main_line()
    slope_aux, intercept_aux = trim.line(VIN_AUX, 1, code)
    ratio_error = (3 * slope_aux / slope_main - 1) * 100
    untrimmed_error = trim.error_pct(MIDDLE_CODE)
    offset_step = intercept_aux / slope_aux - intercept_main / slope_main
    steps = boundary_steps(trim.code_lines(code))
    corrected = {name: steps[name] - steps_trimmed[name] for name in steps}

    # Field recalibration where the stage works
    field = (trim.zero(0, code), trim.zero(1, code))
    recalibrated = recal.recalibrated(constants, baseline, field)
    left = recal.steps_left(corrected, baseline, field)

    # Ends of the ranges, where the measuring conditions are the trim conditions
    ends = []
    if arguments.range_ends:
        if (settings["temp"], settings["vdd"]) == (arguments.trim_temp, arguments.trim_vdd):
            for name, temp, vdd in RANGE_ENDS:
                trim.use_conditions(temp, vdd)
                ends.append((f"ratio_error_{name}_low_supply_pct", trim.error_pct(code)))
            ends.append(("ratio_error_low_supply_pct", worst([value for _, value in ends])))
        else:
            say("ends of the ranges not read, as the session measures away from the trim conditions")

    figures = [
        ("code", code),
        ("seed", settings["seed"]),
        ("trim_temp", arguments.trim_temp),
        ("trim_vdd", arguments.trim_vdd),
        ("end_of_range", end_of_range),
        ("untrimmed_error_pct", untrimmed_error),
        ("ratio_error_pct", ratio_error),
        ("drift_pct", ratio_error - trimmed_error),
        ("intercept_main_mv", intercept_main * 1e3),
        ("intercept_aux_mv", intercept_aux * 1e3),
        ("offset_step_mv", offset_step * 1e3),
        ("baseline_main_mv", baseline[0] * 1e3),
        ("baseline_aux_mv", baseline[1] * 1e3),
        ("zero_main_mv", field[0] * 1e3),
        ("zero_aux_mv", field[1] * 1e3),
    ]
    for name, *_ in BOUNDARIES:
        figures += [(f"step_trim_{name}_mv", steps_trimmed[name] * 1e3),
                    (f"step_{name}_mv", steps[name] * 1e3),
                    (f"step_corrected_{name}_mv", corrected[name] * 1e3),
                    (f"step_recalibrated_{name}_mv", left[name] * 1e3)]
    for stage_code in sorted(constants):
        figures += [(f"correction_{stage_code}_mv", constants[stage_code] * 1e3),
                    (f"recalibrated_{stage_code}_mv", recalibrated[stage_code] * 1e3)]
    figures += [("step_error_mv", worst(list(corrected.values())) * 1e3),
                ("step_recalibrated_error_mv", worst(list(left.values())) * 1e3)]
    figures += ends
    text = "".join(f"{name} = {value:.6g}\n" for name, value in figures)
    print(text, end="", flush=True)

    # Keep the result for the field recalibration
    # Write it whole or not at all, so a session that fails leaves no result behind.
    header = (f"# Trim result: corner {settings['corner']}, seed {settings['seed']}, "
              f"mismatch {settings['mismatch']}, stage {settings['stage']}\n")
    written = result.with_suffix(".part")
    written.write_text(header + text)
    written.replace(result)
    say(f"result in {result}")


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        run(arguments)
    except TrimError as error:
        print(f"trim: error: {error}", file=sys.stderr, flush=True)
        return 1
    except OSError as error:
        print(f"trim: error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
