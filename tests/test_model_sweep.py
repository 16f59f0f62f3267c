"""Tests of the model's sweep over trim samples and of its trim search with noise."""

import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "calibration"))
sys.path.insert(0, str(ROOT / "model"))

import parameters as model  # noqa: E402
import sweep as model_sweep  # noqa: E402
from tests.test_model import loss_parameters, write_loss_corner  # noqa: E402
import trim_noise as model_trim  # noqa: E402
import estimate as model_estimate  # noqa: E402
import trim  # noqa: E402

CASES = ROOT / "tests" / "cases"


def say(text):
    print(f"test_model_sweep: {text}", flush=True)


class Sample(unittest.TestCase):

    def test_known_sample(self):
        say("reading one trim sample's steps after the trim and after the recalibration")
        sample = model_sweep.read_sample(CASES / "model_sweep_sample.txt")
        self.assertEqual(sample["code"], 13)
        self.assertAlmostEqual(sample["ratio_error_pct"], -0.0177279)
        self.assertAlmostEqual(sample["steps"]["trim"]["m3"], 0.18184e-3)
        self.assertAlmostEqual(sample["steps"]["trim"]["p3"], 0.31721e-3)
        self.assertAlmostEqual(sample["steps"]["recalibrated"]["m3"], 0.0412e-3)
        self.assertAlmostEqual(sample["steps"]["recalibrated"]["p3"], -0.0627e-3)
        self.assertAlmostEqual(sample["steps"]["recalibrated"]["m1"], -0.0093e-3)

    def test_missing_or_garbled_sample_fails(self):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        text = (CASES / "model_sweep_sample.txt").read_text()
        path = folder / "command.log"
        path.write_text(text.replace("step_corrected_p1_mv = -0.004738\n", ""))
        with self.assertRaisesRegex(model.ModelError, "did not print step_corrected_p1_mv"):
            model_sweep.read_sample(path)
        path.write_text(text.replace("code = 13", "code = 13.5"))
        with self.assertRaisesRegex(model.ModelError, "trim code 13.5"):
            model_sweep.read_sample(path)
        with self.assertRaises(OSError):
            model_sweep.read_sample(folder / "absent.log")

    def test_log_without_recalibration_fails(self):
        say("a trim log without the recalibrated steps fails plainly")
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        text = (CASES / "model_sweep_sample.txt").read_text()
        path = folder / "command.log"
        older = "".join(line + "\n" for line in text.splitlines()
                        if "recalibrated" not in line)
        path.write_text(older)
        with self.assertRaisesRegex(model.ModelError, "did not print step_recalibrated_m3_mv, "
                                                      "step_recalibrated_m1_mv"):
            model_sweep.read_sample(path)
        for garbled in ("step_recalibrated_p3_mv = -0.06.27", "step_recalibrated_p3_mv = nan"):
            path.write_text(text.replace("step_recalibrated_p3_mv = -0.0627", garbled))
            with self.assertRaisesRegex(model.ModelError, "printed step_recalibrated_p3_mv"):
                model_sweep.read_sample(path)


class Spread(unittest.TestCase):

    def peaks(self, gains):
        """Peaks of samples whose dual stage gains these over a plain stage at 54 dB."""
        return {name: {(label, mode): (-10.0, 54.0 + (gain if mode == "dual" else 0.0), 60.0)
                       for label in model_sweep.SETTINGS for mode in model.MODES}
                for name, gain in gains.items()}

    def test_spread_both_orders(self):
        say("spread of the samples' gains, least and largest in either order")
        for gains in ({"tt_sample_1": 3.8, "tt_sample_2": -1.0, "ss_cold_sample_1": 2.0},
                      {"tt_sample_1": -1.0, "tt_sample_2": 3.8, "ss_cold_sample_1": 2.0}):
            found = model_sweep.spread(self.peaks(gains), "trim", "tt")
            self.assertAlmostEqual(found["gain_least"], -1.0)
            self.assertAlmostEqual(found["gain_largest"], 3.8)
            self.assertAlmostEqual(found["gain_median"], 1.4)
            self.assertAlmostEqual(found["sndr_least"], 53.0)
            everywhere = model_sweep.spread(self.peaks(gains), "recalibrated", "all")
            self.assertAlmostEqual(everywhere["gain_median"], 2.0)

    def test_corner_without_samples_fails(self):
        with self.assertRaisesRegex(model.ModelError, "no samples at ff_hot"):
            model_sweep.spread(self.peaks({"tt_sample_1": 1.0}), "trim", "ff_hot")


class Levels(unittest.TestCase):

    def test_levels_rebuild_the_steps(self):
        say("die levels that give known steps, each boundary alone and in both signs")
        for name in model_sweep.BOUNDARY_NAMES:
            for size in (1e-3, -2e-3):
                steps = {other: 0.0 for other in model_sweep.BOUNDARY_NAMES}
                steps[name] = size
                main_neg, main_zero, main_pos, aux_neg, aux_zero, aux_pos = \
                    model_sweep.die_levels(steps)
                # Lines of residue against input for an ideal stage, shifted by the levels.
                lines = {0: (2 / 3, 0.5 + aux_neg), 1: (2.0, 0.5 + main_neg),
                         2: (2.0, main_zero), 3: (2.0, -0.5 + main_pos),
                         4: (2 / 3, -0.5 + aux_pos)}
                found = trim.boundary_steps(lines)
                for other in model_sweep.BOUNDARY_NAMES:
                    self.assertAlmostEqual(found[other], steps[other], delta=1e-12)


class Estimate(unittest.TestCase):

    def test_offset_moves_the_outer_codes(self):
        say("a planted offset moves the rebuilt input of codes 0 and 4 alone, either sign")
        for offset in (0.5e-3, -1.5e-3):
            die = model_estimate.offset_die(offset)
            self.assertEqual(die[0], 0.0)
            levels = dict(zip((1, 2, 3, 0, "aux_zero", 4), die[1:]))
            gains = {0: 2 / 3, 1: 2.0, 2: 2.0, 3: 2.0, 4: 2 / 3}
            for code, gain in gains.items():
                # A residue level rebuilds as the level over the channel's gain.
                self.assertAlmostEqual(levels[code] / gain, offset if code in (0, 4) else 0.0,
                                       delta=1e-15)

    def test_figure_names(self):
        self.assertEqual(model_estimate.figure_name("offset", 0.25, "mv"), "cost_offset_0p25_mv")
        self.assertEqual(model_estimate.figure_name("offset", -1.5, "mv"),
                         "cost_offset_minus_1p5_mv")
        self.assertEqual(model_estimate.figure_name("ratio", 0.1, "pct"), "cost_ratio_0p1_pct")


class Settings(unittest.TestCase):

    def shifted_steps(self, parameters, code, die):
        """Steps of the model's lines with the die's levels, less the model's own steps."""
        lines = model.code_lines(parameters, code, die[0])
        levels = dict(zip((1, 2, 3, 0, "aux_zero", 4), die[1:]))
        shifted = {stage_code: (slope, intercept + levels[stage_code])
                   for stage_code, (slope, intercept) in lines.items()}
        own = trim.boundary_steps(lines)
        return {name: step - own[name] for name, step in trim.boundary_steps(shifted).items()}

    def test_ratio_alone_leaves_no_step(self):
        say("a sample with a ratio error and no step gets no step from the sweep")
        parameters = loss_parameters()
        # At code 13 the case corner's own ratio is 0.3% low. A sample there with no ratio
        # error and no step must give a die 0.3% high whose levels stay at zero.
        sample = {"code": 13, "ratio_error_pct": 0.0,
                  "steps": {label: {name: 0.0 for name in model_sweep.BOUNDARY_NAMES}
                            for label in model_sweep.SETTINGS}}
        chosen = model_sweep.settings(parameters, sample)
        self.assertEqual(sorted(chosen), ["recalibrated", "trim"])
        for label in model_sweep.SETTINGS:
            die, corrections = chosen[label]
            self.assertAlmostEqual(die[0], 0.3, delta=1e-6)
            for name, step in self.shifted_steps(parameters, 13, die).items():
                self.assertAlmostEqual(step, 0.0, delta=1e-9)

    def test_each_setting_keeps_its_own_steps(self):
        say("the trim's and the recalibration's steps reach the die apart")
        parameters = loss_parameters()
        sample = model_sweep.read_sample(CASES / "model_sweep_sample.txt")
        chosen = model_sweep.settings(parameters, sample)
        self.assertEqual(chosen["trim"][1], chosen["recalibrated"][1])
        for label in model_sweep.SETTINGS:
            found = self.shifted_steps(parameters, sample["code"], chosen[label][0])
            for name in model_sweep.BOUNDARY_NAMES:
                self.assertAlmostEqual(found[name], sample["steps"][label][name], delta=1e-9)


class TrimSpread(unittest.TestCase):

    def test_spread_both_orders(self):
        say("spread of trimmed errors, limit count of either sign")
        first = model_trim.spread([0.2, -0.05, 0.0])
        second = model_trim.spread([-0.2, 0.05, 0.0])
        self.assertEqual(first[2:], (-0.05, 0.2, 1))
        self.assertEqual(second[2:], (-0.2, 0.05, 1))
        with self.assertRaises(model.ModelError):
            model_trim.spread([])

    def test_true_error_known_answer(self):
        say("noise-free trimmed error with a known die shift")
        parameters = loss_parameters()
        # Code 16 has no table error, so a die 0.2% high stays 0.2% high.
        self.assertAlmostEqual(model_trim.true_errors(parameters, [16], [0.2])[0], 0.2,
                               delta=1e-9)
        # Code 18 takes 0.2% more, so a die 0.2% low lands at zero.
        self.assertAlmostEqual(model_trim.true_errors(parameters, [18], [-0.2])[0], 0.0,
                               delta=1e-9)


@unittest.skipIf(shutil.which("iverilog") is None, "iverilog is not installed")
class Search(unittest.TestCase):

    def test_search_finds_the_nearest_code(self):
        say("trim search on the model, three dice without noise")
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        binary = model.compile_model(write_loss_corner(folder), folder)
        # The table is 0.1% a code about code 16: dice 0.33% low, 0.04% high and 1.02% high
        # want codes 19, 16 and 6.
        codes = model_trim.Search(binary, folder, [-0.33, 0.04, 1.02], 2).run()
        self.assertEqual(codes, [19, 16, 6])


if __name__ == "__main__":
    unittest.main()
