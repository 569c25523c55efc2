import json
from pathlib import Path

import pytest

from sectick import flow_bench
from sectick.flow_bench import FlowError

CASES = Path(__file__).parent / "cases"


def test_reads_the_figures_of_a_routed_run():
    route = flow_bench.read_metrics(CASES / "flow_route.json")
    final = flow_bench.read_metrics(CASES / "flow_final.json")
    assert flow_bench.drc_violations(route) == 0
    setup, hold = flow_bench.worst_slacks(final)
    assert setup == pytest.approx(-4.08809)
    assert hold == pytest.approx(0.165352)
    assert flow_bench.logic_cells(final) == 1532


def test_a_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(FlowError):
        flow_bench.read_metrics(tmp_path / "6_report.json")
    cut = tmp_path / "cut.json"
    cut.write_text((CASES / "flow_final.json").read_text()[:200])
    with pytest.raises(FlowError):
        flow_bench.read_metrics(cut)
    listed = tmp_path / "list.json"
    listed.write_text("[1, 2]")
    with pytest.raises(FlowError):
        flow_bench.read_metrics(listed)


@pytest.mark.parametrize("value", [None, "N/A", True, 1e30])
def test_a_slack_that_is_not_a_figure_fails(value):
    final = json.loads((CASES / "flow_final.json").read_text())
    final["finish__timing__hold__ws"] = value
    if value is None:
        del final["finish__timing__hold__ws"]
    with pytest.raises(FlowError):
        flow_bench.worst_slacks(final)


def test_a_missing_violation_count_is_never_zero():
    with pytest.raises(FlowError):
        flow_bench.drc_violations({"detailedroute__route__drc_errors__iter:4": 0})
    with pytest.raises(FlowError):
        flow_bench.drc_violations({"detailedroute__route__drc_errors": 2.5})


def test_reads_the_top_from_the_flow_configuration():
    text = "export DESIGN_NAME   = readout\nexport NUM_CORES ?= 2\nexport EMPTY =\n"
    assert flow_bench.config_value(text, "DESIGN_NAME") == "readout"
    assert flow_bench.config_value(text, "NUM_CORES") == "2"
    with pytest.raises(FlowError):
        flow_bench.config_value(text, "EMPTY")
    with pytest.raises(FlowError):
        flow_bench.config_value(text, "DESIGN_NICKNAME")
