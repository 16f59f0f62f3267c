"""Tests of the field recalibration of the channel offsets.

The arithmetic runs on known numbers, and the sessions run calibration/trim.py and
calibration/recal.py on the trim's stand-in for the stage (tests/cases/trim_fixture.sp),
whose channel offsets drift with temperature by known amounts.
"""

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "calibration"))
import recal  # noqa: E402
from tests.test_trim import SIGNOFF_VARIABLES, run_trim, run_trim_cold  # noqa: E402

NAMES = ("m3", "m1", "p1", "p3")


def say(text):
    print(f"  {text}", flush=True)


def constants():
    return {0: 0.001, 1: -0.0005, 2: 0.0002, 3: 0.0007, 4: -0.0012}


class Arithmetic(unittest.TestCase):
    """Moves of the constants and the steps they leave, on known offset changes."""

    def test_main_change_moves_codes_1_to_3_by_half(self):
        say("recalibration arithmetic on planted offset changes")
        # Main residue up 0.2 mV, auxiliary unchanged.
        moved = recal.recalibrated(constants(), (0.001, -0.002), (0.0012, -0.002))
        for code in (1, 2, 3):
            self.assertAlmostEqual(moved[code] - constants()[code], -0.0001, places=12)
        for code in (0, 4):
            self.assertAlmostEqual(moved[code], constants()[code], places=12)

    def test_aux_change_moves_codes_0_and_4_by_three_halves(self):
        # Auxiliary residue down 0.5 mV, main unchanged.
        moved = recal.recalibrated(constants(), (0.001, -0.002), (0.001, -0.0025))
        for code in (0, 4):
            self.assertAlmostEqual(moved[code] - constants()[code], 0.00075, places=12)
        for code in (1, 2, 3):
            self.assertAlmostEqual(moved[code], constants()[code], places=12)

    def test_steps_left_both_signs_both_orders(self):
        corrected = {"m3": 0.0, "m1": 0.0, "p1": 0.0, "p3": 0.0}
        # Main moves more than the auxiliary channel, and then the other way round.
        for change_main, change_aux in ((0.0004, -0.0001), (-0.0001, 0.0004)):
            left = recal.steps_left(corrected, (0.0, 0.0), (change_main, change_aux))
            expected = -change_main / 2 + 1.5 * change_aux
            self.assertAlmostEqual(left["m3"], expected, places=12)
            self.assertAlmostEqual(left["p3"], -expected, places=12)
            self.assertAlmostEqual(left["m1"], 0.0, places=12)
            self.assertAlmostEqual(left["p1"], 0.0, places=12)

    def test_recalibration_nulls_a_pure_offset_drift(self):
        # The steps that an offset drift alone leaves are exactly what the moves take back.
        baseline, field = (0.0011, -0.0007), (0.0008, 0.0002)
        change_main, change_aux = field[0] - baseline[0], field[1] - baseline[1]
        corrected = {"m3": change_main / 2 - 1.5 * change_aux, "m1": 0.0, "p1": 0.0,
                     "p3": 1.5 * change_aux - change_main / 2}
        left = recal.steps_left(corrected, baseline, field)
        for name in NAMES:
            self.assertAlmostEqual(left[name], 0.0, places=12, msg=name)

    def test_garbled_or_missing_readings_fail(self):
        for field in ((float("nan"), 0.0), (0.0, float("inf")), (0.0,), (0.0, 0.0, 0.0),
                      (0.0, None)):
            with self.assertRaises(recal.RecalError, msg=repr(field)):
                recal.recalibrated(constants(), (0.0, 0.0), field)
        short = constants()
        del short[3]
        with self.assertRaises(recal.RecalError):
            recal.recalibrated(short, (0.0, 0.0), (0.0, 0.0))
        with self.assertRaises(recal.RecalError):
            recal.steps_left({"m3": 0.0, "p3": 0.0}, (0.0, 0.0), (0.0, 0.0))


class TrimResult(unittest.TestCase):
    """The trim's result file as the recalibration reads it."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="recal_result_"))
        self.text = (CASES / "recal_trim_result.txt").read_text()

    def write(self, text):
        path = self.folder / "result.txt"
        path.write_text(text)
        return path

    def test_reads_a_good_result(self):
        die, figures = recal.read_trim_result(self.write(self.text))
        self.assertEqual(die["corner"], "ss_cold")
        self.assertEqual(figures["code"], 17)
        self.assertEqual(figures["seed"], 4)
        self.assertAlmostEqual(figures["baseline_aux_mv"], 3.4925)

    def test_missing_file_fails(self):
        with self.assertRaises(recal.RecalError):
            recal.read_trim_result(self.folder / "absent.txt")

    def test_garbled_line_fails(self):
        for bad in ("baseline_main_mv = 1.0.2", "baseline_main_mv = nan",
                    "baseline_main_mv 1.02", "baseline_main_mv = "):
            text = "\n".join(bad if line.startswith("baseline_main_mv") else line
                             for line in self.text.splitlines())
            with self.assertRaises(recal.RecalError, msg=bad):
                recal.read_trim_result(self.write(text))

    def test_repeated_figure_fails(self):
        with self.assertRaises(recal.RecalError):
            recal.read_trim_result(self.write(self.text + "baseline_aux_mv = 0\n"))

    def test_header_names_the_die(self):
        die, _ = recal.read_trim_result(self.write(self.text))
        self.assertEqual(die, {"corner": "ss_cold", "seed": 4, "mismatch": 1, "stage": "spice"})

    def test_missing_figure_fails(self):
        text = "\n".join(line for line in self.text.splitlines()
                         if not line.startswith("baseline_aux_mv"))
        with self.assertRaises(recal.RecalError):
            recal.read_trim_result(self.write(text))

    def test_header_that_names_another_seed_fails(self):
        with self.assertRaises(recal.RecalError):
            recal.read_trim_result(self.write(self.text.replace("seed 4", "seed 5", 1)))
        with self.assertRaises(recal.RecalError):
            recal.read_trim_result(self.write("\n".join(self.text.splitlines()[1:])))


def recalibrate(case, trim_result, seed=1, temp=-40, corner="tt"):
    """Run the field recalibration on the stand-in; return exit status, figures, output."""
    work = tempfile.mkdtemp(prefix="recal_test_")
    # Leave signoff's variables set, which the recalibration must ignore.
    env = dict(os.environ, SIGNOFF_SEED="7", SIGNOFF_CORNER="ff_hot")
    command = [sys.executable, str(ROOT / "calibration" / "recal.py"), "--trim", str(trim_result),
               "--corner", corner, "--temp", str(temp), "--vdd", "1.8", "--seed", str(seed),
               "--dir", work, "--reltol", "1e-6", "--stage", str(CASES / "trim_fixture.sp"),
               str(CASES / case)]
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep and not line.startswith("recal:"):
            figures[name.strip()] = float(value)
    say(f"recal on {case}: exit {result.returncode}")
    return result.returncode, figures, result.stdout + result.stderr


class Sessions(unittest.TestCase):
    """Trim at 27 C and recalibration at -40 C on the stand-in, with planted offset drifts."""

    # Offset changes from 27 C to -40 C in volts of residue, main and auxiliary
    DRIFTS = {"trim_drift_main.sp": (-335e-6, 134e-6), "trim_drift_aux.sp": (134e-6, -335e-6)}

    def check(self, figures, change_main, change_aux, output):
        outer = (change_main / 2 - 1.5 * change_aux) * 1e3
        self.assertAlmostEqual(figures["step_corrected_m3_mv"], outer, delta=0.005, msg=output)
        self.assertAlmostEqual(figures["step_corrected_p3_mv"], -outer, delta=0.005, msg=output)
        for name in NAMES:
            self.assertAlmostEqual(figures[f"step_recalibrated_{name}_mv"], 0.0, delta=0.005,
                                   msg=name)
        self.assertAlmostEqual(figures["step_recalibrated_error_mv"], 0.0, delta=0.005)

    def test_trim_session_recalibrates_at_the_corner(self):
        for case, (change_main, change_aux) in self.DRIFTS.items():
            status, figures, output, _ = run_trim_cold(case)
            self.assertEqual(status, 0, output)
            self.check(figures, change_main, change_aux, output)
            self.assertAlmostEqual(figures["zero_main_mv"] - figures["baseline_main_mv"],
                                   change_main * 1e3, delta=0.002)
            self.assertAlmostEqual(figures["zero_aux_mv"] - figures["baseline_aux_mv"],
                                   change_aux * 1e3, delta=0.002)
            for code, change in ((0, -1.5 * change_aux), (1, -change_main / 2),
                                 (2, -change_main / 2), (3, -change_main / 2),
                                 (4, -1.5 * change_aux)):
                self.assertAlmostEqual(figures[f"recalibrated_{code}_mv"]
                                       - figures[f"correction_{code}_mv"], change * 1e3,
                                       delta=0.003, msg=f"{case} code {code}")

    def test_recal_command_after_the_trim(self):
        # Trim at 27 C and measure at -40 C, so the result's corner figures differ from the
        # trim's, and recalibrate at -40 C.
        status, trimmed, output, _ = run_trim_cold("trim_drift_aux.sp")
        self.assertEqual(status, 0, output)
        result = Path(output.split("trim: result in ")[1].split()[0])
        status, figures, output = recalibrate("trim_drift_aux.sp", result)
        self.assertEqual(status, 0, output)
        self.check(figures, *self.DRIFTS["trim_drift_aux.sp"], output)
        self.assertAlmostEqual(figures["recalibrated_4_mv"] - trimmed["correction_4_mv"],
                               1.5 * 0.335, delta=0.003)
        for code in range(5):
            self.assertAlmostEqual(figures[f"recalibrated_{code}_mv"],
                                   trimmed[f"recalibrated_{code}_mv"], delta=0.002)

    def test_even_order_error_leaves_no_step(self):
        status, figures, output, _ = run_trim("trim_even.sp")
        self.assertEqual(status, 0, output)
        # The intercept sits 13 uV above the zero-input residue, and the baseline is the latter.
        self.assertAlmostEqual(figures["intercept_main_mv"] - figures["baseline_main_mv"], 0.013,
                               delta=0.001)
        for name in NAMES:
            self.assertAlmostEqual(figures[f"step_recalibrated_{name}_mv"], 0.0, delta=0.001,
                                   msg=name)

    def test_failed_trim_leaves_no_result(self):
        work = Path(tempfile.mkdtemp(prefix="trim_stale_"))
        (work / "result.txt").write_text("# an earlier result\n")
        status, _, output, _ = run_trim("trim_missing.sp", work=work)
        self.assertNotEqual(status, 0, output)
        self.assertFalse((work / "result.txt").exists())

    def test_recal_of_another_corner_or_stage_fails(self):
        status, _, output, _ = run_trim("trim_drift_aux.sp")
        self.assertEqual(status, 0, output)
        result = Path(output.split("trim: result in ")[1].split()[0])
        status, figures, output = recalibrate("trim_drift_aux.sp", result, corner="ss_cold")
        self.assertNotEqual(status, 0, output)
        self.assertNotIn("step_recalibrated_error_mv", figures)
        status, figures, output = recalibrate("trim_drift_main.sp", result)
        self.assertNotEqual(status, 0, output)
        self.assertIn("stage trim_fixture.sp trim_drift_aux.sp", output)

    def test_recal_of_another_die_fails(self):
        status, _, output, _ = run_trim("trim_drift_aux.sp")
        self.assertEqual(status, 0, output)
        result = Path(output.split("trim: result in ")[1].split()[0])
        status, figures, output = recalibrate("trim_drift_aux.sp", result, seed=2)
        self.assertNotEqual(status, 0, output)
        self.assertNotIn("step_recalibrated_error_mv", figures)
        self.assertIn("recal: error: the trim result is for corner tt, seed 1 and stage", output)

    def test_garbled_field_reading_fails(self):
        status, _, output, _ = run_trim("trim_garbled_cold.sp")
        self.assertEqual(status, 0, output)
        result = Path(output.split("trim: result in ")[1].split()[0])
        status, figures, output = recalibrate("trim_garbled_cold.sp", result)
        self.assertNotEqual(status, 0, output)
        self.assertNotIn("step_recalibrated_error_mv", figures)
        self.assertIn("recal: error: garbled", output)


if __name__ == "__main__":
    unittest.main()
