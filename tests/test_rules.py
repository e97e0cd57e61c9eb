# -----------------------------------------------------------------------------
# test_rules.py    Rule table and template numbers
# -----------------------------------------------------------------------------

import json

import pytest

from jerkfree.rules import TEMPLATE, DesignRules, RuleError, Template, kit_root, load


def test_rule_by_name():
    rules = load()
    assert rules["Cnt_a"] == pytest.approx(0.16)
    assert rules["M1_b"] == pytest.approx(0.18)


def test_missing_rule_names_itself():
    with pytest.raises(RuleError, match="Gat_zz"):
        load()["Gat_zz"]


def test_unknown_kit():
    with pytest.raises(RuleError, match="nokit"):
        kit_root(kit="nokit")


def test_no_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuleError, match="PDK_ROOT"):
        kit_root()


def test_missing_values_file(tmp_path):
    with pytest.raises(RuleError, match="does not exist"):
        DesignRules.read(tmp_path / "none.json")


def test_garbled_values_file(tmp_path):
    path = tmp_path / "values.json"
    path.write_text('{"drc_rules": {"Cnt_a": 0.16,')
    with pytest.raises(RuleError, match="no readable"):
        DesignRules.read(path)
    path.write_text(json.dumps({"drc_rules": {"Cnt_a": "wide"}}))
    with pytest.raises(RuleError, match="not a number"):
        DesignRules.read(path)["Cnt_a"]


def test_rails_follow_the_track_count():
    template = Template()
    assert template.height == pytest.approx(3.78)
    assert template.vdd_rail == pytest.approx((3.56, 4.00))
    assert template.vss_rail == pytest.approx((-0.22, 0.22))

    # one more track moves the VDD rail, the well tap and the NWell with it
    taller = Template({**TEMPLATE, "tracks": 10})
    assert taller.vdd_rail == pytest.approx((3.98, 4.42))
    assert taller.well_tap == pytest.approx((4.05, 4.35))
    assert taller.nwell[1] == pytest.approx(4.59)
    assert taller.psd_pmos[1] == pytest.approx(4.02)


def test_sites_round_up():
    template = Template()
    assert template.sites(1.44) == 3
    assert template.sites(1.445) == 4
    assert template.sites(0.0) == 1
