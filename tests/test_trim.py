"""Tests of the gain ratio trim procedure.

Each session runs benches/trim.py on a stand-in for the stage
(tests/cases/trim_fixture.sp) whose auxiliary gain follows from its
resistor values, so the trimmed code and ratio are known in advance.
"""

import os
import subprocess
import sys
import tempfile
import time
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "trim.py"
sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402

SIGNOFF_VARIABLES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                     "SIGNOFF_TEMP", "SIGNOFF_SEED")


def expected_error_pct(rb, code, ra=20e3):
    """Ratio error of the stand-in at one code, in %."""
    return (3 * rb / (ra + rb) * (1 + 0.001 * (code - 16)) - 1) * 100


def run_trim(case, environment=None):
    """Run one session on the stand-in; return exit status, figures, output."""
    work = tempfile.mkdtemp(prefix="trim_test_")
    env = {key: value for key, value in os.environ.items() if key not in SIGNOFF_VARIABLES}
    env.update(environment or {})
    # Hold the stand-in at a tight reltol, so the known answers are exact to 0.002%.
    command = [sys.executable, str(SCRIPT), "--dir", work, "--reltol", "1e-6", "--stage",
               str(CASES / "trim_fixture.sp"), str(CASES / case)]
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
        work = Path(tempfile.mkdtemp(prefix="trim_env_"))
        header = work / "header.sp"
        header.write_text(trim.own_header("tt", -40, 1.8, 1, False))
        status, figures, output, _ = run_trim("trim_cold.sp", {
            "SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(work), "SIGNOFF_VDD": "1.8",
            "SIGNOFF_TEMP": "-40", "SIGNOFF_SEED": "1"})
        self.assertEqual(status, 0, output)
        self.assertIn("conditions -40 C", output)
        # Trimmed at 27 C, where the stand-in equals the known case
        self.assertEqual(figures["code"], 20)
        # ra is 0.67% lower at -40 C
        ra_cold = 20e3 * (1 + 1e-4 * (-40 - 27))
        self.assertAlmostEqual(figures["ratio_error_pct"], expected_error_pct(9935.6, 20, ra_cold), delta=0.002)
        self.assertAlmostEqual(figures["untrimmed_error_pct"], expected_error_pct(9935.6, 16, ra_cold), delta=0.002)


class Search(unittest.TestCase):
    """The search alone, on known error curves."""

    class Curve(trim.Trim):
        def __init__(self, errors):
            self.errors = errors
            self.asked = []

        def error_pct(self, code):
            self.asked.append(code)
            return self.errors[code]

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


class Interpolation(unittest.TestCase):
    def test_between_points(self):
        self.assertAlmostEqual(trim.interpolate([0.0, 1.0, 3.0], [0.0, 2.0, 6.0], 2.0), 4.0)

    def test_outside_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.interpolate([0.0, 1.0], [0.0, 1.0], 2.0)


if __name__ == "__main__":
    unittest.main(verbosity=2)
