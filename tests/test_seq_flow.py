import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("seq_flow", ROOT / "flow" / "seq_flow.py")
seq_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq_flow)


def case(name):
    return (CASES / name).read_text()


def metrics(name):
    return seq_flow.load_route_metrics(case(name))


# ROUTING AND ANTENNA VIOLATIONS
def test_clean_route_gives_zero():
    assert seq_flow.violations(case("flow_route_drc_clean.rpt"), metrics("flow_route_clean.json")) == 0


def test_drc_report_counts_each_violation():
    assert seq_flow.count_route_drc(case("flow_route_drc_three.rpt")) == 3


def test_violations_add_drc_and_antenna_pins():
    total = seq_flow.violations(case("flow_route_drc_three.rpt"), metrics("flow_route_violations.json"))
    assert total == 3 + 5


def test_garbled_drc_report_fails():
    with pytest.raises(seq_flow.FlowError, match="not understood"):
        seq_flow.count_route_drc(case("flow_route_drc_garbled.rpt"))


def test_drc_report_cut_after_its_type_fails():
    with pytest.raises(seq_flow.FlowError, match="ends inside"):
        seq_flow.count_route_drc("violation type: Short\n\tsrcs: net:a net:b\n")


def test_report_and_metrics_must_agree():
    with pytest.raises(seq_flow.FlowError, match="route metrics 0"):
        seq_flow.violations(case("flow_route_drc_three.rpt"), metrics("flow_route_clean.json"))


def test_metrics_without_antenna_counts_fail():
    with pytest.raises(seq_flow.FlowError, match="antenna"):
        seq_flow.route_metrics(metrics("flow_route_no_antenna.json"))


def test_antenna_nets_without_pins_fail():
    data = metrics("flow_route_clean.json")
    data["detailedroute__antenna__violating__nets"] = 1
    with pytest.raises(seq_flow.FlowError, match="disagree"):
        seq_flow.route_metrics(data)


def test_last_antenna_check_counts():
    data = seq_flow.load_route_metrics(case("flow_route_antenna_repaired.json"))
    assert seq_flow.route_metrics(data)["antenna_pins"] == 0


def test_garbled_metrics_fail():
    with pytest.raises(seq_flow.FlowError, match="not JSON"):
        seq_flow.load_route_metrics(case("flow_route_clean.json")[:-40])


def test_text_in_place_of_a_count_fails():
    data = metrics("flow_route_clean.json")
    data["detailedroute__route__drc_errors"] = "0"
    with pytest.raises(seq_flow.FlowError, match="not a count"):
        seq_flow.route_metrics(data)


# SLACK
def test_met_session_gives_both_slacks():
    result = seq_flow.parse_session(case("flow_timing_met.log"))
    assert result["setup"] == pytest.approx(0.0385)
    assert result["hold"] == pytest.approx(0.1088)
    assert result["worst"] == pytest.approx(0.0385)


def test_met_session_gives_the_gating_check():
    result = seq_flow.parse_session(case("flow_timing_met.log"))
    assert result["gating_setup"] == pytest.approx(0.6352)
    assert result["gating_hold"] == pytest.approx(0.1203)


def test_missing_gating_check_fails():
    with pytest.raises(seq_flow.FlowError, match="0 clock gating checks max"):
        seq_flow.parse_session(case("flow_timing_no_gating.log"))


def test_gating_check_below_the_worst_setup_fails():
    with pytest.raises(seq_flow.FlowError, match="slack max 0.15 is not within"):
        seq_flow.parse_session(case("flow_timing_gating_outside.log"))


def test_gating_hold_below_the_worst_hold_fails():
    text = case("flow_timing_met.log").replace("clock gating slack min 0.1203",
                                                "clock gating slack min 0.0500")
    with pytest.raises(seq_flow.FlowError, match="slack min 0.05 is not within"):
        seq_flow.parse_session(text)


def test_repeated_gating_line_fails():
    text = case("flow_timing_met.log") + "clock gating slack min 0.2000\n"
    with pytest.raises(seq_flow.FlowError, match="2 clock gating checks min"):
        seq_flow.parse_session(text)


def test_negative_setup_is_the_worst():
    result = seq_flow.parse_session(case("flow_timing_setup_miss.log"))
    assert result["worst"] == pytest.approx(-1.2170)


def test_negative_hold_is_the_worst_in_either_order():
    result = seq_flow.parse_session(case("flow_timing_hold_miss.log"))
    assert result["setup"] == pytest.approx(0.4410)
    assert result["worst"] == pytest.approx(-0.0230)


def test_missing_hold_line_fails():
    with pytest.raises(seq_flow.FlowError, match="no worst slack min"):
        seq_flow.parse_session(case("flow_timing_truncated.log"))


def test_infinite_slack_fails():
    with pytest.raises(seq_flow.FlowError, match="unparsed"):
        seq_flow.parse_session(case("flow_timing_inf.log"))


def test_tool_error_fails():
    with pytest.raises(seq_flow.FlowError, match="STA-0346"):
        seq_flow.parse_session(case("flow_timing_error.log"))


def test_unannotated_nets_fail():
    with pytest.raises(seq_flow.FlowError, match="14 unannotated"):
        seq_flow.parse_session(case("flow_timing_unannotated.log"))


def test_session_without_annotation_counts_fails():
    with pytest.raises(seq_flow.FlowError, match="no count"):
        seq_flow.parse_session("worst slack max 0.1\nworst slack min 0.1\n")


def test_repeated_slack_line_fails():
    with pytest.raises(seq_flow.FlowError, match="two worst slack"):
        seq_flow.parse_session("worst slack max 0.1\nworst slack max 0.2\nworst slack min 0.1\n")


def test_gating_checks_are_taken_from_the_sdc():
    text = "set_load 0.02 [all_outputs]\n  set_clock_gating_check -high -setup 0.25 [get_cells x]\n"
    assert seq_flow.gating_checks(text) == ["set_clock_gating_check -high -setup 0.25 [get_cells x]"]


def test_sdc_without_gating_check_fails():
    with pytest.raises(seq_flow.FlowError, match="no clock gating check"):
        seq_flow.gating_checks("set_load 0.02 [all_outputs]\n")


def test_committed_sdc_has_its_gating_check():
    assert seq_flow.gating_checks(seq_flow.SDC.read_text())


def test_session_script_sets_the_derate_and_reads_the_final_views():
    gating = ["set_clock_gating_check -high -setup 0.25 [get_cells clock_hold]"]
    script = seq_flow.session_script(Path("/kit/slow.lib"), Path("/run/results"), False, gating)
    assert script.index(gating[0]) > script.index("6_final.sdc")
    assert "set_timing_derate -early 0.95" in script
    assert "set_timing_derate -late 1.05" in script
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef", "/kit/slow.lib"):
        assert name in script
    assert script.count("read_liberty") == 1
    assert "clock_hold/B" in script and "is_gated_clock" in script
    assert "getMaster" not in script


# REGISTER COUNTS
def test_liberty_flops_leave_out_latches_and_gates():
    assert seq_flow.liberty_flops(case("flow_liberty_cells.lib")) == {"sg13g2_dfrbpq_1", "sg13g2_dfrbpq_2"}


def test_liberty_without_flops_fails():
    with pytest.raises(seq_flow.FlowError, match="no flip-flop"):
        seq_flow.liberty_flops("library (x) {\n  cell (sg13g2_inv_1) { }\n}\n")


def test_spice_count_follows_continuations_and_skips_comments():
    flops = seq_flow.liberty_flops(case("flow_liberty_cells.lib"))
    assert seq_flow.spice_registers(case("flow_gates.sp"), flops) == 2


def test_spice_without_subcircuit_fails():
    with pytest.raises(seq_flow.FlowError, match="subcircuits"):
        seq_flow.spice_registers("x1 q clk d r vdd vss sg13g2_dfrbpq_1\n", {"sg13g2_dfrbpq_1"})


def test_routed_count_takes_every_flop_size():
    cells = seq_flow.parse_session(case("flow_timing_met.log"))["cells"]
    assert seq_flow.routed_registers(cells, {"sg13g2_dfrbpq_1", "sg13g2_dfrbpq_2"}) == 3


def test_routed_count_without_instances_fails():
    with pytest.raises(seq_flow.FlowError, match="no instances"):
        seq_flow.routed_registers([], {"sg13g2_dfrbpq_1"})



# RUNS
def test_missing_report_fails():
    with pytest.raises(seq_flow.FlowError, match="missing"):
        seq_flow.read(CASES / "flow_route_drc_absent.rpt")


def test_tool_past_its_deadline_fails(tmp_path):
    deadline = seq_flow.time.monotonic() + 0.5
    with pytest.raises(seq_flow.FlowError, match="timed out"):
        seq_flow.run(["sleep", "20"], tmp_path / "sleep.log", deadline, "sleep")


def test_tool_that_crashes_fails(tmp_path):
    deadline = seq_flow.time.monotonic() + 20
    with pytest.raises(seq_flow.FlowError, match="status 3"):
        seq_flow.run(["sh", "-c", "exit 3"], tmp_path / "crash.log", deadline, "crash")
