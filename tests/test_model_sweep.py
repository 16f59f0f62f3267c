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
import trim  # noqa: E402

CASES = ROOT / "tests" / "cases"


def say(text):
    print(f"test_model_sweep: {text}", flush=True)


class Sample(unittest.TestCase):

    def test_known_sample(self):
        say("reading one trim sample's output")
        sample = model_sweep.read_sample(CASES / "model_sweep_sample.txt")
        self.assertEqual(sample["code"], 13)
        self.assertAlmostEqual(sample["ratio_error_pct"], -0.0177279)
        self.assertAlmostEqual(sample["steps"]["p3"], 6.0e-3)
        self.assertAlmostEqual(sample["corrected"]["m3"], 0.18184e-3)

    def test_missing_or_garbled_sample_fails(self):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        text = (CASES / "model_sweep_sample.txt").read_text()
        path = folder / "command.log"
        path.write_text(text.replace("step_p1_mv = 0.4\n", ""))
        with self.assertRaisesRegex(model.ModelError, "did not print step_p1_mv"):
            model_sweep.read_sample(path)
        path.write_text(text.replace("code = 13", "code = 13.5"))
        with self.assertRaisesRegex(model.ModelError, "trim code 13.5"):
            model_sweep.read_sample(path)
        with self.assertRaises(OSError):
            model_sweep.read_sample(folder / "absent.log")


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


class Settings(unittest.TestCase):

    def test_ratio_alone_leaves_no_step(self):
        say("a sample with a ratio error and no step gets no step from the sweep")
        parameters = loss_parameters()
        # At code 13 the case corner's own ratio is 0.3% low. A sample there with no ratio
        # error and no step must give a die 0.3% high whose levels stay at zero.
        sample = {"code": 13, "ratio_error_pct": 0.0,
                  "steps": {name: 0.0 for name in model_sweep.BOUNDARY_NAMES},
                  "corrected": {name: 0.0 for name in model_sweep.BOUNDARY_NAMES}}
        chosen = model_sweep.settings(parameters, sample)
        for label in ("before", "after"):
            die, corrections = chosen[label]
            self.assertAlmostEqual(die[0], 0.3, delta=1e-6)
            lines = model.code_lines(parameters, 13, die[0])
            levels = dict(zip((1, 2, 3, 0, "aux_zero", 4), die[1:]))
            shifted = {code: (slope, intercept + levels[code])
                       for code, (slope, intercept) in lines.items()}
            steps = trim.boundary_steps(shifted)
            if label == "after":
                steps = {name: steps[name] - trim.boundary_steps(lines)[name] for name in steps}
            for name in model_sweep.BOUNDARY_NAMES:
                self.assertAlmostEqual(steps[name], 0.0, delta=1e-9)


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
