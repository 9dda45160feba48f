import pytest

from tools.merge_extracted import merge


def extraction(native_units=200, low_units=200):
    lines = [".subckt natrail_core vin vss gn gp vout pbias nbias icmp cmp pmos_on range"]
    for index in range(native_units):
        channel = "vin gn vout" if index % 2 else "vout gn vin"
        lines.append(f"X{index} {channel} vss sky130_fd_pr__nfet_03v3_nvt ad=16 as=16 pd=111 ps=111 w=55 l=0.9")
    for index in range(low_units):
        lines.append(f"X{1000 + index} vss gp vout vout sky130_fd_pr__pfet_01v8_lvt ad=8.7 as=8.7 pd=61 ps=61 w=30 l=0.5")
    lines += [
        "X2000 vin gn x vss sky130_fd_pr__nfet_03v3_nvt ad=16 as=16 pd=111 ps=111 w=55 l=0.9",
        "X2001 vss gp x vout sky130_fd_pr__pfet_01v8_lvt ad=8.7 as=8.7 pd=61 ps=61",
        "+ w=30 l=0.5",
        "X2002 vss vss vss vss sky130_fd_pr__nfet_03v3_nvt ad=16 as=16 pd=111 ps=111 w=55 l=0.9",
        "C0 vout vss 1.5f",
        ".ends",
    ]
    return "\n".join(lines) + "\n"


def test_each_side_becomes_one_instance():
    merged = merge(extraction())
    native = [line for line in merged.splitlines() if "nfet_03v3_nvt" in line]
    low = [line for line in merged.splitlines() if "pfet_01v8_lvt" in line]
    assert len(native) == 3 and len(low) == 2
    assert native[0].split()[1:5] == ["vin", "gn", "vout", "vss"]
    assert native[0].endswith("mult=200 m=200")
    assert "w=30 l=0.5" in low[1] and "mult" not in low[1]
    assert "C0 vout vss 1.5f" in merged


@pytest.mark.parametrize("native, low", [(199, 200), (200, 201), (0, 200)])
def test_wrong_unit_count_fails(native, low):
    with pytest.raises(SystemExit):
        merge(extraction(native, low))
