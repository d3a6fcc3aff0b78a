"""chitank.tech: the one kit, and rule values read from its Magic tech file."""
import pytest

from chitank import tech


def test_check_kit():
    assert tech.check_kit("sky130") == "sky130"
    with pytest.raises(tech.KitError):
        tech.check_kit("nokit")


def test_rules_from_kit_tech_file():
    r = tech.rules()
    assert r["met5_width_um"] == pytest.approx(1.6, abs=1e-9)
    assert r["met5_space_um"] == pytest.approx(1.6, abs=1e-9)
    assert r["grid_um"] == pytest.approx(0.005, abs=1e-12)
    assert tech.grid_um() == r["grid_um"]


GARBLED_TECH = """\
tech
 format 35
 sky130A
end

cifoutput
style gdsii
 scalefactor 10  nanometers
 gridlimit 5
end

drc
 scalefactor 10
 width allm4 300 "Metal4 width < %d (met4.1)"
 spacing allm4 allm4 300 touching_ok "Metal4 spacing < %d (met4.2)"
 spacing allm5 allm5 1600 touching_ok "Metal5 spacing < %d (met5.2)"
end
"""


def test_tech_file_without_met5_width_rule(tmp_path):
    path = tmp_path / "garbled.tech"
    path.write_text(GARBLED_TECH)
    with pytest.raises(tech.KitError, match=r"met5\.1"):
        tech.rules(str(path))


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tech.KitError):
        tech.magic_tech_path()
