"""Stage record check tests"""

import contextlib
import io
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import stage_record  # noqa: E402


def case(name):
    return os.path.join(HERE, "cases", name)


def run(*arguments):
    output = io.StringIO()
    errors = io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = stage_record.main(list(arguments))
    figures = {}
    for line in output.getvalue().splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return status, figures, errors.getvalue()


class StageRecordTest(unittest.TestCase):
    def test_clean_record(self):
        print("clean record: no code error, margin 200 mV", flush=True)
        status, figures, _ = run(case("stage_record_good.txt"), "--require-all-codes", "--require-switch-overs")
        self.assertEqual(status, 0)
        self.assertEqual(figures["code_errors"], 0)
        self.assertAlmostEqual(figures["margin_mv"], 200.0, places=2)
        self.assertEqual(figures["codes_seen"], 5)

    def test_wrong_reference(self):
        print("a residue with the wrong reference is one code error", flush=True)
        status, figures, _ = run(case("stage_record_wrong_reference.txt"))
        self.assertEqual(status, 0)
        self.assertEqual(figures["code_errors"], 1)
        self.assertAlmostEqual(figures["worst_miss_mv"], 250.0, places=1)

    def test_lag_is_not_an_error(self):
        print("a 40 mV lag counts against the source, never against the held input", flush=True)
        status, figures, _ = run(case("stage_record_lag.txt"), "--reference", "held")
        self.assertEqual(figures["code_errors"], 0)
        status, figures, _ = run(case("stage_record_lag.txt"), "--reference", "applied")
        self.assertEqual(figures["code_errors"], 1)
        self.assertAlmostEqual(figures["worst_miss_mv"], 40.0, places=1)

    def test_swapped_residue_sign(self):
        print("a residue of the wrong sign is caught", flush=True)
        rows = stage_record.read_record(case("stage_record_good.txt"))
        for row in rows:
            row["residue"] = -row["residue"]
        result = stage_record.judge(rows, "held")
        self.assertGreaterEqual(result["code_errors"], 4)

    def test_margin_takes_the_worst_in_either_order(self):
        print("margin takes the largest residue wherever it stands", flush=True)
        rows = stage_record.read_record(case("stage_record_good.txt"))
        forward = stage_record.judge(rows, "held")["margin_mv"]
        backward = stage_record.judge(list(reversed(rows)), "held")["margin_mv"]
        self.assertAlmostEqual(forward, 200.0, places=2)
        self.assertAlmostEqual(backward, 200.0, places=2)

    def test_aux_gain_is_two_thirds(self):
        print("the auxiliary rebuild divides by 2/3, not 2", flush=True)
        row = {"residue": 0.3, "code": 4, "flag": 1}
        self.assertAlmostEqual(stage_record.rebuild(row), 1.2, places=6)
        row["flag"] = 0
        self.assertAlmostEqual(stage_record.rebuild(row), 0.4, places=6)

    def test_missing_codes_fail(self):
        print("a record without the outer codes fails when all codes are required", flush=True)
        status, figures, message = run(case("stage_record_main_only.txt"), "--require-all-codes")
        self.assertNotEqual(status, 0)
        self.assertNotIn("code_errors", figures)
        status, figures, message = run(case("stage_record_main_only.txt"), "--require-switch-overs")
        self.assertNotEqual(status, 0)

    def test_missing_record_fails(self):
        print("a missing record fails", flush=True)
        status, figures, message = run(case("stage_record_absent.txt"))
        self.assertNotEqual(status, 0)
        self.assertIn("missing", message)
        self.assertEqual(figures, {})

    def test_garbled_record_fails(self):
        print("a garbled or short line fails", flush=True)
        for name in ("stage_record_garbled.txt", "stage_record_short.txt"):
            status, figures, message = run(case(name))
            self.assertNotEqual(status, 0)
            self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main(verbosity=2)
