"""Tests of the decoder flow script's reading of its reports."""

import contextlib
import importlib.util
import io
import shutil
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Load the script as a module of its own name
spec = importlib.util.spec_from_file_location("decoder_flow", ROOT / "flow" / "decoder" / "run.py")
decoder_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(decoder_flow)


def case_text(name):
    return (CASES / name).read_text()


def lay_out(work, figures="flow_figures_slow_first.rpt", drc="flow_drc_three.rpt",
            final_log="flow_final_clean.log"):
    """Copy cases to where a finished run keeps its reports; None leaves one out."""
    reports = work / "reports" / "sky130hd" / "decoder" / "base"
    logs = work / "logs" / "sky130hd" / "decoder" / "base"
    reports.mkdir(parents=True, exist_ok=True)
    logs.mkdir(parents=True, exist_ok=True)
    for name, folder, target in ((figures, reports, decoder_flow.FIGURES_REPORT),
                                 (drc, reports, decoder_flow.DRC_REPORT),
                                 (final_log, logs, decoder_flow.FINAL_LOG)):
        if name is not None:
            shutil.copy(CASES / name, folder / target)


def run_main(**cases):
    """Run the script's main on laid-out cases instead of the flow; return status, figures, errors."""
    work = Path(tempfile.mkdtemp(prefix="flow_test_"))
    environment = {"SIGNOFF_DIR": str(work)}

    def fake_flow(folder, _environment):
        lay_out(folder, **cases)

    output = io.StringIO()
    errors = io.StringIO()
    with mock.patch.object(decoder_flow, "run_flow", fake_flow), \
            contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = decoder_flow.main(environment)
    shutil.rmtree(work, ignore_errors=True)
    figures = {}
    for line in output.getvalue().splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            figures[name] = float(value)
    return status, figures, errors.getvalue()


class Figures(unittest.TestCase):
    """Worst slacks over the corners and the antenna count."""

    def test_known_answer(self):
        print("known answer: setup from slow, hold from fast", flush=True)
        setup, hold, antenna = decoder_flow.parse_figures(case_text("flow_figures_slow_first.rpt"))
        self.assertEqual(setup, 0.4210)
        self.assertEqual(hold, 0.0870)
        self.assertEqual(antenna, 2)

    def test_worst_in_either_order(self):
        print("worst slacks picked with either corner first", flush=True)
        first = decoder_flow.parse_figures(case_text("flow_figures_slow_first.rpt"))
        second = decoder_flow.parse_figures(case_text("flow_figures_fast_first.rpt"))
        self.assertEqual(first, second)
        self.assertEqual(second[:2], (0.4210, 0.0870))

    def test_negative_slack(self):
        print("negative setup slack kept as read", flush=True)
        setup, hold, antenna = decoder_flow.parse_figures(case_text("flow_figures_negative.rpt"))
        self.assertEqual(setup, -1.2966)
        self.assertEqual(hold, 88.8363)
        self.assertEqual(antenna, 0)

    def test_garbled_number_fails(self):
        print("garbled number fails", flush=True)
        with self.assertRaisesRegex(decoder_flow.FlowError, "not a number"):
            decoder_flow.parse_figures(case_text("flow_figures_garbled.rpt"))

    def test_stray_line_fails(self):
        print("line of another format fails", flush=True)
        with self.assertRaisesRegex(decoder_flow.FlowError, "does not parse"):
            decoder_flow.parse_figures(case_text("flow_figures_stray_line.rpt"))

    def test_missing_corner_slack_fails(self):
        print("missing hold slack of one corner fails", flush=True)
        with self.assertRaisesRegex(decoder_flow.FlowError, "no hold_slack_ns for corner fast"):
            decoder_flow.parse_figures(case_text("flow_figures_no_fast_hold.rpt"))

    def test_infinite_slack_fails(self):
        print("unconstrained (infinite) slack fails", flush=True)
        with self.assertRaisesRegex(decoder_flow.FlowError, "not finite"):
            decoder_flow.parse_figures(case_text("flow_figures_infinite.rpt"))


class RoutingViolations(unittest.TestCase):
    """Violations in the detailed router's report."""

    def test_three_violations(self):
        print("three routing violations counted", flush=True)
        self.assertEqual(decoder_flow.count_drc(case_text("flow_drc_three.rpt")), 3)

    def test_empty_report(self):
        print("empty routing report counts none", flush=True)
        self.assertEqual(decoder_flow.count_drc(case_text("flow_drc_clean.rpt")), 0)

    def test_garbled_line_fails(self):
        print("garbled routing line fails", flush=True)
        with self.assertRaisesRegex(decoder_flow.FlowError, "does not parse"):
            decoder_flow.count_drc(case_text("flow_drc_garbled.rpt"))


class WholeScript(unittest.TestCase):
    """Figures printed, or an error and none printed."""

    def test_prints_three_figures(self):
        print("script prints the three figures", flush=True)
        status, figures, errors = run_main()
        self.assertEqual(status, 0, errors)
        self.assertEqual(figures, {"setup_slack_ns": 0.421, "hold_slack_ns": 0.087, "violations": 5})

    def test_missing_figures_report(self):
        print("missing figures report: exit 1, no figure", flush=True)
        status, figures, errors = run_main(figures=None)
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})
        self.assertIn("missing", errors)

    def test_missing_routing_report(self):
        print("missing routing report: exit 1, no figure", flush=True)
        status, figures, errors = run_main(drc=None)
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})
        self.assertIn("missing", errors)

    def test_garbled_report(self):
        print("garbled figures report: exit 1, no figure", flush=True)
        status, figures, errors = run_main(figures="flow_figures_garbled.rpt")
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})

    def test_unmatched_parasitics(self):
        print("wires lost by the final timing: exit 1, no figure", flush=True)
        status, figures, errors = run_main(final_log="flow_final_unmatched.log")
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})
        self.assertIn("parasitic", errors)

    def test_failed_flow(self):
        print("failed flow: exit 1, no figure", flush=True)

        def failing_flow(_folder, _environment):
            raise decoder_flow.FlowError("the flow failed with exit 2")

        output = io.StringIO()
        with mock.patch.object(decoder_flow, "run_flow", failing_flow), \
                contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            status = decoder_flow.main({"SIGNOFF_DIR": tempfile.mkdtemp(prefix="flow_test_")})
        self.assertEqual(status, 1)
        self.assertNotIn(" = ", output.getvalue())


class Settings(unittest.TestCase):
    """Working folder and cores."""

    def test_cores_capped_at_two(self):
        print("cores capped at two", flush=True)
        with mock.patch.object(decoder_flow.os, "sched_getaffinity", return_value=set(range(8))):
            self.assertEqual(decoder_flow.core_count(), 2)
        with mock.patch.object(decoder_flow.os, "sched_getaffinity", return_value={0}):
            self.assertEqual(decoder_flow.core_count(), 1)

    def test_default_folder(self):
        print("default folder under build/", flush=True)
        self.assertEqual(decoder_flow.working_folder({}), ROOT / "build" / "flow" / "decoder")

    def test_refuses_tracked_tree(self):
        print("folder in the tracked tree refused", flush=True)
        with self.assertRaisesRegex(decoder_flow.FlowError, "tracked tree"):
            decoder_flow.working_folder({"SIGNOFF_DIR": str(ROOT / "flow" / "decoder")})

    def test_refuses_flow_home(self):
        print("folder inside FLOW_HOME refused", flush=True)
        home = Path(tempfile.mkdtemp(prefix="flow_home_"))
        with self.assertRaisesRegex(decoder_flow.FlowError, "FLOW_HOME"):
            decoder_flow.working_folder({"SIGNOFF_DIR": str(home / "work"), "FLOW_HOME": str(home)})
        shutil.rmtree(home)


if __name__ == "__main__":
    unittest.main()
