import pytest

from measure.adc_mismatch import codes_off, sample_row
from measure.common import MeasureError
from measure.crossings import ran
from measure.records import read_figures

RUN_LOG = """Circuit: adc_dc
conversion 0: input code 2, supply quiet, code 2, error +0
conversion 6: input code 218, supply quiet, code 219, error +1
conversion 9: input code 2, supply fall:az, code 1, error -1
power_mw = 1.283
code_error_max_lsb = 1
code_move_max_lsb = 2
first_code_error_lsb = 0
"""


def write(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return str(path)


def test_figures_are_read_by_name(tmp_path):
    figures = read_figures(write(tmp_path, RUN_LOG))
    assert figures == {"power_mw": 1.283, "code_error_max_lsb": 1, "code_move_max_lsb": 2,
                       "first_code_error_lsb": 0}


def test_a_log_without_figures_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_figures(write(tmp_path, "Circuit: adc_dc\nError: no such vector\n"))


def test_a_garbled_figure_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_figures(write(tmp_path, "power_mw = 1.2.3\n"))


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_figures(str(tmp_path / "none.log"))


def test_codes_off_name_each_wrong_conversion(tmp_path):
    assert codes_off(write(tmp_path, RUN_LOG)) == ["218 read 219 (quiet)", "2 read 1 (fall:az)"]


def write_run(tmp_path, bench, post):
    """A run folder as signoff sim leaves it: the deck's figures in run.log, the post script's in post.log."""
    (tmp_path / "run.log").write_text(bench)
    (tmp_path / "post.log").write_text(post)
    return str(tmp_path)


POST_LOG = "\n".join(line for line in RUN_LOG.splitlines() if not line.startswith(("Circuit", "power"))) + "\n"


def test_a_sample_over_one_lsb_of_move_does_not_hold(tmp_path):
    row, holds = sample_row("3", write_run(tmp_path, "power_mw = 1.283\n", POST_LOG))
    assert not holds
    assert row == "| 3 | 1 | 2 | 0 | 1.283 | 218 read 219 (quiet), 2 read 1 (fall:az) |"


@pytest.mark.parametrize("error, move", [(2, 0), (0, 2)])
def test_either_figure_over_one_lsb_fails_the_sample(tmp_path, error, move):
    post = f"code_error_max_lsb = {error}\ncode_move_max_lsb = {move}\nfirst_code_error_lsb = 0\n"
    assert not sample_row("1", write_run(tmp_path, "power_mw = 1\n", post))[1]
    post = "code_error_max_lsb = 1\ncode_move_max_lsb = 1\nfirst_code_error_lsb = 0\n"
    assert sample_row("1", write_run(tmp_path, "power_mw = 1\n", post))[1]


def test_a_sample_that_stopped_early_is_reported(tmp_path):
    row, holds = sample_row("4", write_run(tmp_path, "power_mw = 1.2\n", "code_error_max_lsb = 0\n"))
    assert "did not finish" in row and not holds
    (tmp_path / "post.log").unlink()
    row, holds = sample_row("5", str(tmp_path))
    assert "did not run" in row and not holds
    row, holds = sample_row("6", str(tmp_path / "absent"))
    assert "did not run" in row and not holds


def test_a_bench_ran_only_when_signoff_printed_its_figures():
    output = ["iv_loop slow_cold_high_supply: pm_deg=61.2", "row iv_amp_phase_margin, met on the schematic"]
    assert ran("iv_loop", "slow_cold_high_supply", output)
    assert not ran("dac_step", "slow_cold_high_supply", output)
    assert not ran("iv_loop", "slow_cold", output)


def test_a_bench_that_timed_out_did_not_run():
    output = ["dac_linearity sf_cold_high_supply_high_resistors: ngspice had not finished after 30 minutes "
              "(patience = 3 triples every time-out); see build/crossings/run.log",
              "dac_step sf_cold_high_supply_high_resistors: settle_ns=35.939"]
    assert not ran("dac_linearity", "sf_cold_high_supply_high_resistors", output)
    assert ran("dac_step", "sf_cold_high_supply_high_resistors", output)
