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


@pytest.mark.parametrize("process, passives, other", [("sf", "high", "fs"), ("fs", "low", "sf")])
def test_skewed_process(tmp_path, process, passives, other):
    environ = {"CORNER": process, "RES": passives, "CAP": passives, "TEMP": "0", "VDD": "1.62",
               "SIGNOFF_DIR": str(tmp_path)}
    head, _, vdd = macro.setting(top=False, environ=environ)
    files = included(head)
    print(f"kit: CORNER={process} RES={passives} CAP={passives} includes {files}")
    assert f"parameters_fet_{process}.spice" in files
    assert f"{process}.spice" in files
    assert f"parameters_res_{passives}.spice" in files
    assert f"parameters_cap_{passives}.spice" in files
    assert f"res_{passives}__cap_{passives}.spice" in files
    assert not any(other in name or "_nom" in name or "typical" in name for name in files)
    assert ".temp 0" in head and vdd == 1.62


def test_skewed_process_keeps_typical_passives():
    files = included(kit.header("sf"))
    print(f"kit: sf alone includes {files}")
    assert "parameters_fet_sf.spice" in files
    assert "res_typical__cap_typical.spice" in files


def test_skewed_process_mismatch():
    head = kit.header("fs", seed=3, res="high", cap="high")
    print("kit: fs with a seed loads the mismatch section")
    assert ".param MC_MM_SWITCH=1" in head
    assert "parameters_fet_fs.spice" in included(head)
    assert ".option seed=3" in head


@pytest.mark.parametrize("res, cap", [("medium", "low"), ("low", "nokit"), ("LOW", "low")])
def test_unknown_passive_corner(res, cap):
    print(f"kit: res {res} with cap {cap} is refused")
    with pytest.raises(ValueError, match="unknown"):
        kit.header("ss", res=res, cap=cap)


def test_nominal_mixed_with_high():
    print("kit: nominal resistors with high capacitors are refused")
    with pytest.raises(ValueError, match="mixes"):
        kit.header("tt", cap="high")
