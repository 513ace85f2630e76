import pytest

from measure.common import MeasureError
from measure.flow_figures import main, route_violations, worst_slack

ROUTE_LOG = """[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 14.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
"""


def test_last_violation_count_is_taken():
    assert route_violations(ROUTE_LOG) == 3
    assert route_violations(ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_route_log_without_count_fails():
    with pytest.raises(MeasureError):
        route_violations("[INFO DRT-0195] Start 1st optimization iteration.\n")


@pytest.mark.parametrize("setup, hold", [(-0.25, 0.5), (0.5, -0.25)])
def test_worse_of_setup_and_hold_in_either_order(setup, hold):
    text = f"OpenROAD\nworst slack max {setup}\nworst slack min {hold}\n"
    assert worst_slack(text) == pytest.approx(-0.25)


def test_slack_keeps_its_sign_and_size():
    assert worst_slack("worst slack max 1.5880\nworst slack min 0.1840\n") == pytest.approx(0.184)
    assert worst_slack("worst slack max -1.2\nworst slack min 3.0\n") == pytest.approx(-1.2)


@pytest.mark.parametrize("text", ["worst slack max 0.5\n", "worst slack max abc\nworst slack min 0.1\n", ""])
def test_incomplete_or_garbled_report_fails(text):
    with pytest.raises(MeasureError):
        worst_slack(text)


def test_missing_report_fails(tmp_path):
    log = tmp_path / "route.log"
    log.write_text(ROUTE_LOG)
    with pytest.raises(MeasureError):
        main([str(log), str(tmp_path / "slow.rpt"), str(tmp_path / "fast.rpt")])
