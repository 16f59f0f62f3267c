"""Tests of the model command's measurements and of the model itself."""

import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "calibration"))
sys.path.insert(0, str(ROOT / "model"))

import parameters as model  # noqa: E402

NOMINAL = ROOT / "model" / "corners" / "nominal.sv"


def loss_parameters():
    """The nominal corner with a known 0.33% input loss, a 40 ps lag and a near-ideal loop."""
    parameters = model.read_corner_package(NOMINAL)
    parameters.update(CORNER="case", INPUT_LOADING=0.9967, LAG_AUX=40.0e-12, LOOP_GAIN=1.0e12)
    return parameters


def write_loss_corner(folder):
    """Write the loss case as a corner package, and return its path."""
    path = Path(folder) / "model_corner_loss.sv"
    path.write_text(model.corner_package(loss_parameters(), "the tests' loss case"))
    return path


def say(text):
    print(f"test_model: {text}", flush=True)


class Figures(unittest.TestCase):

    def test_known_figures(self):
        say("reading figures from a bench's output")
        text = "progress: x\nmain_gain = 2.0017\naux_gain = 1.99e0\nother = 5\n"
        found = model.read_figures(text, ("main_gain", "aux_gain"), "a deck")
        self.assertEqual(found, {"main_gain": 2.0017, "aux_gain": 1.99})

    def test_missing_figure_fails(self):
        with self.assertRaisesRegex(model.ModelError, "did not print aux_gain"):
            model.read_figures("main_gain = 2\n", ("main_gain", "aux_gain"), "a deck")

    def test_garbled_figure_fails(self):
        with self.assertRaisesRegex(model.ModelError, "printed main_gain as"):
            model.read_figures("main_gain = 2.0.1\n", ("main_gain",), "a deck")
        with self.assertRaisesRegex(model.ModelError, "printed main_gain as nan"):
            model.read_figures("main_gain = nan\n", ("main_gain",), "a deck")

    def test_ratio_table(self):
        say("reading the scaler's ratio table")
        text = "".join(f"progress: code {code} error {0.1 * (code - 16):.4f} %\n"
                       for code in range(32))
        table = model.ratio_table(text, "the scaler deck")
        self.assertAlmostEqual(table[0], -1.6)
        self.assertAlmostEqual(table[31], 1.5)
        with self.assertRaisesRegex(model.ModelError, "ratio of 31 codes, not all 32"):
            model.ratio_table(text.replace("progress: code 7 ", "progress: cod 7 "), "the deck")

    def test_lag_limit_both_signs(self):
        say("holding the lag to 50 ps on either side")
        figures = {"lag_aux_main_ps_code0": 49.0, "lag_aux_main_ps_code16": -12.0,
                   "lag_aux_main_ps_code31": -49.5}
        model.check_lag(figures)
        for name in figures:
            for lag in (50.5, -50.5):
                with self.assertRaisesRegex(model.ModelError, "ps apart"):
                    model.check_lag({**figures, name: lag})

    def test_lag_missing_fails(self):
        with self.assertRaises(KeyError):
            model.check_lag({"lag_aux_main_ps_code0": 1.0, "lag_aux_main_ps_code16": 1.0})


class Decks(unittest.TestCase):

    def test_includes_read_in_place(self):
        say("project includes read in place with the root resolved")
        text = model.inline("title\n.include $ROOT/benches/stage_under_test.inc\n.end\n")
        self.assertNotIn("$ROOT", text)
        self.assertIn(".subckt hoksam ", text)
        self.assertIn(".subckt next_stage ", text)
        self.assertIn(f"{model.ROOT}/build/decoder/decoder.so", text)

    def test_missing_include_fails(self):
        with self.assertRaisesRegex(model.ModelError, "does not exist"):
            model.inline(".include $ROOT/benches/absent.inc\n")


class Settling(unittest.TestCase):

    def simulated(self, beta_gbw, phase_margin, t):
        """The same loop's step error by direct integration."""
        crossover = 2 * math.pi * beta_gbw
        pole = crossover / math.tan(math.radians(90 - phase_margin))
        integrator = crossover * math.sqrt(1 + (crossover / pole) ** 2)
        steps = 200000
        dt = t / steps
        output, rate = 0.0, 0.0
        for _ in range(steps):
            # Loop gain integrator/(s (1 + s/pole)) in unity feedback
            acceleration = pole * (integrator * (1.0 - output) - rate)
            rate += acceleration * dt
            output += rate * dt
        return 1.0 - output

    def test_against_integration(self):
        say("settling error against a direct integration")
        for margin in (55.0, 76.0, 80.0):
            for t in (5e-9, 15e-9):
                expected = self.simulated(30e6, margin, t)
                found = model.settling_error(30e6, margin, t)
                self.assertAlmostEqual(found, expected, delta=1e-3 * max(abs(expected), 1e-3))

    def test_start_and_end(self):
        self.assertAlmostEqual(model.settling_error(30e6, 80.0, 0.0), 1.0)
        self.assertLess(abs(model.settling_error(30e6, 80.0, 89.5e-9)), 1e-6)


class Spectrum(unittest.TestCase):

    def record(self, noise_rms=0.0, empty_tone=0.0, loaded_tone=0.0, seed=3):
        """Tones on the loaded slots as the input, and a record with known errors added."""
        loaded, empty = model.tone_slots()
        t = numpy.arange(model.SAMPLES)
        applied = numpy.zeros(model.SAMPLES)
        for slot in loaded:
            applied += numpy.cos(2 * numpy.pi * slot * t / model.SAMPLES + slot)
        samples = 0.9 * applied
        for slot in empty:
            samples += empty_tone * numpy.cos(2 * numpy.pi * slot * t / model.SAMPLES)
        for slot in loaded:
            samples += loaded_tone * numpy.sin(2 * numpy.pi * slot * t / model.SAMPLES + slot)
        samples += numpy.random.default_rng(seed).normal(0.0, noise_rms, model.SAMPLES)
        return samples, applied, loaded, empty

    def test_known_sndr(self):
        say("SNDR of tones in known white noise, the record at 0.9 of its input")
        samples, applied, loaded, empty = self.record(noise_rms=0.1)
        signal_power = 0.81 * len(loaded) / 2
        sndr, _ = model.spectrum_figures(samples, applied, loaded, empty)
        self.assertAlmostEqual(sndr, 10 * math.log10(signal_power / 0.01), delta=0.2)

    def test_error_on_loaded_bins_counts(self):
        say("an error in quadrature on every loaded bin counts against SNDR")
        samples, applied, loaded, empty = self.record(noise_rms=1e-6, loaded_tone=0.009)
        sndr, mtpr = model.spectrum_figures(samples, applied, loaded, empty)
        self.assertAlmostEqual(sndr, 40.0, delta=0.05)
        self.assertGreater(mtpr, 80.0)

    def test_known_mtpr(self):
        say("MTPR with a known tone in every empty slot")
        samples, applied, loaded, empty = self.record(noise_rms=1e-6, empty_tone=0.009)
        _, mtpr = model.spectrum_figures(samples, applied, loaded, empty)
        self.assertAlmostEqual(mtpr, 40.0, delta=0.05)

    def test_swapped_slots_give_negative_mtpr(self):
        samples, applied, loaded, empty = self.record(noise_rms=1e-6, empty_tone=0.009)
        _, mtpr = model.spectrum_figures(samples, applied, empty, loaded[:len(empty)])
        self.assertLess(mtpr, -30.0)

    def test_bad_records_fail(self):
        samples, applied, loaded, empty = self.record(noise_rms=0.1)
        with self.assertRaisesRegex(model.ModelError, "too short"):
            model.spectrum_figures(samples[:1000], applied[:1000], loaded, empty)
        with self.assertRaisesRegex(model.ModelError, "input samples against"):
            model.spectrum_figures(samples, applied[:-1], loaded, empty)
        broken = samples.copy()
        broken[10] = float("nan")
        with self.assertRaisesRegex(model.ModelError, "not finite"):
            model.spectrum_figures(broken, applied, loaded, empty)

    def test_signal_is_seeded_and_scaled(self):
        say("multi-carrier signal at 1 V rms, the same for the same seed")
        first, slope, loaded, empty = model.multicarrier()
        second, _, _, _ = model.multicarrier()
        self.assertTrue(numpy.array_equal(first, second))
        self.assertAlmostEqual(float(numpy.sqrt(numpy.mean(first ** 2))), 1.0, places=9)
        self.assertEqual(len(loaded), 120)
        self.assertEqual(len(empty), 8)
        # The slope is the derivative: compare with the derivative taken through the FFT.
        spectrum = numpy.fft.rfft(first)
        bins = numpy.arange(len(spectrum))
        derivative = numpy.fft.irfft(spectrum * 2j * numpy.pi * bins * model.SAMPLE_RATE
                                     / model.SAMPLES, n=model.SAMPLES)
        scale = float(numpy.max(numpy.abs(derivative)))
        self.assertLess(float(numpy.max(numpy.abs(slope - derivative))), 1e-9 * scale)

    def test_peak_both_orders(self):
        levels = [-20.0, -10.0]
        self.assertEqual(model.peak(levels, [50.0, 60.0]), (-10.0, 60.0))
        self.assertEqual(model.peak(levels, [60.0, 50.0]), (-20.0, 60.0))
        with self.assertRaises(model.ModelError):
            model.peak([], [])


class Agreement(unittest.TestCase):

    def rows(self, residues, codes):
        return [{"applied": 0.1 * k, "residue": residue, "code": code}
                for k, (residue, code) in enumerate(zip(residues, codes))]

    def test_worst_both_orders(self):
        say("worst residue difference, larger of either sign")
        stage = self.rows([0.0, 0.0], [2, 2])
        first = [(2, 0, 0.002, 0.0), (2, 0, -0.001, 0.0)]
        second = [(2, 0, 0.001, 0.0), (2, 0, -0.002, 0.0)]
        self.assertEqual(model.residue_error(first, stage), (0.002, 0.0, []))
        self.assertEqual(model.residue_error(second, stage), (-0.002, 0.1, []))

    def test_code_mismatch_counts_and_count_mismatch_fails(self):
        stage = self.rows([0.0, 0.0], [2, 3])
        found = model.residue_error([(2, 0, 0.0, 0.0), (2, 0, 0.0, 0.0)], stage)
        self.assertEqual(found[2], [0.1])
        with self.assertRaisesRegex(model.ModelError, "1 model points against 2"):
            model.residue_error([(2, 0, 0.0, 0.0)], stage)

    def test_conversions_file(self):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        path = folder / "runs"
        path.write_text("0 0 2 0 1.0e-3 513 1.0e-3\n0 1 3 0 -2.0e-3 510 2.5e-1\n")
        table = model.read_conversions(path, 1, 2)
        self.assertEqual(table[0][1], (3, 0, -2.0e-3, 0.25))
        with self.assertRaisesRegex(model.ModelError, "lacks conversions"):
            model.read_conversions(path, 1, 3)
        path.write_text("0 0 2 0 1.0e-3 513\n")
        with self.assertRaisesRegex(model.ModelError, "6 fields"):
            model.read_conversions(path, 1, 1)
        path.write_text("0 0 2 0 x 513 1.0\n")
        with self.assertRaisesRegex(model.ModelError, "not numeric"):
            model.read_conversions(path, 1, 1)


class Parameters(unittest.TestCase):

    def test_package_round_trip(self):
        say("corner package written and read back")
        parameters = loss_parameters()
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        path = folder / "corner.sv"
        path.write_text(model.corner_package(parameters, "a test"))
        again = model.read_corner_package(path)
        self.assertEqual(again, parameters)

    def test_trimmed_code(self):
        say("trimmed code where the slopes' ratio is nearest 1/3")
        parameters = loss_parameters()
        # The table is 0.1% a code with zero at code 16, so an aux gain 0.3% low wants code 19.
        parameters["CAPACITOR_GAIN_AUX"] = parameters["CAPACITOR_GAIN_MAIN"] * 0.997
        self.assertEqual(model.trimmed_code(parameters), 19)
        parameters["CAPACITOR_GAIN_AUX"] = parameters["CAPACITOR_GAIN_MAIN"] * 1.003
        self.assertEqual(model.trimmed_code(parameters), 13)


@unittest.skipIf(shutil.which("iverilog") is None, "iverilog is not installed")
class Model(unittest.TestCase):
    """The SystemVerilog model on a known corner, through the conversion bench."""

    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp())
        cls.binary = model.compile_model(write_loss_corner(cls.folder), cls.folder)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def convert(self, inputs, rates=None, **plan):
        rates = rates or [0.0] * len(inputs)
        return model.convert(self.binary, self.folder, inputs, rates, [model.plan_line(**plan)],
                             "case")[0]

    def test_known_residues(self):
        say("model residues on a corner with a known 0.33% input loss")
        loading = 0.9967
        rows = self.convert([0.0, 0.3, -0.3, 1.25, -1.25])
        expected = [(2, 0.0), (3, 2 * 0.3 * loading - 0.5), (1, -2 * 0.3 * loading + 0.5),
                    (4, 2 / 3 * 1.25 * loading - 0.5), (0, -2 / 3 * 1.25 * loading + 0.5)]
        for (code, _flag, residue, _), (want_code, want) in zip(rows, expected):
            self.assertEqual(code, want_code)
            self.assertAlmostEqual(residue, want, delta=2e-6)
        # The loss moves the full-scale auxiliary residue by 2.8 mV.
        self.assertAlmostEqual(rows[3][2] - (2 / 3 * 1.25 - 0.5), -2.75e-3, delta=0.05e-3)

    def test_plain_stage_and_force(self):
        say("plain stage without the auxiliary channel, and force_aux")
        rows = self.convert([1.0, -1.0], aux_enable=0)
        self.assertEqual([row[0] for row in rows], [3, 1])
        self.assertEqual([row[1] for row in rows], [0, 0])
        rows = self.convert([0.1, 0.3, 0.5], force_aux=1)
        self.assertEqual([row[0] for row in rows], [2, 2, 4])
        self.assertEqual([row[1] for row in rows], [1, 1, 1])
        self.assertAlmostEqual(rows[1][2], 2 / 3 * 0.3 * 0.9967, delta=2e-6)

    def test_lag_moves_the_aux_channel(self):
        say("the auxiliary channel's 40 ps lag on a moving input")
        # The case corner lags the auxiliary channel by 40 ps: at 1e8 V/s it holds 4 mV less.
        still = self.convert([1.0])[0][2]
        moving = self.convert([1.0], rates=[1e8])[0][2]
        self.assertAlmostEqual(moving - still, -2 / 3 * 0.9967 * 4e-3, delta=1e-6)

    def test_backend_rebuilds_with_corrections(self):
        say("backend rebuild with a correction by code")
        rows = self.convert([0.3], corrections=(0.0, 0.0, 0.0, 1e-3, 0.0))
        self.assertAlmostEqual(rows[0][3], 0.3 * 0.9967 + 1e-3, delta=0.5e-3)

    def test_missing_inputs_fail(self):
        with self.assertRaisesRegex(model.ModelError, "runs failed"):
            model.convert(self.binary, self.folder, [], [], [model.plan_line()], "empty")

    def test_garbled_inputs_fail(self):
        say("a garbled inputs file stops the bench with an error")
        inputs = self.folder / "garbled.inputs"
        plan = self.folder / "garbled.plan"
        inputs.write_text("0.1 0.0 0.2\n0.0\n")
        plan.write_text(" ".join(str(field) for field in model.plan_line()) + "\n")
        with self.assertRaisesRegex(model.ModelError, "does not hold two numbers"):
            model.run_bench(self.binary, inputs, plan, self.folder / "garbled.out", 1, 2,
                            "garbled")

    def test_seed_sets_the_noise(self):
        say("the noise seed repeats a run and changes it")
        parameters = loss_parameters()
        parameters["NOISE_MAIN"] = 1e-3
        folder = self.folder / "noisy"
        folder.mkdir()
        corner = folder / "noisy.sv"
        corner.write_text(model.corner_package(parameters, "a test"))
        binary = model.compile_model(corner, folder)
        runs = {seed: model.convert(binary, folder, [0.0] * 4, [0.0] * 4,
                                    [model.plan_line(noise=1)], "seeded", seed=seed)[0]
                for seed in (5, 6)}
        again = model.convert(binary, folder, [0.0] * 4, [0.0] * 4,
                              [model.plan_line(noise=1)], "seeded", seed=5)[0]
        self.assertEqual(runs[5], again)
        self.assertNotEqual(runs[5], runs[6])
        # A millivolt of noise gives residues of a few millivolts at the main channel's gain.
        spread = numpy.std([row[2] for row in runs[5] + runs[6]])
        self.assertTrue(0.5e-3 < spread < 6e-3)

if __name__ == "__main__":
    unittest.main()
