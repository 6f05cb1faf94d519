from pathlib import Path

import pytest

from fukat import flow
from fukat.flow import ReportError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# ROUTING AND DRC
def test_route_drc_counts_each_violation():
    assert flow.route_drc_count(case("route_drc.rpt")) == 3


def test_route_drc_empty_report_is_clean():
    assert flow.route_drc_count("") == 0


def test_route_drc_refuses_text_without_entries():
    with pytest.raises(ReportError):
        flow.route_drc_count("bbox = ( 12.19, 20.33 ) - ( 12.33, 20.47 ) on Layer met1\n")


def test_antennas_from_the_last_check():
    assert flow.antenna_count(case("route.log")) == 1


def test_antennas_refuse_a_log_without_a_check():
    with pytest.raises(ReportError):
        flow.antenna_count(case("route.log").replace("ANT-0002", "ANT-0001"))


def test_klayout_drc_counts_items():
    assert flow.klayout_drc_count(case("drc.lyrdb")) == 2


@pytest.mark.parametrize("text", [
    "",
    "<report-database><categories/></report-database>",
    "<report-database><items><item>",
    "<results><items/></results>",
])
def test_klayout_drc_refuses_garbled_reports(text):
    with pytest.raises(ReportError):
        flow.klayout_drc_count(text)


def test_missing_report_raises(tmp_path):
    with pytest.raises(ReportError):
        flow.report_text(tmp_path / "5_route_drc.rpt")


# LIBERTY
def test_liberty_by_corner():
    corners = flow.corner_liberty(case("report.log"))
    assert sorted(corners) == ["fast", "slow"]
    assert corners["slow"][0].endswith("sky130_fd_sc_hd__ss_100C_1v60.lib")
    assert corners["fast"][0].endswith("sky130_fd_sc_hd__ff_n40C_1v95.lib")


def test_liberty_refuses_a_log_without_corners():
    with pytest.raises(ReportError):
        flow.corner_liberty("read_liberty /opt/pdk/sky130_fd_sc_hd__tt_025C_1v80.lib\n")


# TIMING
def test_timing_with_setup_worst():
    timing = flow.corner_timing(case("timing_setup.log"))
    assert timing.setup_ns == pytest.approx(-0.3125, abs=1e-6)
    assert timing.hold_ns == pytest.approx(0.2071, abs=1e-6)
    assert timing.worst_ns == pytest.approx(-0.3125, abs=1e-6)
    assert timing.electrical == 2
    assert timing.unconstrained == 5


def test_timing_with_hold_worst():
    timing = flow.corner_timing(case("timing_hold.log"))
    assert timing.setup_ns == pytest.approx(9.1408, abs=1e-6)
    assert timing.worst_ns == pytest.approx(0.1586, abs=1e-6)
    assert timing.electrical == 0
    assert timing.unconstrained == 0


@pytest.mark.parametrize("values, worst", [([0.25, -0.5], -0.5), ([-0.5, 0.25], -0.5), ([0.8, 0.4], 0.4),
                                           ([0.4, 0.8], 0.4)])
def test_worst_slack_in_either_order(values, worst):
    assert flow.worst_slack(values) == worst


def test_worst_slack_refuses_nothing():
    with pytest.raises(ReportError):
        flow.worst_slack([])


@pytest.mark.parametrize("old, new", [
    ("worst slack min 0.1586", "worst slack min INF"),
    ("worst slack min 0.1586", "worst slack min 1e+30"),
    ("worst slack min 0.1586", "worst slack min 0.15.86"),
    ("worst slack min 0.1586\n", ""),
    ("worst slack max 9.1408", "worst slack max 9.1408\nworst slack max 9.1408"),
    ("worst slack max 9.1408", "worst slack 9.1408"),
    ("## end\n", ""),
    ("## electrical\n", ""),
    ("## constraints\n", "## constraints\nWarning: clock strobe has no period\n"),
])
def test_timing_refuses_garbled_logs(old, new):
    text = case("timing_hold.log")
    assert old in text
    with pytest.raises(ReportError):
        flow.corner_timing(text.replace(old, new))


def test_timing_refuses_an_empty_log():
    with pytest.raises(ReportError):
        flow.corner_timing("")


# POWER
def test_power_total_and_annotation():
    power = flow.power(case("power.log"))
    assert power.total_w == pytest.approx(7.088516e-07, rel=1e-6)
    assert power.annotated == 437
    assert power.unannotated == 0


def test_power_reads_unannotated_pins():
    text = case("power.log").replace("vcd           437\nunannotated     0", "vcd           430\nunannotated     7")
    assert flow.power(text).unannotated == 7


@pytest.mark.parametrize("old, new", [
    ("## end\n", ""),
    ("## annotation\n", ""),
    ("unannotated     0\n", ""),
    ("Total                5.925145e-07", "Total                5.925145e-06"),
    ("7.088516e-07 100.0%", "7.0885.16e-07 100.0%"),
    ("7.088516e-07 100.0%", "7.088516e-07 100.0%\nTotal  5.925145e-07 1.156172e-07 7.199345e-10 7.088516e-07 100.0%"),
    ("Total                5.925145e-07", "Totals               5.925145e-07"),
    ("1.156172e-07 7.199345e-10", "-1.156172e-07 2.313434e-07"),
])
def test_power_refuses_garbled_logs(old, new):
    text = case("power.log")
    assert old in text
    with pytest.raises(ReportError):
        flow.power(text.replace(old, new))


def test_power_ranks_instances():
    power = flow.power(case("power.log"))
    assert len(power.instances) == 4
    largest = power.largest(2)
    assert [name for name, _ in largest] == ["search_gate", "ones_down\\[0\\]$_DFF_PN0_"]
    assert largest[0][1] == pytest.approx(3.501e-07, rel=1e-6)
    assert largest[1][1] == pytest.approx(2.402e-07, rel=1e-6)


@pytest.mark.parametrize("old, new", [
    ("## instances\n", ""),
    ("3.501000000e-07 search_gate", "7.002000000e-07 search_gate"),
    ("3.000000000e-07 5.000000000e-08", "6.000000000e-07 5.000000000e-08"),
    ("1.185516000e-07 tick", "1.18.5516000e-07 tick"),
    ("1.185516000e-07 tick$_DFF_PN0_", "1.185516000e-07"),
    ("tick$_DFF_PN0_", "search_gate"),
    ("2.000000000e-07 4.000000000e-08", "2.000000000e-07 -4.000000000e-08"),
])
def test_power_refuses_garbled_instances(old, new):
    text = case("power.log")
    assert old in text
    with pytest.raises(ReportError):
        flow.power(text.replace(old, new))


def test_power_takes_a_negative_internal_part_with_a_positive_total():
    text = case("power.log").replace(
        " 9.251450000e-08 2.561720000e-08 4.199345000e-10 1.185516000e-07 tick$_DFF_PN0_",
        " -1.000000000e-09 0.000000000e+00 4.000000000e-09 3.000000000e-09 tick$_DFF_PN0_").replace(
        "Total                5.925145e-07 1.156172e-07 7.199345e-10 7.088516e-07",
        "Total                4.990000e-07 9.000000e-08 4.300000e-09 5.933000e-07")
    power = flow.power(text)
    assert power.instances["tick$_DFF_PN0_"] == pytest.approx(3.0e-09)
    assert power.total_w == pytest.approx(5.933e-07)
    # a negative total is still refused, in either place
    with pytest.raises(ReportError):
        flow.power(text.replace("4.000000000e-09 3.000000000e-09 tick", "0.000000000e+00 -1.000000000e-09 tick"))


def test_power_refuses_an_empty_instance_list():
    text = case("power.log")
    start = text.index("## instances\n") + len("## instances\n")
    with pytest.raises(ReportError):
        flow.power(text[:start] + "## end\n")


def test_deck_figure():
    assert flow.deck_figure("tran done\nactive_uw = 4.2013\ncurrent_ua = 2.33\n", "active_uw") == 4.2013


@pytest.mark.parametrize("text", [
    "power: ready rose late, at 9.9e-06\n",
    "active_uw = 4.2\nactive_uw = 4.2\n",
    "active_uw = 4..2\n",
    "active_uw = nan\n",
    "",
])
def test_deck_figure_refuses_a_missing_or_garbled_line(text):
    with pytest.raises(ReportError):
        flow.deck_figure(text, "active_uw")
