"""Tests of the model command's measurements and of the model itself."""

import math
import os
import shutil
import sys
import tempfile
import unittest
from unittest import mock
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

    def test_finer_flash_search(self):
        say("the command's copy of the flash deck halves its window fourteen times")
        text = model.change_deck(model.inline((model.ROOT / "benches" / "flash.sp").read_text()),
                                 model.FLASH_SEARCH, "benches/flash.sp")
        self.assertIn("  while step < 14\n", text)
        self.assertIn("let step = 14\n", text)
        self.assertNotIn("while step < 8\n", text)
        # A window of 192 mV halved fourteen times leaves 12 uV.
        self.assertLess(192.0 / 2 ** 14, 0.012)

    def test_deck_change_must_match_once(self):
        with self.assertRaisesRegex(model.ModelError, "holds 'while step < 8' 0 times"):
            model.change_deck("while step < 9\n", model.FLASH_SEARCH, "a deck")
        with self.assertRaisesRegex(model.ModelError, "2 times"):
            model.change_deck("while step < 8\nwhile step < 8\n", model.FLASH_SEARCH, "a deck")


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


class Record(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.record = model.multicarrier()
        cls.frames = cls.record.signal.reshape(model.FRAMES, model.FRAME)

    def test_slots(self):
        say("120 loaded and 8 empty slots at bins 5 + 3k of a frame")
        loaded, empty = model.tone_slots()
        self.assertEqual(len(loaded), 120)
        self.assertEqual(empty, [5 + 3 * k for k in range(8, 128, 16)])
        self.assertEqual(sorted(loaded + empty), [5 + 3 * k for k in range(128)])

    def test_each_frame_on_its_bins(self):
        say("each frame's power on its loaded bins alone")
        spectrum = numpy.abs(numpy.fft.rfft(self.frames, axis=1)) ** 2
        loaded, empty = self.record.loaded, self.record.empty
        others = numpy.ones(spectrum.shape[1], dtype=bool)
        others[loaded] = False
        self.assertEqual(self.frames.shape, (64, 1024))
        self.assertLess(spectrum[:, others].max(), 1e-18 * spectrum[:, loaded].min())
        self.assertTrue(numpy.all(spectrum[:, loaded] > 0))

    def test_frames_carry_fresh_qam(self):
        say("every frame draws its own 64-QAM symbols")
        spectrum = numpy.fft.rfft(self.frames, axis=1)[:, self.record.loaded] * 2 / model.FRAME
        # Scale the symbols back to odd levels from the smallest in the record.
        unit = numpy.min(numpy.abs(numpy.concatenate([spectrum.real, spectrum.imag])))
        levels = numpy.concatenate([spectrum.real, spectrum.imag]).ravel() / unit
        self.assertTrue(numpy.allclose(levels, numpy.round(levels), atol=1e-6))
        self.assertEqual(set(numpy.abs(numpy.round(levels)).astype(int)), {1, 3, 5, 7})
        # Consecutive frames share no more than chance.
        for first, second in zip(spectrum[:-1], spectrum[1:]):
            self.assertLess(numpy.mean(first == second), 0.1)
        flat = spectrum.real
        correlation = numpy.corrcoef(flat[:-1].ravel(), flat[1:].ravel())[0, 1]
        self.assertLess(abs(correlation), 0.05)

    def test_record_seeded_and_scaled(self):
        say("record at 1 V rms over 64 frames, the same for the same seed")
        again = model.multicarrier()
        other = model.multicarrier(seed=model.SIGNAL_SEED + 1)
        self.assertEqual(len(self.record.signal), 65536)
        self.assertTrue(numpy.array_equal(self.record.signal, again.signal))
        self.assertFalse(numpy.array_equal(self.record.signal, other.signal))
        self.assertAlmostEqual(float(numpy.sqrt(numpy.mean(self.record.signal ** 2))), 1.0,
                               places=9)

    def test_slope_of_each_frame(self):
        say("the slope is each frame's own derivative")
        slopes = self.record.slope.reshape(model.FRAMES, model.FRAME)
        bins = numpy.arange(model.FRAME // 2 + 1)
        derivative = numpy.fft.irfft(numpy.fft.rfft(self.frames, axis=1) * 2j * numpy.pi * bins
                                     * model.SAMPLE_RATE / model.FRAME, n=model.FRAME, axis=1)
        scale = float(numpy.max(numpy.abs(derivative)))
        self.assertLess(float(numpy.max(numpy.abs(slopes - derivative))), 1e-9 * scale)


class Levels(unittest.TestCase):

    def test_full_scale_sine_at_zero_dbfs(self):
        say("a sine of 1.25 V peak is 0 dBFS")
        sine = numpy.sqrt(2) * numpy.sin(2 * numpy.pi * numpy.arange(1024) * 5 / 1024)
        self.assertAlmostEqual(float(numpy.max(model.level_scale(0.0) * sine)), 1.25, places=9)
        self.assertAlmostEqual(model.level_scale(0.0), 0.8838834765, places=9)
        self.assertAlmostEqual(model.level_scale(-20 * math.log10(2)), 0.625 / math.sqrt(2),
                               places=9)

    def test_record_level_is_its_power(self):
        say("the record at -10 dBFS has a tenth of the full-scale sine's power")
        signal = model.level_scale(-10.0) * model.multicarrier(frames=2).signal
        self.assertAlmostEqual(float(numpy.mean(signal ** 2)), 0.1 * 1.25 ** 2 / 2, places=9)


class Spectrum(unittest.TestCase):

    def record(self, frames=64, noise_rms=0.0, empty_tone=0.0, loaded_tone=0.0, seed=3):
        """Tones of fresh phases in every frame, and a record with known errors added."""
        loaded, empty = model.tone_slots()
        generator = numpy.random.default_rng(seed)
        t = numpy.arange(model.FRAME)
        applied, samples = [], []
        for _ in range(frames):
            phases = generator.uniform(0, 2 * numpy.pi, len(loaded))
            frame = sum(numpy.cos(2 * numpy.pi * slot * t / model.FRAME + phase)
                        for slot, phase in zip(loaded, phases))
            extra = sum(empty_tone * numpy.cos(2 * numpy.pi * slot * t / model.FRAME)
                        for slot in empty)
            extra = extra + sum(loaded_tone * numpy.sin(2 * numpy.pi * slot * t / model.FRAME
                                                         + phase)
                                for slot, phase in zip(loaded, phases))
            applied.append(frame)
            samples.append(0.9 * frame + extra)
        applied, samples = numpy.concatenate(applied), numpy.concatenate(samples)
        samples = samples + generator.normal(0.0, noise_rms, len(samples))
        return samples, applied, loaded, empty

    def test_known_sndr(self):
        say("SNDR of tones in known white noise, the record at 0.9 of its input")
        samples, applied, loaded, empty = self.record(frames=8, noise_rms=0.1)
        signal_power = 0.81 * len(loaded) / 2
        sndr, _ = model.spectrum_figures(samples, applied, loaded, empty)
        self.assertAlmostEqual(sndr, 10 * math.log10(signal_power / 0.01), delta=0.1)

    def test_error_on_loaded_bins_counts(self):
        say("an error in quadrature on every loaded bin counts against SNDR")
        samples, applied, loaded, empty = self.record(frames=2, noise_rms=1e-6,
                                                      loaded_tone=0.009)
        sndr, mtpr = model.spectrum_figures(samples, applied, loaded, empty)
        self.assertAlmostEqual(sndr, 40.0, delta=0.05)
        self.assertGreater(mtpr, 80.0)

    def test_clipping_counts_as_error(self):
        say("a sample held at 1.25 V counts against SNDR, measured against the input")
        samples, applied, loaded, empty = self.record(frames=2)
        applied = applied / numpy.sqrt(numpy.mean(applied ** 2))
        peak = int(numpy.argmax(applied))
        clipped = applied.copy()
        clipped[peak] = 1.25
        cut = applied[peak] - 1.25
        energy = float(numpy.sum((applied - applied.mean()) ** 2))
        # The gain that fits best takes back a little of the cut, which the sum below gives.
        expected = 10 * math.log10(energy / (cut ** 2 - (cut * applied[peak]) ** 2 / energy))
        sndr, _ = model.spectrum_figures(clipped, applied, loaded, empty)
        self.assertGreater(cut, 1.0)
        self.assertAlmostEqual(sndr, expected, delta=0.05)
        with self.assertRaisesRegex(model.ModelError, "no error power"):
            model.spectrum_figures(clipped, clipped, loaded, empty)

    def test_known_mtpr_from_noise_per_frame(self):
        say("MTPR of tones in white noise, each frame's own 1024 bins")
        samples, applied, loaded, empty = self.record(noise_rms=0.01)
        # A tone of amplitude a gives (a N/2)^2 in its bin, white noise N sigma^2 in every bin.
        expected = 10 * math.log10(0.9 ** 2 * model.FRAME / 4 / 0.01 ** 2 + 1)
        _, mtpr = model.spectrum_figures(samples, applied, loaded, empty)
        self.assertAlmostEqual(mtpr, expected, delta=0.5)

    def test_known_mtpr(self):
        say("MTPR with a known tone in every empty slot")
        samples, applied, loaded, empty = self.record(frames=2, noise_rms=1e-6,
                                                      empty_tone=0.009)
        _, mtpr = model.spectrum_figures(samples, applied, loaded, empty)
        self.assertAlmostEqual(mtpr, 40.0, delta=0.05)

    def test_swapped_slots_give_negative_mtpr(self):
        samples, applied, loaded, empty = self.record(frames=2, noise_rms=1e-6,
                                                      empty_tone=0.009)
        _, mtpr = model.spectrum_figures(samples, applied, empty, loaded[:len(empty)])
        self.assertLess(mtpr, -30.0)

    def test_bad_records_fail(self):
        samples, applied, loaded, empty = self.record(frames=2, noise_rms=0.1)
        with self.assertRaisesRegex(model.ModelError, "not whole frames"):
            model.spectrum_figures(samples[:1000], applied[:1000], loaded, empty)
        with self.assertRaisesRegex(model.ModelError, "not whole frames"):
            model.spectrum_figures(samples[:1536], applied[:1536], loaded, empty)
        with self.assertRaisesRegex(model.ModelError, "input samples against"):
            model.spectrum_figures(samples, applied[:-1024], loaded, empty)
        with self.assertRaisesRegex(model.ModelError, "too short for its tones"):
            model.spectrum_figures(samples, applied, loaded + [600], empty)
        broken = samples.copy()
        broken[10] = float("nan")
        with self.assertRaisesRegex(model.ModelError, "not finite"):
            model.spectrum_figures(broken, applied, loaded, empty)


class Search(unittest.TestCase):

    def run_search(self, function, centre):
        search = model.PeakSearch(centre)
        asked = []
        while True:
            wanted = search.wanted()
            if not wanted:
                return search.best(), asked
            for level in wanted:
                asked.append(level)
                search.tell(level, function(level))

    def test_finds_a_sharp_peak_either_side(self):
        say("peak search on a rise of 1 dB a dB and a cliff, peak on either side of the start")
        for peak_level in (-11.3, -8.6, -10.0):
            def curve(level):
                return 58.0 + (level - peak_level) if level <= peak_level else \
                    58.0 - 12.0 * (level - peak_level)
            (level, value), asked = self.run_search(curve, -10.0)
            self.assertAlmostEqual(level, peak_level, places=6)
            self.assertAlmostEqual(value, 58.0, places=6)
            self.assertLessEqual(len(asked), 10)
            self.assertEqual(len(asked), len(set(asked)))

    def test_falling_curve_mirrored(self):
        say("peak search on the mirrored curve")
        def curve(level):
            return 58.0 - abs(level + 9.2) * (1.0 if level > -9.2 else 12.0)
        (level, _), _ = self.run_search(curve, -10.0)
        self.assertAlmostEqual(level, -9.2, places=6)

    def test_peak_beyond_the_bracket(self):
        say("a peak beyond the first bracket moves the search")
        (level, _), asked = self.run_search(lambda level: -abs(level + 13.0), -10.0)
        self.assertAlmostEqual(level, -13.0, places=6)
        self.assertLess(min(asked), -11.7)

    def test_bracket_must_be_fibonacci(self):
        with self.assertRaisesRegex(model.ModelError, "not a Fibonacci"):
            model.PeakSearch(-10.0, reach=16)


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

    def test_rebuilt_file(self):
        say("rebuilt inputs alone, one a line, every run complete")
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        path = folder / "runs"
        path.write_text("1.0e-3\n-2.5e-1\n3.0e-1\n4.0e-1\n")
        table = model.read_rebuilt(path, 2, 2)
        self.assertEqual(table.shape, (2, 2))
        self.assertAlmostEqual(table[1][0], 0.3)
        with self.assertRaisesRegex(model.ModelError, "4 rebuilt inputs, not 1 runs of 3"):
            model.read_rebuilt(path, 1, 3)
        path.write_text("1.0e-3\nx\n")
        with self.assertRaisesRegex(model.ModelError, "not one number"):
            model.read_rebuilt(path, 1, 2)
        path.write_text("1.0e-3\nnan\n")
        with self.assertRaisesRegex(model.ModelError, "not finite"):
            model.read_rebuilt(path, 1, 2)
        with self.assertRaises(OSError):
            model.read_rebuilt(folder / "absent", 1, 2)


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

    def test_source_held_at_its_limit(self):
        say("the bench holds the source at 1.25 V, flat, beyond the limit")
        rows = self.convert([2.0, -1.6, 1.25, 1.0], rates=[1e8, 1e8, 0.0, 0.0], limit=1.25)
        still = self.convert([1.25, -1.25])
        self.assertAlmostEqual(rows[0][2], still[0][2], delta=1e-9)
        self.assertAlmostEqual(rows[1][2], still[1][2], delta=1e-9)
        self.assertAlmostEqual(rows[0][2], rows[2][2], delta=1e-9)
        # Without a limit the bench converts the input as it is, and the backend clips.
        free = self.convert([2.0], limit=0.0)
        self.assertGreater(free[0][2], still[0][2] + 0.4)

    def test_seed_sets_the_noise(self):
        say("each run's noise seed repeats its run and changes it, and seed 0 is silent")
        parameters = loss_parameters()
        parameters["NOISE_MAIN"] = 1e-3
        folder = self.folder / "noisy"
        folder.mkdir()
        corner = folder / "noisy.sv"
        corner.write_text(model.corner_package(parameters, "a test"))
        binary = model.compile_model(corner, folder)
        plan = [model.plan_line(noise_seed=seed) for seed in (5, 6, 5, 0)]
        runs = model.convert(binary, folder, [0.0] * 4, [0.0] * 4, plan, "seeded")
        self.assertEqual(runs[0], runs[2])
        self.assertNotEqual(runs[0], runs[1])
        self.assertEqual([row[2] for row in runs[3]], [0.0] * 4)
        # A millivolt of noise gives residues of a few millivolts at the main channel's gain.
        spread = numpy.std([row[2] for row in runs[0] + runs[1]])
        self.assertTrue(0.5e-3 < spread < 6e-3)

    def test_plan_line_count(self):
        say("a plan line with a field missing stops the bench")
        inputs = model.write_inputs(self.folder / "short.inputs", [0.1], [0.0])
        plan = self.folder / "short.plan"
        plan.write_text(" ".join(str(field) for field in model.plan_line()[:-1]) + "\n")
        with self.assertRaisesRegex(model.ModelError, "17 of 18 fields"):
            model.run_bench(self.binary, inputs, plan, self.folder / "short.out", 1, 1, "short")


if __name__ == "__main__":
    unittest.main()


class DeckStartUp(unittest.TestCase):
    """Decks run by hand get the start-up settings that signoff gives its own runs."""

    def test_writes_settings_outside_signoff(self):
        folder = Path(tempfile.mkdtemp(prefix="model_init_"))
        with mock.patch.dict(os.environ, {}, clear=False):
            os.environ.pop("SPICE_USERINIT_DIR", None)
            environment = model.deck_environment(folder)
        self.assertEqual(environment["SPICE_USERINIT_DIR"], str(folder))
        self.assertIn("set ngbehavior=hsa", (folder / ".spiceinit").read_text().splitlines())

    def test_keeps_signoffs_own(self):
        folder = Path(tempfile.mkdtemp(prefix="model_init_"))
        with mock.patch.dict(os.environ, {"SPICE_USERINIT_DIR": "/elsewhere"}):
            environment = model.deck_environment(folder)
        self.assertEqual(environment["SPICE_USERINIT_DIR"], "/elsewhere")
        self.assertFalse((folder / ".spiceinit").exists())
