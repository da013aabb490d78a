import pytest

from measure import clamp_loop, waveform

CELL = """* other cell
.subckt other a b
xpb amp rtop a a sg13_hv_pmos w=1u l=1u
.ends other
.subckt clamp_reference vin vss nbias vref vbn
xpa na vrf2 tail vin sg13_hv_pmos w=8u l=1u
xpb amp rtop tail vin sg13_hv_pmos
+ w=8u l=1u
xnf dm amp rtop vss sg13_hv_nmos w=40u l=1u ng=5
xr1 rtop r1 vss rppd w=1u l=57.5u b=0
.ends clamp_reference
"""


def test_feedback_gate_moves_to_sense():
    opened = clamp_loop.open_loop(CELL).splitlines()
    assert opened[0] == ".subckt clamp_reference_open vin vss nbias vref vbn rtop sense"
    assert "xpb amp sense tail vin sg13_hv_pmos w=8u l=1u" in opened
    # the follower and the resistor keep rtop
    assert "xnf dm amp rtop vss sg13_hv_nmos w=40u l=1u ng=5" in opened
    assert "xr1 rtop r1 vss rppd w=1u l=57.5u b=0" in opened
    assert opened[-1] == ".ends clamp_reference_open"


def test_stage_cell_opens():
    with open("cells/stage.sp") as handle:
        opened = clamp_loop.open_loop(handle.read())
    assert opened.count(" sense ") == 1


@pytest.mark.parametrize("text", [
    CELL.replace("clamp_reference", "clamp_ref"),
    CELL.replace("xpb amp rtop", "xpb amp r1"),
    CELL.replace("xnf dm amp rtop", "xpc amp rtop tail vin sg13_hv_pmos w=8u l=1u\nxnf dm amp rtop"),
    CELL.replace(".ends clamp_reference\n", ""),
    CELL.replace("xr1 rtop r1", "xr1 sense r1"),
])
def test_unexpected_cell_fails(text):
    with pytest.raises(waveform.WaveformError):
        clamp_loop.open_loop(text)


LOG = """rtop_dc_v = 5.92e-01
vbn_dc_v = 8.8e-01
dc_gain_db          =  3.3e+01
dc_gain_db = 3.3e+01
unity_gain_mhz = 1.139e+01
phase_margin_deg = 8.99e+01
"""


def test_figures_are_read_once():
    found = clamp_loop.figures(LOG.replace("dc_gain_db          =  3.3e+01\n", ""))
    assert found["phase_margin_deg"] == pytest.approx(89.9)
    assert found["unity_gain_mhz"] == pytest.approx(11.39)


@pytest.mark.parametrize("log", [
    LOG,
    LOG.replace("phase_margin_deg = 8.99e+01\n", ""),
    LOG.replace("8.99e+01", "nan"),
])
def test_duplicate_or_missing_figure_fails(log):
    with pytest.raises(waveform.WaveformError):
        clamp_loop.figures(log)
