# ==============================================================================
# test_flow.py  slack, route counts and DRC count of the flow
# ==============================================================================

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def written(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text, encoding="utf-8")
    return str(path)


# ---- slack ----

def test_slack_known_answer():
    worst = figures.slack(str(CASES / "flow_slack.rpt"))
    assert worst["setup"] == pytest.approx(28.7938730)
    assert worst["hold"] == pytest.approx(0.1334887)


@pytest.mark.parametrize("first, second", [("slow", "fast"), ("fast", "slow")])
def test_slack_worst_over_corners_in_both_orders(tmp_path, first, second):
    text = (f"setup {first} 1.5\nhold {first} -0.02\n"
            f"setup {second} -0.7\nhold {second} 0.3\n")
    worst = figures.slack(written(tmp_path, "slack.rpt", text))
    assert worst == {"setup": -0.7, "hold": -0.02}


@pytest.mark.parametrize("text, message", [
    ("setup slow 1.0\nhold slow 0.1\nsetup fast 1.2\n", "no hold slack at fast"),
    ("", "no setup slack at slow, fast"),
    ("setup slow 1.0\nhold slow 0.1\nsetup fast\nhold fast 0.2\n", "unparsed line"),
    ("setup slow 1.0\nhold slow 0.1\nsetup typ 1.2\nhold fast 0.2\n", "unparsed line"),
    ("setup slow 1.0\nhold slow 0.1\nsetup fast 1.2x\nhold fast 0.2\n", "no number"),
    ("setup slow 1.0\nhold slow nan\nsetup fast 1.2\nhold fast 0.2\n", "no constrained hold"),
    ("setup slow 1e+39\nhold slow 0.1\nsetup fast 1.2\nhold fast 0.2\n", "no constrained setup"),
    ("setup slow 1.0\nhold slow 0.1\nsetup slow 1.2\nhold fast 0.2\n", "given twice"),
])
def test_slack_missing_or_garbled_fails(tmp_path, text, message):
    with pytest.raises(figures.FlowError, match=message):
        figures.slack(written(tmp_path, "slack.rpt", text))


def test_slack_without_a_report_fails(tmp_path):
    with pytest.raises(figures.FlowError, match="No such file"):
        figures.slack(str(tmp_path / "slack.rpt"))


# ---- detailed route ----

def test_route_counts_known_answer_at_the_last_antenna_check():
    assert figures.route_counts(str(CASES / "flow_route.json")) == (3, 1)


@pytest.mark.parametrize("text, message", [
    ('{"detailedroute__antenna__violating__nets": 0}', "drc_errors"),
    ('{"detailedroute__route__drc_errors": 0}', "violating__nets"),
    ('{"detailedroute__route__drc_errors": "0",'
     ' "detailedroute__antenna__violating__nets": 0}', "drc_errors"),
    ('{"detailedroute__route__drc_errors": -1,'
     ' "detailedroute__antenna__violating__nets": 0}', "drc_errors"),
    ('{"detailedroute__route__drc_errors": 0,', "Expecting"),
    ("[0, 0]", "no metrics object"),
])
def test_route_counts_missing_or_garbled_fail(tmp_path, text, message):
    with pytest.raises(figures.FlowError, match=message):
        figures.route_counts(written(tmp_path, "5_2_route.json", text))


# ---- KLayout DRC ----

MARKER = """  <item>
   <category>'M1.a'</category>
   <cell>trim_sar</cell>
   <values>
    <value>edge-pair: (5,5;5,8)|(5.1,8;5.1,5)</value>
    <value>text: 'width 0.1'</value>
   </values>
  </item>
"""


def drc_report(tmp_path, markers):
    """A report database with the given number of markers, two values each."""
    text = ("<?xml version='1.0' encoding='utf-8'?>\n<report-database>\n"
            " <top-cell>trim_sar</top-cell>\n <items>\n" + MARKER * markers +
            " </items>\n</report-database>\n")
    return written(tmp_path, "drc.lyrdb", text)


def test_drc_count_known_answer_counts_markers_not_values(tmp_path):
    count = figures.drc_count(drc_report(tmp_path, 3), str(CASES / "flow_drc_failed.log"))
    assert count == 3


def test_drc_count_clean_report_passes(tmp_path):
    assert figures.drc_count(drc_report(tmp_path, 0), str(CASES / "flow_drc_passed.log")) == 0


def test_drc_count_against_a_passed_verdict_fails(tmp_path):
    with pytest.raises(figures.FlowError, match="verdict disagrees with 3 markers"):
        figures.drc_count(drc_report(tmp_path, 3), str(CASES / "flow_drc_passed.log"))


def test_drc_count_without_a_verdict_fails(tmp_path):
    with pytest.raises(figures.FlowError, match="no verdict"):
        figures.drc_count(drc_report(tmp_path, 3), str(CASES / "flow_drc_crashed.log"))


@pytest.mark.parametrize("text, message", [
    ("<report-database>\n <items>\n  <item>\n", "no element found"),
    ("<report-database>\n <categories/>\n</report-database>\n", "no items"),
    ("<items>\n</items>\n", "no items"),
])
def test_drc_count_garbled_report_fails(tmp_path, text, message):
    with pytest.raises(figures.FlowError, match=message):
        figures.drc_count(written(tmp_path, "drc.lyrdb", text), str(CASES / "flow_drc_failed.log"))


def test_drc_count_without_a_report_fails(tmp_path):
    with pytest.raises(figures.FlowError, match="No such file"):
        figures.drc_count(str(tmp_path / "drc.lyrdb"), str(CASES / "flow_drc_failed.log"))


# ---- figures ----

def arguments(drc):
    return ["--slack", str(CASES / "flow_slack.rpt"),
            "--route", str(CASES / "flow_route.json"),
            "--drc", drc,
            "--drc-log", str(CASES / "flow_drc_failed.log")]


def test_figures_known_answer(tmp_path, capsys):
    assert figures.main(arguments(drc_report(tmp_path, 3))) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 28.794",
        "hold_slack_ns = 0.133",
        "violations = 7",
    ]


def test_figures_without_a_drc_report_print_no_count(capsys):
    assert figures.main(arguments(str(CASES / "flow_missing.lyrdb"))) == 1
    output = capsys.readouterr()
    assert "violations" not in output.out
    assert output.out.splitlines() == ["setup_slack_ns = 28.794", "hold_slack_ns = 0.133"]
    assert "flow_missing.lyrdb" in output.err
