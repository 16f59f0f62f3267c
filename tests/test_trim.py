"""Tests of the gain ratio trim procedure.

Each session runs calibration/trim.py on a stand-in for the stage
(tests/cases/trim_fixture.sp) whose auxiliary gain follows from its
resistor values, so the trimmed code and ratio are known in advance.
"""

import os
import subprocess
import sys
import tempfile
import time
import unittest
from unittest import mock
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "calibration" / "trim.py"
sys.path.insert(0, str(ROOT / "calibration"))
import trim  # noqa: E402

SIGNOFF_VARIABLES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                     "SIGNOFF_TEMP", "SIGNOFF_SEED")


def expected_error_pct(rb, code, ra=20e3):
    """Ratio error of the stand-in at one code, in %."""
    return (3 * rb / (ra + rb) * (1 + 0.001 * (code - 16)) - 1) * 100


def run_trim(case, environment=None, work=None, extra=()):
    """Run one session on the stand-in; return exit status, figures, output."""
    work = str(work or tempfile.mkdtemp(prefix="trim_test_"))
    env = {key: value for key, value in os.environ.items() if key not in SIGNOFF_VARIABLES}
    env.update(environment or {})
    # Hold the stand-in at a tight reltol, so the known answers are exact to 0.002%.
    command = [sys.executable, str(SCRIPT), "--dir", work, "--reltol", "1e-6", "--away-reltol",
               "1e-6", *extra, "--stage", str(CASES / "trim_fixture.sp"), str(CASES / case)]
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    seconds = time.monotonic() - start
    figures = {}
    for line in result.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep and not name.startswith("trim"):
            figures[name.strip()] = float(value)
    print(f"  {case}: exit {result.returncode} after {seconds:.1f} s", flush=True)
    return result.returncode, figures, result.stdout + result.stderr, seconds


def run_trim_cold(case, extra=()):
    """Run one session as signoff would at -40 C and 1.8 V on the tt process."""
    work = Path(tempfile.mkdtemp(prefix="trim_cold_"))
    header = work / "header.sp"
    header.write_text(trim.own_header("tt", -40, 1.8, 1, False))
    return run_trim(case, {"SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(work),
                           "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "-40", "SIGNOFF_SEED": "1"},
                    extra=extra)


class KnownRatio(unittest.TestCase):
    """The trimmed code and errors follow from the stand-in's resistors."""

    def test_keeps_lower_code(self):
        status, figures, output, seconds = run_trim("trim_known_low.sp")
        self.assertEqual(status, 0, output)
        print(f"  session time on the stand-in: {seconds:.1f} s", flush=True)
        self.assertEqual(figures["code"], 20)
        self.assertEqual(figures["end_of_range"], 0)
        self.assertAlmostEqual(figures["untrimmed_error_pct"], expected_error_pct(9935.6, 16), delta=0.002)
        self.assertAlmostEqual(figures["ratio_error_pct"], expected_error_pct(9935.6, 20), delta=0.002)
        # Intercepts: +1.5 mV main, -3 mV aux, and the input-referred step between them
        self.assertAlmostEqual(figures["intercept_main_mv"], 1.5, delta=0.01)
        self.assertAlmostEqual(figures["intercept_aux_mv"], -3.0, delta=0.01)
        slope_main = 2 * (1 - 100 / 20050)      # pins lose 0.5% to the 20 kohm load
        slope_aux = slope_main * (1 + expected_error_pct(9935.6, 20) / 100) / 3
        step = -3.0 / slope_aux - 1.5 / slope_main
        self.assertAlmostEqual(figures["offset_step_mv"], step, delta=0.02)

    def test_moves_to_upper_neighbour(self):
        status, figures, output, _ = run_trim("trim_known_high.sp")
        self.assertEqual(status, 0, output)
        self.assertEqual(figures["code"], 21)
        self.assertEqual(figures["end_of_range"], 0)
        self.assertAlmostEqual(figures["ratio_error_pct"], expected_error_pct(9928.6, 21), delta=0.002)
        self.assertAlmostEqual(figures["untrimmed_error_pct"], expected_error_pct(9928.6, 16), delta=0.002)


def expected_steps(off_main, off_aux, outer, error_pct, aux_pos_shift=0.0):
    """Steps of the stand-in's rebuilt input at the four thresholds, in mV.

    outer holds the residue offsets of codes 1, 3, 0 and 4 beyond each channel's
    own, and aux_pos_shift a further offset of code 4.
    """
    slope_main = 2 * (1 - 100 / 20050)
    slope_aux = slope_main * (1 + error_pct / 100) / 3
    lines = {  # code: slope, offset, D, G
        0: (slope_aux, off_aux + outer[0], -1, 2 / 3),
        1: (slope_main, off_main + outer[1], -1, 2),
        2: (slope_main, off_main, 0, 2),
        3: (slope_main, off_main + outer[3], 1, 2),
        4: (slope_aux, off_aux + outer[4] + aux_pos_shift, 1, 2 / 3),
    }

    def error(code, vin):
        slope, offset, reference, gain = lines[code]
        residue = slope * vin - reference * 0.5 + offset
        return (residue + reference * 0.5) / gain - vin

    return {name: (error(above, threshold) - error(below, threshold)) * 1e3
            for name, threshold, below, above in (("m3", -0.375, 0, 1), ("m1", -0.125, 1, 2),
                                                  ("p1", 0.125, 2, 3), ("p3", 0.375, 3, 4))}


class ChannelSteps(unittest.TestCase):
    """Steps at the thresholds and their per-code correction, on known offsets."""

    OUTER = {0: 0.0006, 1: 0.0004, 3: -0.0002, 4: -0.001}

    def test_steps_at_trim_conditions(self):
        status, figures, output, _ = run_trim("trim_steps.sp")
        self.assertEqual(status, 0, output)
        expected = expected_steps(0.0015, -0.003, self.OUTER, expected_error_pct(9935.6, 20))
        for name, value in expected.items():
            self.assertAlmostEqual(figures[f"step_trim_{name}_mv"], value, delta=0.005, msg=name)
            self.assertAlmostEqual(figures[f"step_corrected_{name}_mv"], 0.0, delta=0.005, msg=name)
        # The inner steps are half the outer main offsets, with their signs.
        self.assertAlmostEqual(figures["step_trim_m1_mv"], -0.2, delta=0.005)
        self.assertAlmostEqual(figures["step_trim_p1_mv"], -0.1, delta=0.005)

    def test_corrections_join_the_codes(self):
        status, figures, output, _ = run_trim("trim_steps.sp")
        self.assertEqual(status, 0, output)
        steps = {name: figures[f"step_trim_{name}_mv"] for name in ("m3", "m1", "p1", "p3")}
        constants = [figures[f"correction_{code}_mv"] for code in range(5)]
        # Code 2 nulls the main offset at zero input, 1.5 mV of residue over G = 2.
        self.assertAlmostEqual(constants[2], -0.75, delta=0.005)
        self.assertAlmostEqual(constants[1] - constants[0], -steps["m3"], delta=1e-3)
        self.assertAlmostEqual(constants[2] - constants[1], -steps["m1"], delta=1e-3)
        self.assertAlmostEqual(constants[3] - constants[2], -steps["p1"], delta=1e-3)
        self.assertAlmostEqual(constants[4] - constants[3], -steps["p3"], delta=1e-3)

    def test_drift_from_trim_conditions(self):
        status, figures, output, _ = run_trim_cold("trim_steps.sp")
        self.assertEqual(status, 0, output)
        # Code 4's offset falls 0.67 mV at -40 C, 1.005 mV of rebuilt input over G = 2/3.
        self.assertAlmostEqual(figures["step_corrected_p3_mv"], -1.005, delta=0.005)
        for name in ("m3", "m1", "p1"):
            self.assertAlmostEqual(figures[f"step_corrected_{name}_mv"], 0.0, delta=0.005, msg=name)
        self.assertAlmostEqual(figures["step_error_mv"], -1.005, delta=0.005)

    def test_walk_with_wrong_code_stops(self):
        status, figures, output, _ = run_trim("trim_walk_code.sp")
        self.assertNotEqual(status, 0, output)
        self.assertNotIn("code", figures, output)
        self.assertIn("(decoder walk) came with code 2, not 3", output)

    def test_walk_reaches_every_code_but_2(self):
        status, figures, output, _ = run_trim("trim_known_low.sp")
        self.assertEqual(status, 0, output)
        self.assertIn("trim: decoder walked through codes 0, 3, 4", output)

    def test_outer_reading_with_wrong_code_stops(self):
        status, figures, output, _ = run_trim("trim_outer_code.sp")
        self.assertNotEqual(status, 0, output)
        self.assertNotIn("step_error_mv", figures, output)
        self.assertIn("trim: error: main reading at +250.00 mV came with code 2, not 3", output)


class StepArithmetic(unittest.TestCase):
    """The step and correction arithmetic alone, on straight lines."""

    @staticmethod
    def ideal_lines():
        return {0: (2 / 3, 0.5), 1: (2.0, 0.5), 2: (2.0, 0.0), 3: (2.0, -0.5), 4: (2 / 3, -0.5)}

    def test_ideal_stage_has_no_step(self):
        print("  step arithmetic on ideal and offset lines", flush=True)
        steps = trim.boundary_steps(self.ideal_lines())
        for name, value in steps.items():
            self.assertAlmostEqual(value, 0.0, places=12, msg=name)

    def test_offset_of_code_4_steps_p3_alone(self):
        lines = self.ideal_lines()
        lines[4] = (2 / 3, -0.5 + 0.001)
        steps = trim.boundary_steps(lines)
        # 1 mV of residue over G = 2/3 is +1.5 mV of rebuilt input, the code above less the one below.
        self.assertAlmostEqual(steps["p3"], 0.0015, places=9)
        self.assertAlmostEqual(steps["m3"], 0.0, places=12)
        self.assertAlmostEqual(trim.corrections(lines)[4], -0.0015, places=9)

    def test_offset_of_code_0_steps_m3_the_other_way(self):
        lines = self.ideal_lines()
        lines[0] = (2 / 3, 0.5 + 0.001)
        steps = trim.boundary_steps(lines)
        self.assertAlmostEqual(steps["m3"], -0.0015, places=9)
        self.assertAlmostEqual(trim.corrections(lines)[0], -0.0015, places=9)

    def test_gain_error_steps_at_the_threshold(self):
        lines = self.ideal_lines()
        lines[4] = (2 / 3 * 1.001, -0.5)
        # A 0.1% higher auxiliary gain lifts code 4 by 0.1% of 375 mV at the p3 threshold.
        self.assertAlmostEqual(trim.boundary_steps(lines)["p3"], 0.000375, places=9)

    def test_worst_in_both_orders(self):
        self.assertEqual(trim.worst([0.1, -0.3, 0.2]), -0.3)
        self.assertEqual(trim.worst([-0.1, 0.3, -0.2]), 0.3)
        self.assertEqual(trim.worst([0.3, -0.1]), 0.3)

    def test_worst_of_nothing_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.worst([])


class Paths(unittest.TestCase):
    """Tools and kit come from the environment, and their absence is named."""

    def assert_names(self, find, environment, words, drop=()):
        with mock.patch.dict(os.environ, environment):
            for name in drop:
                os.environ.pop(name, None)
            with self.assertRaises(trim.TrimError) as caught:
                find()
        self.assertIn(words, str(caught.exception))

    def test_missing_kit_is_named(self):
        self.assert_names(trim.kit_folder, {}, "PDK_ROOT is not set", drop=("PDK_ROOT",))

    def test_wrong_kit_is_named(self):
        self.assert_names(trim.kit_folder, {"PDK": "nokit"}, "nokit")

    def test_missing_library_is_named(self):
        missing = "/nonexistent/libngspice.so"
        self.assert_names(trim.find_libngspice, {"NGSPICE_LIBRARY": missing}, missing)


class EndsOfRange(unittest.TestCase):
    """A ratio beyond either end clamps there and says so."""

    def test_beyond_low_end(self):
        status, figures, output, _ = run_trim("trim_beyond_low.sp")
        self.assertEqual(status, 0, output)
        self.assertEqual(figures["code"], 0)
        self.assertEqual(figures["end_of_range"], 1)
        self.assertAlmostEqual(figures["ratio_error_pct"], expected_error_pct(10400, 0), delta=0.002)

    def test_beyond_high_end(self):
        status, figures, output, _ = run_trim("trim_beyond_high.sp")
        self.assertEqual(status, 0, output)
        self.assertEqual(figures["code"], 31)
        self.assertEqual(figures["end_of_range"], 1)
        self.assertAlmostEqual(figures["ratio_error_pct"], expected_error_pct(9650, 31), delta=0.002)


class Readings(unittest.TestCase):
    """Every reading must be present, readable and come with code 2."""

    def assert_stops(self, case, words):
        status, figures, output, _ = run_trim(case)
        self.assertNotEqual(status, 0, output)
        self.assertNotIn("code", figures, output)
        self.assertNotIn("ratio_error_pct", figures, output)
        for word in words:
            self.assertIn(word, output)

    def test_missing_reading(self):
        self.assert_stops("trim_missing.sp", ["trim: error: missing main reading at +31.25 mV"])

    def test_garbled_reading(self):
        self.assert_stops("trim_garbled.sp", ["trim: error: garbled main reading", "code1"])

    def test_wrong_code(self):
        self.assert_stops("trim_wrong_code.sp", ["trim: error: main reading at +31.25 mV came with code 3"])

    def test_inner_threshold_moved(self):
        status, figures, output, _ = run_trim("trim_threshold.sp")
        self.assertEqual(status, 0, output)
        self.assertEqual(figures["code"], 20)


class Conditions(unittest.TestCase):
    """Signoff's environment: trim at 27 C, measure at the corner's temperature."""

    def test_measures_at_environment_temperature(self):
        status, figures, output, _ = run_trim_cold("trim_cold.sp")
        self.assertEqual(status, 0, output)
        self.assertIn("conditions -40 C", output)
        # Trimmed at 27 C, where the stand-in equals the known case
        self.assertEqual(figures["code"], 20)
        # ra is 0.67% lower at -40 C
        ra_cold = 20e3 * (1 + 1e-4 * (-40 - 27))
        self.assertAlmostEqual(figures["ratio_error_pct"], expected_error_pct(9935.6, 20, ra_cold), delta=0.002)
        self.assertAlmostEqual(figures["untrimmed_error_pct"], expected_error_pct(9935.6, 16, ra_cold), delta=0.002)
        # Drift: the error at -40 C less the one at the trim conditions
        drift = expected_error_pct(9935.6, 20, ra_cold) - expected_error_pct(9935.6, 20)
        self.assertAlmostEqual(figures["drift_pct"], drift, delta=0.002)
        self.assertGreater(abs(drift), 0.01)


class RangeEnds(unittest.TestCase):
    """The trimmed ratio at 1.62 V at both ends of the temperature range."""

    def test_reads_both_ends_at_the_trim_conditions(self):
        status, figures, output, _ = run_trim("trim_cold.sp", extra=["--range-ends"])
        self.assertEqual(status, 0, output)
        self.assertIn("conditions -40 C, 1.62 V, reltol 1e-06", output)
        self.assertIn("conditions 85 C, 1.62 V", output)
        self.assertEqual(figures["code"], 20)
        # ra is 0.67% lower at -40 C and 0.58% higher at 85 C, so the ratio moves up, then down.
        cold = expected_error_pct(9935.6, 20, 20e3 * (1 + 1e-4 * (-40 - 27)))
        hot = expected_error_pct(9935.6, 20, 20e3 * (1 + 1e-4 * (85 - 27)))
        self.assertGreater(cold, 0.4)
        self.assertLess(hot, -0.4)
        self.assertAlmostEqual(figures["ratio_error_cold_low_supply_pct"], cold, delta=0.002)
        self.assertAlmostEqual(figures["ratio_error_hot_low_supply_pct"], hot, delta=0.002)
        # The worst is the printed end of larger magnitude, with its sign.
        ends = (figures["ratio_error_cold_low_supply_pct"], figures["ratio_error_hot_low_supply_pct"])
        self.assertEqual(figures["ratio_error_low_supply_pct"], max(ends, key=abs))

    def test_not_read_away_from_the_trim_conditions(self):
        status, figures, output, _ = run_trim_cold("trim_cold.sp", extra=["--range-ends"])
        self.assertEqual(status, 0, output)
        self.assertIn("ends of the ranges not read", output)
        self.assertNotIn("ratio_error_low_supply_pct", figures)

    def test_not_read_without_the_option(self):
        status, figures, output, _ = run_trim("trim_cold.sp")
        self.assertEqual(status, 0, output)
        self.assertNotIn("conditions 85 C", output)
        self.assertNotIn("ratio_error_low_supply_pct", figures)


class Search(unittest.TestCase):
    """The search alone, on known error curves."""

    class Curve(trim.Trim):
        def __init__(self, errors):
            self.errors = errors
            self.asked = []
            self.kinds = []

        def error_pct(self, code, full=True):
            self.asked.append(code)
            self.kinds.append((code, full))
            return self.errors[code]

        def line_distance(self, code):
            return 0

    def search(self, errors):
        curve = self.Curve(errors)
        return curve.search(), curve.asked

    def test_nearer_code_in_both_orders(self):
        print("  search on straight error curves", flush=True)
        # Lower code nearer
        code, _ = self.search([0.1 * (c - 20) - 0.03 for c in range(32)])
        self.assertEqual(code, 20)
        # Upper code nearer
        code, _ = self.search([0.1 * (c - 20) - 0.07 for c in range(32)])
        self.assertEqual(code, 21)

    def test_sign(self):
        # Falling curve: a sign error in the search would send it to an end.
        code, _ = self.search([0.1 * (c - 7) - 0.03 for c in range(32)])
        self.assertEqual(code, 7)

    def test_no_neighbour_beyond_31(self):
        code, asked = self.search([0.1 * (c - 40) for c in range(32)])
        self.assertEqual(code, 31)
        self.assertNotIn(32, asked)

    def test_clamps_at_zero(self):
        code, _ = self.search([0.1 * (c + 5) for c in range(32)])
        self.assertEqual(code, 0)

    def test_full_line_only_where_decided(self):
        curve = self.Curve([0.1 * (c - 20) - 0.07 for c in range(32)])
        self.assertEqual(curve.search(), 21)
        # Trials from +V alone, those within 0.15% of zero again in full, the code they give
        # in full and its neighbour from +V alone.
        self.assertEqual(curve.kinds, [(16, False), (24, False), (20, False), (20, True),
                                       (22, False), (22, True), (21, False), (21, True),
                                       (20, True), (21, False)])

    class Biased(Curve):
        """An estimate from +V alone errs by -0.017% a code from the nearest full line."""

        def __init__(self, errors):
            super().__init__(errors)
            self.lined = set()

        def error_pct(self, code, full=True):
            self.kinds.append((code, full))
            if full or not self.lined:
                self.lined.add(code)
                return self.errors[code]
            nearest = min(sorted(self.lined), key=lambda known: abs(known - code))
            return self.errors[code] - 0.017 * (code - nearest)

        def line_distance(self, code):
            return min((abs(known - code) for known in self.lined), default=0)

    def test_near_trial_decides_on_its_full_line(self):
        # At code 20 the estimate reads -0.004% where the full line reads +0.064% (a die seen
        # at tt).
        curve = self.Biased([0.1 * (c - 19) - 0.036 for c in range(32)])
        self.assertEqual(curve.search(), 19)
        self.assertIn((20, True), curve.kinds)

    def test_far_trial_reads_its_full_line(self):
        # Near either end of the range a trial lies up to 15 codes from code 16's line, where
        # the bias reaches 0.24% and would pick a worse code.
        for best, position in ((29, 29.3), (2, 1.95)):
            curve = self.Biased([0.1 * (c - position) for c in range(32)])
            self.assertEqual(curve.search(), best, msg=f"best code {best}")


class AuxiliarySlope(unittest.TestCase):
    """Slopes from +V alone against the intercept of the nearest full line."""

    class Readings(trim.Trim):
        # Slope 0.66 + 0.001 a code, intercept 2 mV + 10 uV a code
        def __init__(self):
            self.conditions = (27.0, 1.8)
            self.lines = {}
            self.read = []

        def point(self, vin, force_aux, code, expected):
            self.read.append((vin, code))
            return (0.66 + 0.001 * code) * vin + 0.002 + 10e-6 * code

    def test_full_line_is_exact(self):
        print("  auxiliary slopes against the nearest intercept", flush=True)
        readings = self.Readings()
        self.assertAlmostEqual(readings.aux_slope(16, True), 0.676, places=12)
        self.assertEqual(readings.read, [(trim.VIN_AUX, 16), (-trim.VIN_AUX, 16)])

    def test_first_code_reads_a_full_line(self):
        readings = self.Readings()
        self.assertAlmostEqual(readings.aux_slope(20, False), 0.68, places=12)
        self.assertEqual(len(readings.read), 2)

    def test_nearest_intercept_in_both_orders(self):
        readings = self.Readings()
        readings.aux_slope(16, True)
        readings.aux_slope(24, True)
        # Code 21 lies nearer 24, whose intercept is 30 uV above code 21's.
        self.assertAlmostEqual(readings.aux_slope(21, False), 0.681 - 30e-6 / trim.VIN_AUX,
                               places=12)
        # Code 19 lies nearer 16, whose intercept is 30 uV below code 19's.
        self.assertAlmostEqual(readings.aux_slope(19, False), 0.679 + 30e-6 / trim.VIN_AUX,
                               places=12)
        self.assertEqual(readings.read[-2:], [(trim.VIN_AUX, 21), (trim.VIN_AUX, 19)])


class Header(unittest.TestCase):
    """The own header applies the process corner it names."""

    def test_process_corners_are_applied(self):
        print("  own headers for tt, ss and ff_hot", flush=True)
        self.assertIn(".param corner_factor=0", trim.own_header("tt", 27, 1.8, 1, False))
        for corner, process in (("ss", "ss"), ("ff", "ff"), ("ff_hot", "ff")):
            header = trim.own_header(corner, 27, 1.8, 1, True)
            self.assertIn(".param corner_factor=1", header, corner)
            self.assertIn(f"corners/{process}.spice", header, corner)
            self.assertIn(".param MC_MM_SWITCH=1", header, corner)


class Room(unittest.TestCase):

    def test_room_for_averaged_readings(self):
        # The most readings that one set of conditions takes is 28, each of average periods.
        self.assertEqual(trim.transient_room(1), 200)
        self.assertEqual(trim.transient_room(16), 680)
        for average in (1, 16, 1024):
            self.assertGreaterEqual(trim.transient_room(average), 28 * (average + 1))


class Interpolation(unittest.TestCase):
    def test_between_points(self):
        self.assertAlmostEqual(trim.interpolate([0.0, 1.0, 3.0], [0.0, 2.0, 6.0], 2.0), 4.0)

    def test_outside_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.interpolate([0.0, 1.0], [0.0, 1.0], 2.0)


if __name__ == "__main__":
    unittest.main(verbosity=2)
