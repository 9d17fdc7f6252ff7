import pytest

from oraassistram import logic

BENCH_LOG = """sequencer_tb: clock period 30.0 ns
sequencer_tb: checkerboard
sequencer_tb: 195 reads, 368 accesses, model energy 270.50 pJ
sequencer_tb done: 3974 checks, 0 failures
"""

RESET_LOG = "sequencer_reset_tb done: 32 samples, 0 unknown outputs\n"


def test_clean_bench_has_no_failures():
    assert logic.bench_failures(BENCH_LOG) == 0


def test_failures_are_counted():
    log = BENCH_LOG.replace("3974 checks, 0 failures", "3910 checks, 20 failures")
    log = "FAIL 5025.0 ns: read 56 gave 0000, expected 6c41\n" + log
    assert logic.bench_failures(log) == 20


def test_truncated_bench_log_fails():
    with pytest.raises(logic.LogicError):
        logic.bench_failures(BENCH_LOG.rsplit("sequencer_tb done", 1)[0])


def test_count_line_must_end_the_log():
    with pytest.raises(logic.LogicError):
        logic.bench_failures(BENCH_LOG + "sequencer_tb: mixed traffic\n")


def test_watchdog_fails():
    log = "sequencer_tb: mixed traffic\nsequencer_tb: watchdog fired after 4000 cycles\n"
    with pytest.raises(logic.LogicError):
        logic.bench_failures(log)


def test_bench_without_checks_fails():
    with pytest.raises(logic.LogicError):
        logic.bench_failures("sequencer_tb done: 0 checks, 0 failures\n")


def test_reset_unknowns_are_read():
    assert logic.reset_unknowns(RESET_LOG) == 0
    assert logic.reset_unknowns(RESET_LOG.replace("0 unknown", "16 unknown")) == 16


def test_empty_reset_log_fails():
    with pytest.raises(logic.LogicError):
        logic.reset_unknowns("")


def test_missing_source_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "BENCH", "tests/logic/absent_tb.sv")
    assert logic.main(["--folder", str(tmp_path)]) != 0
    assert " = " not in capsys.readouterr().out
