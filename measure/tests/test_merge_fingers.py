import pytest

from flow import merge_fingers

TINY = """* tiny, extracted
.subckt tiny a b y vdd vss
X0 y a vss vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.45u pre_layout=0
X1 vss a y vss sg13_hv_nmos ad=3p pd=8u as=5p ps=10u w=2u l=0.45u pre_layout=0
X2 y a vss vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.9u pre_layout=0
X3 y b vss vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.45u pre_layout=0
X4 y a vdd vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=4u l=0.4u pre_layout=0
X5 y a vdd vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=4u l=0.4u pre_layout=0
X6 y vss cap_cmim l=10u w=10u
C0 y vss 1.5e-15
C1 a y 2e-16
.ends tiny
"""


def devices(lines):
    found = {}
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[5].startswith("sg13_hv"):
            params = dict(word.split("=") for word in words[6:])
            found[tuple(words[1:6]) + (params["l"],)] = params
    return found


def test_parallel_fingers_become_one_device():
    merged = merge_fingers.merge(TINY.splitlines(keepends=True))
    found = devices(merged)
    assert len(found) == 4
    # X0 and X1 (drawn with drain and source swapped) join: vss is the drain after sorting
    nmos = found[("vss", "a", "y", "vss", "sg13_hv_nmos", "0.45u")]
    assert nmos["w"] == "4u" and nmos["ng"] == "2"
    # vss side: X0 source 2p, 6u and X1 drain 3p, 8u; y side: X0 drain 1p, 4u and X1 source 5p, 10u
    assert nmos["ad"] == "5p" and nmos["pd"] == "14u"
    assert nmos["as"] == "6p" and nmos["ps"] == "14u"
    pmos = found[("vdd", "a", "y", "vdd", "sg13_hv_pmos", "0.4u")]
    assert pmos["w"] == "8u" and pmos["ng"] == "2"
    assert pmos["ad"] == "4p" and pmos["as"] == "2p"


def test_other_length_or_gate_stays_apart():
    found = devices(merge_fingers.merge(TINY.splitlines(keepends=True)))
    assert found[("vss", "a", "y", "vss", "sg13_hv_nmos", "0.9u")]["w"] == "2u"
    assert found[("vss", "b", "y", "vss", "sg13_hv_nmos", "0.45u")]["ng"] == "1"


def test_every_capacitor_is_kept():
    merged = merge_fingers.merge(TINY.splitlines(keepends=True))
    assert [line for line in merged if line.startswith("C")] == ["C0 y vss 1.5e-15\n", "C1 a y 2e-16\n"]
    assert "X6 y vss cap_cmim l=10u w=10u\n" in merged
    assert merged[-1].startswith(".ends")


@pytest.mark.parametrize("garbled", [
    TINY.replace("w=2u l=0.9u", "l=0.9u"),
    TINY.replace("ad=1p pd=4u as=2p ps=6u w=2u l=0.45u", "ad=1p pd=4u as=2p ps=6u w=2x l=0.45u", 1),
    TINY.replace("pre_layout=0\nX1", "m=2\nX1"),
    TINY.replace(".ends tiny\n", ""),
    TINY.replace(".subckt tiny a b y vdd vss\n", ""),
    "",
])
def test_garbled_netlist_fails(garbled):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(garbled.splitlines(keepends=True))
