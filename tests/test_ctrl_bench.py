# ---------------------------------------------------------------------------
# test_ctrl_bench.py  tests of the pocmix_ctrl testbench log reader
# ---------------------------------------------------------------------------

import pytest

from pocmix import ctrl_bench
from pocmix.measure import MeasureError

GOOD = """\
latency settle = 512, lo_rst = 520, ready = 536 cycles
checks = 172446, resets = 54, settle releases = 163, ready = 102
failures = 0
/work/rtl/tb_pocmix_ctrl.sv:264: $finish called at 1723915000 (1ps)
"""

FAILING = """\
FAIL     5135.0 ns: cycle: settle=0 lo_rst=1 ready=0, expected 1 1 0 (edge 514)
FAIL     5145.0 ns: cycle: settle=0 lo_rst=1 ready=0, expected 1 1 0 (edge 515)
latency settle = 511, lo_rst = 520, ready = 536 cycles
FAIL  5165.0 ns: settle latency
checks = 172446, resets = 54, settle releases = 163, ready = 102
failures = 3
"""


# ---------------------------------------------------------------------------
# Known logs
# ---------------------------------------------------------------------------

def test_clean_log_gives_zero():
    assert ctrl_bench.parse_log(GOOD) == 0


def test_failing_log_gives_its_count():
    assert ctrl_bench.parse_log(FAILING) == 3


def test_finish_notice_is_optional():
    assert ctrl_bench.parse_log(GOOD.rsplit("/work", 1)[0]) == 0


# ---------------------------------------------------------------------------
# Logs that must not pass
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("failures = 0\n", ""),
    GOOD.replace("failures = 0", "failures = "),
    GOOD.replace("failures = 0", "failures = zero"),
    GOOD.replace("failures = 0", "failures = -1"),
    GOOD.replace("failures = 0", "failures = 0 of 12"),
    GOOD + "FAIL    99.0 ns: cycle: unknown output settle=x lo_rst=1 ready=0\n",
    GOOD.replace("failures = 0", "failures = 0\nfailures = 0"),
])
def test_missing_or_garbled_final_line_fails(text):
    with pytest.raises(MeasureError):
        ctrl_bench.parse_log(text)


@pytest.mark.parametrize("line", ["checks = 0, resets = 0, settle releases = 0, ready = 0", ""])
def test_log_without_checks_fails(line):
    text = GOOD.replace("checks = 172446, resets = 54, settle releases = 163, ready = 102", line)
    with pytest.raises(MeasureError, match="checks"):
        ctrl_bench.parse_log(text)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("source", [
    "module tb_pocmix_ctrl; initial begin $display(\"failures = 0\") end\n",
    "module tb_pocmix_ctrl; initial begin $display(\"checks = 5\"); $finish; end endmodule\n",
], ids=["compile error", "no final line"])
def test_broken_bench_exits_nonzero(tmp_path, monkeypatch, capsys, source):
    bench = tmp_path / "bench.sv"
    bench.write_text(source)
    monkeypatch.setattr(ctrl_bench, "SOURCES", [bench])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    with pytest.raises(SystemExit) as stop:
        ctrl_bench.main()
    assert stop.value.code == 1
    assert "failures" not in capsys.readouterr().out


def test_hung_bench_exits_nonzero(tmp_path, monkeypatch):
    hung = tmp_path / "hung.sv"
    hung.write_text("module tb_pocmix_ctrl; reg clk = 0; always #1 clk = ~clk; endmodule\n")
    monkeypatch.setattr(ctrl_bench, "SOURCES", [hung])
    monkeypatch.setattr(ctrl_bench, "RUN_SECONDS", 1)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    with pytest.raises(SystemExit) as stop:
        ctrl_bench.main()
    assert stop.value.code == 1
