# Counter flow readers

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

sys.path.insert(0, str(ROOT / "benches"))
import logic_flow  # noqa: E402
from logic_flow import FlowError  # noqa: E402

SYNTH = (CASES / "counter_synth.v").read_text()

ROUTE_LOG = """\
[INFO DRT-0195] Start detailed routing.
[INFO DRT-0199]   Number of violations = {first}.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = {last}.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found {nets_first} net violations.
[INFO ANT-0001] Found 0 pin violations.
[INFO ANT-0002] Found {nets_last} net violations.
[INFO ANT-0001] Found {pins_last} pin violations.
"""

DRC_ENTRY = """\
violation type: Short
\tsrcs: net{index} net{other}
\tbbox = ( 30.1, 40.2 ) - ( 30.3, 40.4 ) on Layer Metal2
"""

TIMING = """\
figure setup_slack_ns = 46.8295
figure hold_slack_ns = 0.0244
figure gating_setup_slack_ns = 49.3024
figure gating_hold_slack_ns = 0.1263
figure unclocked_pins = 0.0000
figure unconstrained_endpoints = 0.0000
timing done at fast
"""


def route_log(first=6, last=0, nets_first=0, nets_last=0, pins_last=0):
    return ROUTE_LOG.format(first=first, last=last, nets_first=nets_first, nets_last=nets_last,
                            pins_last=pins_last)


def drc_report(count):
    return "".join(DRC_ENTRY.format(index=index, other=index + 1) for index in range(count))


# Synthesis

def test_synthesis_keeps_the_placed_cells():
    cells = logic_flow.check_synthesis(SYNTH)
    print(sorted(cells.items()))
    assert len(cells) == 15
    assert cells["sync_gate"] == "sg13g2_nor2_1"
    assert cells["count_gate"] == "sg13g2_and2_1"
    assert sum(cell == "sg13g2_dfrbp_1" for cell in cells.values()) == 9


def test_latch_gate_fails():
    text = SYNTH.replace("sg13g2_and2_1 count_gate", "sg13g2_lgcp_1 count_gate")
    with pytest.raises(FlowError, match="count_gate"):
        logic_flow.check_synthesis(text)


def test_inverter_in_the_clock_path_fails():
    text = SYNTH.replace(".CLK(gated_clk)", ".CLK(gated_clk_n)")
    text = text.replace("endmodule", "  sg13g2_inv_1 extra (\n    .A(gated_clk),\n    .Y(gated_clk_n)\n  );\nendmodule")
    with pytest.raises(FlowError, match="stage0/CLK"):
        logic_flow.check_synthesis(text)


def test_swapped_ripple_clock_fails():
    text = SYNTH.replace(".CLK(\\count_n[2] )", ".CLK(q[2])")
    with pytest.raises(FlowError, match=r"ripple\[3\].stage/CLK"):
        logic_flow.check_synthesis(text)


def test_too_many_cells_fail():
    extra = "".join(f"  sg13g2_buf_1 spare{index} (\n    .A(stop),\n    .X(spare{index})\n  );\n"
                    for index in range(2))
    with pytest.raises(FlowError, match="17 logic cells"):
        logic_flow.check_synthesis(SYNTH.replace("endmodule", extra + "endmodule"))


def test_empty_netlist_fails():
    with pytest.raises(FlowError):
        logic_flow.check_synthesis("module counter(clk);\nendmodule\n")


# Routing and antennas

def test_route_takes_the_last_count():
    assert logic_flow.read_route(route_log(first=6, last=0), "") == 0
    assert logic_flow.read_route(route_log(first=0, last=3), drc_report(3)) == 3


def test_route_report_must_agree():
    with pytest.raises(FlowError):
        logic_flow.read_route(route_log(last=3), drc_report(2))
    with pytest.raises(FlowError):
        logic_flow.read_route(route_log(last=0), drc_report(1))


def test_route_without_count_fails():
    with pytest.raises(FlowError):
        logic_flow.read_route("[INFO DRT-0195] Start detailed routing.\n", "")


def test_antennas_take_the_last_check():
    assert logic_flow.read_antennas(route_log(nets_first=4, nets_last=0), "") == 0
    report = "Net: net7\n  Pin: stage0/D\n    Metal2 PAR: 520.0 Ratio: 400.0\n"
    assert logic_flow.read_antennas(route_log(nets_first=0, nets_last=2, pins_last=2), report) == 2


def test_antennas_must_agree_with_the_report():
    with pytest.raises(FlowError):
        logic_flow.read_antennas(route_log(nets_last=2), "")
    with pytest.raises(FlowError):
        logic_flow.read_antennas(route_log(nets_last=0), "Net: net7\n")


def test_antennas_without_check_fail():
    with pytest.raises(FlowError):
        logic_flow.read_antennas("[INFO DRT-0199]   Number of violations = 0.\n", "")


# Timing

def test_timing_is_read():
    figures = logic_flow.read_timing(TIMING, "fast")
    assert figures["setup_slack_ns"] == pytest.approx(46.8295)
    assert figures["hold_slack_ns"] == pytest.approx(0.0244)
    assert figures["gating_hold_slack_ns"] == pytest.approx(0.1263)


@pytest.mark.parametrize("text", [
    TIMING.replace("timing done at fast\n", ""),
    TIMING.replace("fast", "slow"),
    TIMING + "figure hold_slack_ns = 0.5\n",
    TIMING.replace("0.0244", "nan?"),
    TIMING.replace("figure gating_hold_slack_ns = 0.1263\n", ""),
    TIMING.replace("46.8295", "1e+30"),
    TIMING.replace("0.0244", "inf"),
    "",
])
def test_garbled_timing_fails(text):
    with pytest.raises(FlowError):
        logic_flow.read_timing(text, "fast")


def test_check_setup_counts():
    assert logic_flow.read_check_setup((CASES / "flow_check_setup.rpt").read_text()) == (7, 14)
    assert logic_flow.read_check_setup("Warning: There is 1 unconstrained endpoint.\n  q[3]\n") == (0, 1)
    assert logic_flow.read_check_setup("") == (0, 0)


def test_other_check_setup_warning_fails():
    with pytest.raises(FlowError):
        logic_flow.read_check_setup("Warning: There are 2 input ports missing set_input_delay.\n")


def test_parasitics_on_every_driver():
    logic_flow.check_annotation("Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n")
    for text in ("Found 38 unannotated drivers.\nFound 0 partially unannotated drivers.\n",
                 "Found 0 unannotated drivers.\nFound 2 partially unannotated drivers.\n",
                 "Found 0 unannotated drivers.\n", ""):
        with pytest.raises(FlowError):
            logic_flow.check_annotation(text)


def test_disabled_edges():
    text = (CASES / "flow_disabled_edges.rpt").read_text()
    assert logic_flow.check_disabled_edges(text) == 1
    with pytest.raises(FlowError, match="count_gate"):
        logic_flow.check_disabled_edges(text + "count_gate B X loop\n")
    with pytest.raises(FlowError):
        logic_flow.check_disabled_edges(text + "stage0 CLK Q constraint\n")
    with pytest.raises(FlowError):
        logic_flow.check_disabled_edges(text + "garbled line\n")


def test_worst_picks_the_least_either_way():
    assert logic_flow.worst([0.198, 0.024]) == 0.024
    assert logic_flow.worst([0.024, 0.198]) == 0.024
    assert logic_flow.worst([0.2, -0.3]) == -0.3
    assert logic_flow.worst([-0.3, 0.2]) == -0.3
    with pytest.raises(FlowError):
        logic_flow.worst([])
