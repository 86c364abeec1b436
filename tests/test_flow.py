import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow/run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)

ROW = """
[[spec]]
name = "pin_to_match_constraint"
figure = "row.pin_to_match_ns"
max = {limit}
"""


def test_row_delay_is_the_row_limit(tmp_path):
    config = tmp_path / "tcam.toml"
    config.write_text('[[spec]]\nname = "miss_delay_every_corner"\nfigure = "row.miss_delay_ns"\nmax = 1.5\n'
                      + ROW.format(limit=1.234))
    assert flow_run.pin_to_match_ns(config) == pytest.approx(1.234)


def test_row_delay_is_the_largest_limit_on_the_figure(tmp_path):
    config = tmp_path / "tcam.toml"
    mismatch = ROW.format(limit=1.55).replace("pin_to_match_constraint", "pin_to_match_mismatch")
    for text in (ROW.format(limit=1.4) + mismatch, mismatch + ROW.format(limit=1.4)):
        config.write_text(text)
        assert flow_run.pin_to_match_ns(config) == pytest.approx(1.55)


def test_project_configuration_holds_the_row():
    assert 0.5 < flow_run.pin_to_match_ns() < 2.5


@pytest.mark.parametrize("text", [
    "",
    ROW.format(limit=1.2).replace("row.pin_to_match_ns", "row.miss_delay_ns"),
    ROW.format(limit=1.2).replace("max", "min"),
    ROW.format(limit=1.2) + ROW.format(limit=1.3).replace("max", "min"),
    "[[spec]\nname = ",
])
def test_missing_or_garbled_row_fails(tmp_path, text):
    config = tmp_path / "tcam.toml"
    config.write_text(text)
    with pytest.raises(SystemExit):
        flow_run.pin_to_match_ns(config)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        flow_run.pin_to_match_ns(tmp_path / "absent.toml")
