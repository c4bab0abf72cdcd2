"""Plan files: SPICE numbers with suffixes, and every bad line refused."""

import pytest

from perwake.plan import (PlanError, parse_plan, parse_spice_number, read_plan, require,
                          require_int, run_overrides)


@pytest.mark.parametrize("text, value", [
    ("2.44g", 2.44e9), ("40n", 40e-9), ("-25", -25.0), ("1e-9", 1e-9), ("50meg", 50e6),
    ("50MEG", 50e6), ("1m", 1e-3), ("3k", 3e3), ("10p", 10e-12), ("2f", 2e-15), ("1u", 1e-6),
    ("1t", 1e12), ("1mil", 25.4e-6), (".5", 0.5), ("+3.", 3.0), ("1.5e3k", 1.5e6), ("0", 0.0),
])
def test_spice_numbers(text, value):
    assert parse_spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["1mhz", "40ns", "2.44ghz", "1x", "abc", "", "1..2", "{a*2}",
                                  "1+2", "e5", "--1"])
def test_bad_numbers(text):
    with pytest.raises(PlanError):
        parse_spice_number(text)


def test_plan_text():
    text = """* pa plan
.param pa_f0=2.44g
.PARAM pa_rs = 50   pa_n=8

*  comment after a blank line
.param\tpa_lvl1=-25
"""
    plan = parse_plan(text)
    assert plan == {"pa_f0": 2.44e9, "pa_rs": 50.0, "pa_n": 8.0, "pa_lvl1": -25.0}
    assert require(plan, "pa_rs", "PA_F0") == [50.0, 2.44e9]
    assert require_int(plan, "pa_n") == 8


@pytest.mark.parametrize("line", [
    ".param pa_f0",                 # no value
    ".param pa_f0=",                # empty value
    "pa_f0=2.44g",                  # not a .param line
    ".include other.inc",           # any other SPICE line
    ".param pa_f0=2.44ghz",         # unit letters after the suffix
    ".param pa_f0={2.44g}",         # an expression
    ".param pa_f0=2.44g junk",      # trailing text
    ".param 1x=3",                  # bad name
    ".param a=1 a=2",               # repeated
])
def test_bad_plan_lines(line):
    with pytest.raises(PlanError):
        parse_plan("* plan\n.param ok=1\n" + line + "\n")


def test_missing_and_empty_plans(tmp_path):
    with pytest.raises(PlanError, match="not found"):
        read_plan(tmp_path / "nothing.inc")
    (tmp_path / "empty.inc").write_text("* only a comment\n")
    with pytest.raises(PlanError, match="no .param"):
        read_plan(tmp_path / "empty.inc")
    with pytest.raises(PlanError, match="lacks"):
        require({"a": 1.0}, "a", "b")
    with pytest.raises(PlanError, match="whole number"):
        require_int({"n": 7.5}, "n")


def test_run_overrides():
    """A row's `at` value for a plan parameter reaches the post as SIGNOFF_<NAME>: it replaces the
    plan's value (both ways round: a lower and a higher level than the plan's), other variables
    and other keys are left alone, and a garbled value is refused."""
    plan = {"wake_lvl": -10.0, "wake_f0": 2.44e9}
    assert run_overrides(plan, {}) == plan
    assert run_overrides(plan, {"SIGNOFF_WAKE_LVL": "0"}) == {"wake_lvl": 0.0, "wake_f0": 2.44e9}
    assert run_overrides(plan, {"SIGNOFF_WAKE_LVL": "-20"})["wake_lvl"] == -20.0
    assert run_overrides(plan, {"SIGNOFF_VDD": "3.6", "SIGNOFF_WAKE_REWAKE": "1"}) == plan
    assert run_overrides(plan, {"SIGNOFF_WAKE_F0": "2.45g"})["wake_f0"] == pytest.approx(2.45e9)
    with pytest.raises(PlanError, match="SIGNOFF_WAKE_LVL"):
        run_overrides(plan, {"SIGNOFF_WAKE_LVL": "0dbm"})
    assert plan == {"wake_lvl": -10.0, "wake_f0": 2.44e9}          # the input is not changed
