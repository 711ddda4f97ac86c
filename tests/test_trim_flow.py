# ==================================================================================================
# test_trim_flow.py    Trim flow bench: report parsing, known answers
# ==================================================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import trim_flow as tf  # noqa: E402
from command import BenchError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "trim_flow"


def text(name):
    return (CASES / name).read_text()


# ==================================================================================================
# Route violations
# ==================================================================================================
def test_route_clean_is_zero():
    # 5 after iteration 0, 0 after iteration 1; empty DRC report
    assert tf.route_violations(text("route_clean.log"), text("drc_clean.rpt")) == 0


def test_route_last_iteration_counts():
    assert tf.route_violations(text("route_two.log"), text("drc_two.rpt")) == 2


def test_route_log_and_report_disagree():
    with pytest.raises(BenchError, match="DRC report lists 2"):
        tf.route_violations(text("route_clean.log"), text("drc_two.rpt"))


def test_route_unfinished():
    with pytest.raises(BenchError, match="did not complete"):
        tf.route_violations(text("route_unfinished.log"), text("drc_clean.rpt"))


def test_route_no_count_line():
    with pytest.raises(BenchError, match="no 'Number of violations'"):
        tf.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_missing_report_is_no_zero(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        tf.read(tmp_path / "5_route_drc.rpt")


# ==================================================================================================
# Slack
# ==================================================================================================
def test_slack_worst_of_setup_and_hold():
    s = tf.slack_sections(text("slack_ok.rpt"))
    assert tf.corner_slack(s, "slow") == pytest.approx(0.371)     # hold; setup 19.007
    assert tf.corner_slack(s, "fast") == pytest.approx(0.126)     # hold; setup 19.463


def test_slack_missing_section():
    s = tf.slack_sections(text("slack_no_fast.rpt"))
    assert tf.corner_slack(s, "slow") == pytest.approx(0.371)
    with pytest.raises(BenchError, match=r"no \[fast\] section"):
        tf.corner_slack(s, "fast")


def test_slack_missing_row():
    s = tf.slack_sections("[slow]\nsetup_slack_ns = 1.0\n")
    with pytest.raises(BenchError, match="no hold_slack_ns"):
        tf.corner_slack(s, "slow")


def test_slack_value_not_a_number():
    s = tf.slack_sections(text("slack_bad_value.rpt"))
    with pytest.raises(BenchError, match="not a number"):
        tf.corner_slack(s, "fast")


def test_slack_unparsed_line():
    with pytest.raises(BenchError, match="line 31: unparsed"):
        tf.slack_sections(text("slack_unparsed.rpt"))


def test_slack_section_twice():
    with pytest.raises(BenchError, match="twice"):
        tf.slack_sections("[slow]\nhold_slack_ns = 1\n[slow]\n")
