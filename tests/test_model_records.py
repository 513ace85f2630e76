import datetime
import os
import subprocess
import sys

import numpy
import pytest

from measure import model_records
from measure.model_records import (CORNERS, Job, Outcome, corner_jobs, parameter_files, ramp_figures,
                                   run_job, transition_levels, write_record)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def ramp_codes(transitions, conversions=model_records.RAMP_CONVERSIONS,
               start=model_records.RAMP_START_LSB, stop=model_records.RAMP_STOP_LSB):
    """The codes of the ramp bench for transitions in LSB above code 0's centre."""
    step = (stop - start) / conversions
    levels = start + (numpy.arange(conversions) + 0.5) * step
    return numpy.searchsorted(transitions, levels, side="right")


def ideal_transitions():
    return numpy.arange(1, 256) - 0.5


def facts(folder):
    return {"commit": "abc1234", "started": datetime.datetime(2027, 1, 2, 3, 4, tzinfo=datetime.timezone.utc),
            "seconds": 12.0, "seed": 1, "folder": str(folder), "problems": []}


def sine(corner, cycles, dbfs, sndr):
    job = Job(corner, model_records.sine_name(cycles, dbfs), "model_sine", (), cycles)
    return Outcome(job, {"sndr_db": sndr, "enob": (sndr - 1.76) / 6.02, "sfdr_db": sndr + 10.0})


def ramp(corner, dnl):
    transitions = ideal_transitions()
    transitions[100] -= dnl / 2
    transitions[101] += dnl / 2
    return Outcome(Job(corner, "ramp", "model_ramp", ()), ramp_figures(ramp_codes(transitions)))


def every_sine(corner, sndr):
    return [sine(corner, cycles, model_records.FREQUENCY_DBFS, sndr) for cycles in model_records.FREQUENCY_CYCLES] + \
           [sine(corner, model_records.AMPLITUDE_CYCLES, dbfs, sndr) for dbfs in model_records.AMPLITUDES_DBFS[1:]]


def section(text, title):
    return text.split(f"## {title}\n", 1)[1].split("\n## ", 1)[0]


def table_rows(text):
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in text.splitlines()
            if line.startswith("|") and not line.startswith("|---")]


def test_ideal_ramp_places_every_transition():
    codes = ramp_codes(ideal_transitions())
    levels = transition_levels(codes, model_records.RAMP_START_LSB, model_records.RAMP_STOP_LSB)
    step = (model_records.RAMP_STOP_LSB - model_records.RAMP_START_LSB) / model_records.RAMP_CONVERSIONS
    assert numpy.max(numpy.abs(levels - ideal_transitions())) <= 0.5 * step + 1e-12
    figures = ramp_figures(codes)
    assert abs(figures["transition_error"][0]) <= 0.5 * step + 1e-12
    assert abs(figures["dnl"][0]) < 0.05
    assert figures["missing"] == []


def test_shifted_ramp_gives_offset_and_worst_code():
    transitions = ideal_transitions() + 0.25
    transitions[199] += 0.5
    figures = ramp_figures(ramp_codes(transitions))
    value, code = figures["transition_error"]
    assert value == pytest.approx(0.75, abs=0.02)
    assert code == 200
    value, code = figures["dnl"]
    assert abs(value) == pytest.approx(0.5, abs=0.05)
    assert code in (199, 200)


def test_every_corner_has_a_ramp_and_the_shared_sine_once():
    jobs = corner_jobs("typical", "typical.txt")
    names = [job.name for job in jobs]
    assert len(names) == len(set(names))
    assert names[0] == "ramp"
    assert len(jobs) == 1 + len(model_records.FREQUENCY_CYCLES) + len(model_records.AMPLITUDES_DBFS) - 1
    assert all(("model_parameters", "typical.txt") in job.plusargs for job in jobs)


def test_failing_bench_comes_back_as_its_message(tmp_path):
    job = Job("typical", "ramp", "model_ramp", ())
    command = [sys.executable, "-c", "print('FATAL: model_ramp: no +codes=FILE given'); raise SystemExit(1)"]
    outcome = run_job(job, command, str(tmp_path / "codes.txt"), str(tmp_path / "ramp.log"))
    assert outcome.figures is None
    assert "exited with 1" in outcome.error and "no +codes=FILE given" in outcome.error


def test_garbled_codes_and_time_out_come_back_as_failures(tmp_path):
    codes = tmp_path / "codes.txt"
    job = Job("typical", model_records.sine_name(31, -0.5), "model_sine", (), 31)
    command = [sys.executable, "-c", f"open({str(codes)!r}, 'w').write('12\\nfive\\n')"]
    outcome = run_job(job, command, str(codes), str(tmp_path / "sine.log"))
    assert "not one integer code" in outcome.error
    command = [sys.executable, "-c", "import time; time.sleep(30)"]
    outcome = run_job(job, command, str(codes), str(tmp_path / "sine.log"), timeout=0.5)
    assert "ran over 0.5 s" in outcome.error


def test_failure_is_written_and_fails_the_command(tmp_path):
    (tmp_path / "typical.txt").write_text("# typical\n")
    parameters = parameter_files(tmp_path)
    failed = Outcome(Job("typical", "ramp", "model_ramp", ()), error="vvp exited with 1: FATAL | bad, see x.log")
    outcomes = [failed] + every_sine("typical", 49.5)
    record = tmp_path / "record.md"
    problems = write_record(str(record), parameters, outcomes, facts(tmp_path))
    text = record.read_text()
    assert problems[-1] == f"1 of {len(outcomes)} runs failed, each listed in {record}"
    assert table_rows(section(text, "Code density"))[1][:2] == ["typical", "failed, see below"]
    assert "| typical | ramp | vvp exited with 1: FATAL \\| bad, see x.log |" in section(text, "Failures")


def test_corner_without_parameter_file_is_not_run(tmp_path):
    (tmp_path / "typical.txt").write_text("# typical\n")
    parameters = parameter_files(tmp_path)
    assert [corner for corner, path in parameters.items() if path is None] == list(CORNERS[1:])
    record = tmp_path / "record.md"
    problems = write_record(str(record), parameters, [ramp("typical", 0.0)] + every_sine("typical", 49.5),
                            facts(tmp_path))
    text = record.read_text()
    assert problems == [f"{corner} not run" for corner in CORNERS[1:]]
    not_run = section(text, "Not run")
    for corner in CORNERS[1:]:
        assert f"- {corner}: no {tmp_path}/{corner}.txt" in not_run
    density = {row[0]: row[1] for row in table_rows(section(text, "Code density"))}
    assert density["slow_hot"] == "not run"
    assert density["typical"].startswith("+0.0") or density["typical"].startswith("-0.0")


def test_command_without_parameter_files_writes_the_record_and_fails(tmp_path):
    record = tmp_path / "record.md"
    result = subprocess.run([sys.executable, "-m", "measure.model_records", str(record),
                             "--parameters", str(tmp_path / "none")], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "typical not run" in result.stderr
    text = record.read_text()
    assert "Written by `make model-records`" in text
    assert len(section(text, "Not run").strip().splitlines()) == len(CORNERS)


@pytest.mark.parametrize("order", [("typical", "slow_hot"), ("slow_hot", "typical")])
def test_tables_keep_each_corner_in_its_column(tmp_path, order):
    for corner in order:
        (tmp_path / f"{corner}.txt").write_text(f"# {corner}\n")
    parameters = {corner: str(tmp_path / f"{corner}.txt") for corner in order}
    sndr = {"typical": 49.5, "slow_hot": 45.25}
    dnl = {"typical": 0.25, "slow_hot": 0.75}
    outcomes = []
    for corner in reversed(order):
        outcomes += [ramp(corner, dnl[corner])] + every_sine(corner, sndr[corner])
    record = tmp_path / "record.md"
    assert write_record(str(record), parameters, outcomes, facts(tmp_path)) == []
    text = record.read_text()
    for title in ("SNDR over input frequency", "SNDR over amplitude"):
        header, *rows = table_rows(section(text, title))
        assert header[1:] == list(order)
        assert len(rows) == 6
        for row in rows:
            for corner, value in zip(order, row[1:]):
                assert value.startswith(f"{sndr[corner]:.2f} / ")
    density = {row[0]: row for row in table_rows(section(text, "Code density"))[1:]}
    assert list(density) == list(order)
    for corner in order:
        value, code = density[corner][1].split(" at ")
        assert float(value) == pytest.approx(dnl[corner], abs=0.05)
        assert code == "101"
