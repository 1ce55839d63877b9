import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge  # noqa: E402

SCHEMATIC = """\
.subckt pair a b g h vss
xm1 a g b vss sg13_lv_nmos w=8u l=0.13u ng=2 ; drawn alone
xm2 a g b vss sg13_lv_nmos w=8u l=0.13u ng=2
xm3 a h b vss sg13_lv_nmos w=10u l=0.13u ng=4
xc1 a b cap_cmim w=6u l=6u
.ends pair
"""


def extracted(devices):
    return "* pair, extracted by Magic\n.subckt pair a b g h vss\n" + devices + (
        "X9 a b cap_cmim l=6u w=6u\n"
        "Cw0 a vss 1.5e-15\n"
        "Cw1 a b 2.2e-18\n"
        ".ends pair\n"
    )


def devices_of(text):
    return {line.split()[0]: line for line in text.splitlines() if "sg13_lv_nmos" in line}


def params_of(line):
    return dict(token.split("=") for token in line.split() if "=" in token)


def test_parallel_fingers_merge_into_schematic_devices():
    fingers = (
        "X0 a g b vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0\n"
        "X1 b g a vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0\n"
        "X2 a g b vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0\n"
        "X3 a g b vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0\n"
    )
    switch = "".join(
        f"X{4 + index} b h a vss sg13_lv_nmos ad=0.85p pd=5.68u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0\n"
        for index in range(4)
    )
    devices = devices_of(merge.merge(extracted(fingers + switch), SCHEMATIC))

    assert sorted(devices) == ["xm1", "xm2", "xm3"]
    first = params_of(devices["xm1"])
    assert devices["xm1"].split()[1:6] == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    assert (first["w"], first["ng"], first["l"]) == ("8u", "2", "0.13u")
    assert (first["ad"], first["as"]) == ("1.52p", "2.72p")
    assert (first["pd"], first["ps"]) == ("8.76u", "17.36u")
    assert first["pre_layout"] == "0"

    third = params_of(devices["xm3"])
    assert devices["xm3"].split()[1:4] == ["a", "h", "b"]
    assert (third["w"], third["ng"]) == ("10u", "4")
    assert (third["ad"], third["as"]) == ("1.9p", "3.4p")
    assert (third["pd"], third["ps"]) == ("11.52u", "22.72u")


def test_every_other_line_is_kept():
    fingers = "".join(
        f"X{index} a g b vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u\n"
        for index in range(4)
    ) + "".join(
        f"X{4 + index} a h b vss sg13_lv_nmos ad=0.4p pd=2u as=0.4p ps=2u w=2.5u l=0.13u\n"
        for index in range(4)
    )
    text = merge.merge(extracted(fingers), SCHEMATIC)
    for line in ("X9 a b cap_cmim l=6u w=6u", "Cw0 a vss 1.5e-15", "Cw1 a b 2.2e-18", ".ends pair"):
        assert line in text.splitlines()


def test_fingers_on_other_nets_stay_apart():
    schematic = (
        ".subckt pair a b g h vss\n"
        "xm1 a g b vss sg13_lv_nmos w=4u l=0.13u ng=1\n"
        "xm2 a h b vss sg13_lv_nmos w=4u l=0.13u ng=1\n"
        "xm3 a g vss vss sg13_lv_nmos w=4u l=0.13u ng=1\n"
        ".ends pair\n"
    )
    fingers = (
        "X0 a g b vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.13u\n"
        "X1 a h b vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.13u\n"
        "X2 a g vss vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.13u\n"
    )
    devices = devices_of(merge.merge(extracted(fingers), schematic))
    assert sorted(devices) == ["xm1", "xm2", "xm3"]
    assert all(params_of(line)["w"] == "4u" for line in devices.values())


def test_finger_count_must_agree_with_schematic():
    fingers = "".join(
        f"X{index} a g b vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u\n"
        for index in range(3)
    )
    with pytest.raises(merge.NetlistError, match="3 fingers drawn"):
        merge.merge(extracted(fingers), SCHEMATIC)


@pytest.mark.parametrize(
    "line",
    [
        "X0 a g b sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.13u",
        "X0 a g b vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4x l=0.13u",
        "X0 a g b vss sg13_lv_nmos ad=1p pd=5u w=4u l=0.13u",
        "Cw0 a vss",
        "Q0 a b c npn",
    ],
)
def test_garbled_line_fails(line):
    with pytest.raises(merge.NetlistError):
        merge.merge(extracted(line + "\n"), SCHEMATIC)


def test_command_reports_error(tmp_path, capsys):
    source = tmp_path / "pair.spice"
    source.write_text(extracted("Cw5 a vss one\n"))
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC)
    output = tmp_path / "out" / "pair.spice"
    assert merge.main(["merge.py", str(source), str(schematic), str(output)]) == 1
    assert "not a number" in capsys.readouterr().err
    assert not output.exists()
