"""Kit headers with a moved passive corner"""

import pytest

from wakeref import kit, macro


def included(text):
    return [line.split()[1].rsplit("/", 1)[-1] for line in text.splitlines() if line.startswith(".include ")]


def test_ss_with_low_passives():
    files = included(kit.header("ss", res="low", cap="low"))
    print(f"kit: ss with low passives includes {files}")
    assert "parameters_fet_ss.spice" in files
    assert "parameters_res_low.spice" in files
    assert "parameters_cap_low.spice" in files
    assert "res_low__cap_low.spice" in files
    assert not any("high" in name or "_nom" in name or "typical" in name for name in files)


def test_corner_keeps_its_own_passives():
    files = included(kit.header("ss"))
    print(f"kit: ss alone includes {files}")
    assert "parameters_res_high.spice" in files
    assert "res_high__cap_high.spice" in files


def test_environment_moves_the_passives(tmp_path):
    environ = {"CORNER": "ff", "RES": "high", "CAP": "high", "TEMP": "110", "VDD": "1.98", "SIGNOFF_DIR": str(tmp_path)}
    head, folder, vdd = macro.setting(top=False, environ=environ)
    files = included(head)
    print(f"kit: RES=high CAP=high at ff includes {files}")
    assert "parameters_fet_ff.spice" in files
    assert "res_high__cap_high.spice" in files
    assert ".temp 110" in head
    assert folder == tmp_path and vdd == 1.98


@pytest.mark.parametrize("res, cap", [("medium", "low"), ("low", "nokit"), ("LOW", "low")])
def test_unknown_passive_corner(res, cap):
    print(f"kit: res {res} with cap {cap} is refused")
    with pytest.raises(ValueError, match="unknown"):
        kit.header("ss", res=res, cap=cap)


def test_nominal_mixed_with_high():
    print("kit: nominal resistors with high capacitors are refused")
    with pytest.raises(ValueError, match="mixes"):
        kit.header("tt", cap="high")
