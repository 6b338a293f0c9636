import re

import pytest

from gumflash import logic

FAILURES = "FAIL at 1035 ns: wake: valid at edge 8\n" * 3
SUMMARY = "wake: valid at edge 9 after en\nchecks 20608, failures 3\n"


def test_bench_summary():
    assert logic.bench_summary(FAILURES + SUMMARY) == (20608, 3)
    assert logic.bench_summary("checks 20608, failures 0\n") == (20608, 0)


def test_bench_summary_rejects_bad_logs():
    for log in ["", "checks 10, failures\n", FAILURES + SUMMARY + SUMMARY, "checks 0, failures 0\n",
                "checks 4, failures 5\n", "checks 10, failures 0 at 5 ns\n", SUMMARY,
                FAILURES + "checks 20608, failures 0\n", FAILURES + "checks 20608, failures 2\n"]:
        with pytest.raises(ValueError):
            logic.bench_summary(log)


def test_reset_summary():
    assert logic.reset_summary("in reset: 5 unknown\nreset_unknowns 7 of 558\n") == 7


def test_reset_summary_rejects_bad_logs():
    for log in ["", "reset_unknowns 7\n", "reset_unknowns 600 of 558\n",
                "reset_unknowns 0 of 558\nreset_unknowns 0 of 558\n"]:
        with pytest.raises(ValueError):
            logic.reset_summary(log)


def test_reset_counts_a_code_left_out_of_reset(tmp_path):
    # without the clear the code latch takes the unknown dec while the clock is
    # low, and holds it while the clock is high, so its 5 bits are unknown at the
    # 6 looks in reset with either level of en
    rtl = tmp_path / "sequencer.sv"
    source, count = re.subn(r"assign code = clear_n \? counted : 5'd0;", "assign code = counted;",
                            logic.RTL.read_text())
    assert count == 1
    rtl.write_text(source)
    assert logic.reset_summary(logic.simulate("sequencer_reset_tb", tmp_path, rtl=rtl)) == 5 * 2 * 6


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        logic.main()
    assert stop.value.code == 1
    assert "failures =" not in capsys.readouterr().out


def test_crashed_bench_fails(tmp_path):
    (tmp_path / "sequencer_tb.sv").write_text(
        'module crash; initial begin $display("checks 1, failures 0"); $fatal(1, "crash"); end endmodule\n')
    with pytest.raises(RuntimeError):
        logic.simulate("sequencer_tb", tmp_path, cases=tmp_path)


def test_bench_stops_on_a_short_table(tmp_path):
    table = tmp_path / "short.txt"
    rows = (logic.CASES / "sequencer_array.txt").read_text().splitlines()
    table.write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(RuntimeError):
        logic.simulate("sequencer_tb", tmp_path, [f"+table={table}"])


def test_bench_stops_on_a_garbled_row(tmp_path):
    table = tmp_path / "garbled.txt"
    text, count = re.subn(r"6\.25(\s+)6\.25", r"6.25\1-6.25", (logic.CASES / "sequencer_array.txt").read_text())
    assert count == 1
    table.write_text(text)
    with pytest.raises(RuntimeError):
        logic.simulate("sequencer_tb", tmp_path, [f"+table={table}"])


def test_bench_catches_an_early_wake(tmp_path):
    rtl = tmp_path / "sequencer.sv"
    source, count = re.subn(r"if \(cycle == 8'\(WAIT_CYCLES\)\) begin",
                            "if (cycle == 8'(cal ? WAIT_CYCLES : WAIT_CYCLES - 1)) begin", logic.RTL.read_text())
    assert count == 1
    rtl.write_text(source)
    log = logic.simulate("sequencer_tb", tmp_path, [f"+table={logic.CASES / 'sequencer_array.txt'}"], rtl=rtl)
    assert logic.bench_summary(log)[1] > 0
