"""Flow bench report readers"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def report(message):
    print(message, file=sys.stderr, flush=True)


def slack_section(group, value, delay="max"):
    return (f"Startpoint: a\nEndpoint: b\nPath Group: {group}\nPath Type: {delay}\n\n"
            f"  Delay    Time   Description\n  10.00   10.00   data arrival time\n"
            f"{value:12.4f}   slack ({'MET' if value >= 0 else 'VIOLATED'})\n\n")


# Worst slack

def test_worst_setup_slack_of_the_first_flow_run():
    # The first run missed setup in strobe centring and on a d path at the slow library
    worst = flow.worst_slack(case("setup_slow.rpt"), "max")
    report(f"setup excerpt: worst {worst} ps")
    assert worst == pytest.approx(-361.1269, abs=1e-4)


def test_worst_hold_slack_positive():
    assert flow.worst_slack(case("hold_slow.rpt"), "min") == pytest.approx(55.7369, abs=1e-4)


@pytest.mark.parametrize("first, second", [(-12.5, 40.0), (40.0, -12.5)])
def test_worst_slack_in_both_orders(first, second):
    text = slack_section("clk", first) + slack_section("rdclk", second)
    assert flow.worst_slack(text, "max") == -12.5


def test_worst_slack_positive_in_both_orders():
    assert flow.worst_slack(slack_section("clk", 7.0) + slack_section("rdclk", 3.0), "max") == 3.0
    assert flow.worst_slack(slack_section("rdclk", 3.0) + slack_section("clk", 7.0), "max") == 3.0


def test_worst_slack_needs_both_clock_groups():
    with pytest.raises(flow.FlowError, match="rdclk"):
        flow.worst_slack(slack_section("clk", 5.0) + slack_section("asynchronous", 9.0), "max")
    text = case("setup_slow.rpt")
    without_rdclk = text[:text.index("Startpoint: d[44]")]
    with pytest.raises(flow.FlowError):
        flow.worst_slack(without_rdclk, "max")
    with pytest.raises(flow.FlowError):
        flow.worst_slack("No paths found.\n", "max")


def test_worst_slack_rejects_a_garbled_number():
    text = case("setup_slow.rpt").replace("-361.1269   slack", "-36l.1269   slack")
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text, "max")
    with pytest.raises(flow.FlowError):
        flow.worst_slack(case("hold_slow.rpt").replace("55.7369   slack (MET)", "55.7369   slack (MET?)"), "min")


def test_worst_slack_rejects_the_wrong_path_type():
    with pytest.raises(flow.FlowError):
        flow.worst_slack(case("setup_slow.rpt"), "min")
    with pytest.raises(flow.FlowError):
        flow.worst_slack(case("hold_slow.rpt"), "max")


# Time unit

def test_time_scale():
    assert flow.time_scale(case("units.rpt")) == 1e-3
    assert flow.time_scale(case("units.rpt").replace("time 1ps", "time 1ns")) == 1.0
    with pytest.raises(flow.FlowError):
        flow.time_scale(case("units.rpt").replace("time 1ps", "time 1fs"))
    with pytest.raises(flow.FlowError):
        flow.time_scale("")


# Route violations

# A detailed route stopped after two iterations, with its DRC report and log; the log's first count
# (3109) would disagree with the report
def test_route_violations_known_answer():
    count = flow.route_violations(case("route_drc.rpt"), case("route.log"))
    report(f"route case: {count} violations")
    assert count == 100


def test_route_violations_clean():
    log = case("route.log").replace("Number of violations = 100.", "Number of violations = 0.")
    assert flow.route_violations("", log) == 0


def test_route_violations_report_and_log_must_agree():
    with pytest.raises(flow.FlowError):
        flow.route_violations("", case("route.log"))
    log = case("route.log").replace("Number of violations = 100.", "Number of violations = 99.")
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("route_drc.rpt"), log)


def test_route_violations_reject_missing_and_garbled_input():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("route_drc.rpt"), "")
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("route_drc.rpt"),
                              case("route.log").replace("Number of violations = 100.", "Number of violations = x."))
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("route_drc.rpt") + "garbage\n", case("route.log"))


# Derate

def listing(delay, pins, plain, factors):
    """A derate listing of one path: plain arrivals, and derated ones with each arc scaled by its factor."""
    derated = [plain[0]]
    for k in range(1, len(plain)):
        derated.append(derated[-1] + (plain[k] - plain[k - 1]) * factors[k - 1])
    lines = [f"{delay} derated {pin} {value:.6f}" for pin, value in zip(pins, derated)]
    return lines + [f"{delay} plain {pin} {value:.6f}" for pin, value in zip(pins, plain)]


PINS = ["r1/QN", "u1/A", "u1/Y", "u2/B", "u2/Y", "r2/D"]
ARRIVALS = [100.0, 104.0, 130.0, 133.0, 160.0, 163.0]


def path_listing(late_cell=1.05, late_net=1.05, early_cell=0.95, early_net=0.95):
    late = [late_net, late_cell, late_net, late_cell, late_net]
    early = [early_net, early_cell, early_net, early_cell, early_net]
    return "\n".join(listing("max", PINS, ARRIVALS, late) + listing("min", PINS, ARRIVALS, early)) + "\n"


def test_derate_of_the_routed_block():
    # A listing from the routed block at the slow library with the 5 % derate
    assert flow.derate_pct(case("derate.txt")) == 5.0


def test_derate_known_answers():
    assert flow.derate_pct(path_listing()) == 5.0
    assert flow.derate_pct(path_listing(late_cell=1.10, early_cell=0.90, early_net=0.90, late_net=1.10)) == 10.0
    assert flow.derate_pct(path_listing(late_net=1.005)) == 0.5
    assert flow.derate_pct(path_listing(early_cell=0.975)) == 2.5


def test_derate_takes_the_smallest_in_both_orders():
    assert flow.derate_pct(path_listing(late_cell=1.02, late_net=1.08)) == 2.0
    assert flow.derate_pct(path_listing(late_cell=1.08, late_net=1.02)) == 2.0
    assert flow.derate_pct(path_listing(early_cell=0.97, early_net=0.99)) == 1.0
    assert flow.derate_pct(path_listing(early_cell=0.99, early_net=0.97)) == 1.0


def test_derate_swapped_early_and_late_is_negative():
    assert flow.derate_pct(path_listing(0.95, 0.95, 1.05, 1.05)) == -5.0


def test_derate_rejects_missing_and_garbled_listings():
    whole = path_listing()
    with pytest.raises(flow.FlowError):
        flow.derate_pct("\n".join(line for line in whole.splitlines() if not line.startswith("min")))
    with pytest.raises(flow.FlowError):
        flow.derate_pct(whole.replace("max plain u1/Y 130.000000", "max plain u1/Y 13O.000000"))
    with pytest.raises(flow.FlowError):
        flow.derate_pct(whole.replace("max plain u1/Y", "max plain u9/Y"))
    with pytest.raises(flow.FlowError):
        flow.derate_pct(whole + "max derated\n")
    with pytest.raises(flow.FlowError):
        flow.derate_pct("")


def test_derate_needs_long_arcs():
    short = [100.0, 100.5, 101.0, 101.5, 102.0, 102.5]
    text = "\n".join(listing("max", PINS, short, [1.05] * 5) + listing("min", PINS, ARRIVALS, [0.95] * 5))
    with pytest.raises(flow.FlowError):
        flow.derate_pct(text)


# Cell count

def test_cell_counts():
    assert flow.cell_counts("cells 9875\narea_um2 1373.669\n") == (9875, 1373.669)
    with pytest.raises(flow.FlowError):
        flow.cell_counts("cells 9875\n")
    with pytest.raises(flow.FlowError):
        flow.cell_counts("cells 98x5\narea_um2 1373.669\n")
    with pytest.raises(flow.FlowError):
        flow.cell_counts("cells 9875 extra\narea_um2 1373.669\n")
