from pathlib import Path

import pytest

from block import antenna
from cases.antenna_case import CLEAN, CUT, LOG_CLEAN, LOG_ONE_VIOLATION, ONE_VIOLATION, PIN_FIRST, ROUTING, log, report

FIXTURE = Path(__file__).parent / "fixtures" / "antenna_central_block.rpt"


def test_clean_report_passes():
    passed, lines = antenna.outcome(CLEAN, LOG_CLEAN)
    assert passed
    assert lines == ["antenna: PASS, 2 nets and 2 gate inputs checked, violations on 0 nets and 0 gate inputs"]


def test_one_violation_fails_and_is_named():
    passed, lines = antenna.outcome(ONE_VIOLATION, LOG_ONE_VIOLATION)
    assert not passed
    assert "antenna: violation on net clk pin count_1/CLK met1: Side area ratio 400.01 against 400.00" in lines
    assert lines[-1].startswith("antenna: FAIL, 2 nets and 2 gate inputs checked, violations on 1 nets and 1 gate")


def test_violation_is_read_from_the_report_not_the_log():
    faults, parsed = antenna.judge(ONE_VIOLATION, LOG_CLEAN)
    assert len(parsed.violations) == 1
    assert "check_antennas counted 0 net violations and the report lists 1" in faults


@pytest.mark.parametrize("text", [None, "", "\n\n"])
def test_missing_or_empty_report_fails(text):
    passed, lines = antenna.outcome(text, LOG_CLEAN)
    assert not passed
    assert lines[-1] == "antenna: FAIL, the check did not run to a readable report"


GARBLED = {
    "unknown line": CLEAN.replace("    Layer: met1\n", "    Layer: met1\n      Diode inserted: 1\n", 1),
    "number": CLEAN.replace("ratio:    0.51", "ratio:    0.5x", 1),
    "not a number": CLEAN.replace("ratio:    0.51", "ratio:     nan", 1),
    "layer without colon": CLEAN.replace("    Layer: mcon", "    Layer mcon", 1),
    "indent": CLEAN.replace("  Pin:   count_1/CLK", "   Pin:   count_1/CLK", 1),
    "no blank after layer": CLEAN.replace("(Cumulative area) \n\n", "(Cumulative area) \n", 1),
    "no blank after pin": report().replace(ROUTING + "\n  Pin:", ROUTING + "  Pin:", 1),
    "ratios out of order": CLEAN.replace(
        "      Partial area ratio:    0.18\n      Required ratio:    3.00 (Gate area) \n"
        "      Cumulative area ratio:    0.18\n      Required ratio:    0.00 (Cumulative area) \n",
        "      Cumulative area ratio:    0.18\n      Required ratio:    0.00 (Cumulative area) \n"
        "      Partial area ratio:    0.18\n      Required ratio:    3.00 (Gate area) \n", 1),
    "ratio without its requirement": CLEAN.replace("      Required ratio:    3.00 (Gate area) \n", "", 1),
    "unknown rule": CLEAN.replace("(Gate area)", "(Gate perimeter)", 1),
    "pin with no layer": CLEAN.replace(PIN_FIRST + CUT + ROUTING, PIN_FIRST, 1),
    "net twice": CLEAN + "Net: dout\n",
    "pin twice": CLEAN.replace("count_1/CLK", "count_0/CLK", 1),
    "marker not the tool's": CLEAN.replace("(Gate area) \n", "(Gate area) VIOLATED\n", 1),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_report_fails(name):
    with pytest.raises(antenna.AntennaError):
        antenna.parse_report(GARBLED[name])
    assert not antenna.outcome(GARBLED[name], LOG_CLEAN)[0]


@pytest.mark.parametrize("cut", [len(CLEAN) - 1, CLEAN.index("(Cumulative side area)"), CLEAN.index("    Layer: met1")])
def test_report_cut_short_fails(cut):
    assert not antenna.outcome(CLEAN[:cut], LOG_CLEAN)[0]


UNFINISHED = {
    "no finish record": (log(finished=False), 0),
    "exit status": (LOG_CLEAN, 1),
    "no counts": ("antenna net clk\nantenna done\n", 0),
    "no return value": (LOG_CLEAN.replace("antenna violations 0\n", ""), 0),
    "warning": ("[WARNING ANT-0013] No THICKNESS is provided for layer met1.\n" + LOG_CLEAN, 0),
    "tcl error": ("Error: antenna.tcl, 2 couldn't read file\n" + LOG_CLEAN, 0),
    "output after finish": (LOG_CLEAN + "antenna net extra\n", 0),
    "garbled record": (LOG_CLEAN.replace("antenna net dout", "antenna nets dout"), 0),
    "counted twice": (LOG_CLEAN.replace("antenna done", "[INFO ANT-0002] Found 0 net violations.\nantenna done"), 0),
}


@pytest.mark.parametrize("name", UNFINISHED)
def test_run_that_did_not_finish_or_warned_fails(name):
    text, returncode = UNFINISHED[name]
    passed, lines = antenna.outcome(CLEAN, text, returncode)
    assert not passed
    assert lines[-1].startswith("antenna: FAIL")


def test_counts_that_disagree_with_the_report_fail():
    assert not antenna.outcome(ONE_VIOLATION, log(1, 2))[0]
    assert not antenna.outcome(ONE_VIOLATION, log(1, 1, returned=0))[0]
    assert not antenna.outcome(CLEAN, log(0, 1))[0]


def test_net_of_the_block_missing_from_the_report_fails():
    faults, _ = antenna.judge(CLEAN, LOG_CLEAN.replace("antenna net dout\n", "antenna net dout\nantenna net din\n"))
    assert faults == ["net din is not in the report"]


def test_input_not_checked_fails():
    extra = "antenna input clk input_latch/GATE sky130_dc_sc_lv__dlxtp_1\n"
    faults, _ = antenna.judge(CLEAN, LOG_CLEAN.replace("antenna net dout\n", extra + "antenna net dout\n"))
    assert faults == ["net clk pin input_latch/GATE: sky130_dc_sc_lv__dlxtp_1 in the block, not checked in the report"]


def test_report_net_not_in_the_block_fails():
    faults, _ = antenna.judge(CLEAN, LOG_CLEAN.replace("antenna net dout\n", ""))
    assert faults == ["net dout of the report is not in the block"]


def test_report_without_any_gate_input_fails():
    faults, _ = antenna.judge("Net: dout\n", "antenna net dout\n" + LOG_CLEAN.split("antenna net dout\n")[1])
    assert faults == ["the report checks no gate input"]


def test_run_of_a_missing_database_fails(tmp_path):
    with pytest.raises(antenna.AntennaError):
        antenna.run(tmp_path / "none.odb", tmp_path / "antenna.rpt", tmp_path / "antenna.log")


@pytest.mark.parametrize("command", [("false",), ("true",)])
def test_run_that_writes_no_report_fails(tmp_path, command):
    odb = tmp_path / "block.odb"
    odb.write_bytes(b"")
    returncode = antenna.run(odb, tmp_path / "antenna.rpt", tmp_path / "antenna.log", command)
    report_path = tmp_path / "antenna.rpt"
    text = report_path.read_text() if report_path.exists() else None
    assert not antenna.outcome(text, (tmp_path / "antenna.log").read_text(), returncode)[0]


def test_unreadable_database_stops_openroad(tmp_path):
    odb = tmp_path / "block.odb"
    odb.write_bytes(b"not a database")
    returncode = antenna.run(odb, tmp_path / "antenna.rpt", tmp_path / "antenna.log")
    assert returncode != 0
    assert not (tmp_path / "antenna.rpt").exists()
    assert not antenna.outcome(None, (tmp_path / "antenna.log").read_text(), returncode)[0]


def test_report_of_the_routed_block_parses():
    parsed = antenna.parse_report(FIXTURE.read_text())
    assert len(parsed.pins) == 10
    assert sum(len(pins) for pins in parsed.pins.values()) == 14
    assert parsed.pins["dout"] == {}
    assert parsed.violations == []
