import numpy as np
import pytest

import bleed

CELLS = """
.subckt interpolator i_p i_n q_p q_n out_p out_n pd_ip pd_in pd_qp pd_qn tail_i tail_q bl_ip bl_in bl_qp bl_qn vcc gnd
x1 ci_p i_p e1 gnd npn13g2 nx=1
x2 ci_n i_n e2 gnd npn13g2 nx=1
x3 cq_p q_p e3 gnd npn13g2 nx=1
x4 cq_n q_n e4 gnd npn13g2 nx=1
x5 ti tail_i s5 gnd npn13g2 nx=1
x6 tq tail_q s6 gnd npn13g2 nx=1
x7 tail_i tail_i ri gnd npn13g2 nx=1
x8 out_p pd_ip e8 gnd npn13g2 nx=1
.ends
.subckt bleed mag2 mag1 mag0 vbp bl_p bl_n vcc gnd
XMSW2P bl_p mag2 m2p vcc sg13_hv_pmos w=56u l=0.4u ng=8 m=1
XMCS2P m2p vbp vcc vcc sg13_hv_pmos w=42u l=0.5u ng=8 m=1
XMSW1P bl_p mag1 m1p vcc sg13_hv_pmos w=28u l=0.4u ng=4 m=1
XMCS1P m1p vbp vcc vcc sg13_hv_pmos w=21u l=0.5u ng=4 m=1
XMSW0P bl_p mag0 m0p vcc sg13_hv_pmos w=14u l=0.4u ng=2 m=1
XMCS0P m0p vbp vcc vcc sg13_hv_pmos w=10.5u l=0.5u ng=2 m=1
XMSW2N bl_n mag2 m2n vcc sg13_hv_pmos w=56u l=0.4u ng=8 m=1
XMCS2N m2n vbp vcc vcc sg13_hv_pmos w=42u l=0.5u ng=8 m=1
XMSW1N bl_n mag1 m1n vcc sg13_hv_pmos w=28u l=0.4u ng=4 m=1
XMCS1N m1n vbp vcc vcc sg13_hv_pmos w=21u l=0.5u ng=4 m=1
XMSW0N bl_n mag0 m0n vcc sg13_hv_pmos w=14u l=0.4u ng=2 m=1
XMCS0N m0n vbp vcc vcc sg13_hv_pmos w=10.5u l=0.5u ng=2 m=1
.ends
"""


def test_devices_found_by_their_nets():
    devices = bleed.find_devices(CELLS)
    assert devices["input"]["ip"] == ["@q.xdut.xcore.x1.qnpn13g2[ic]"]
    assert devices["input"]["qn"] == ["@q.xdut.xcore.x4.qnpn13g2[ic]"]
    # the diode-connected reference is not a tail unit, and no quad unit is an input
    assert devices["tail"]["i"] == ["@q.xdut.xcore.x5.qnpn13g2[ic]"]
    weights = devices["bleed"]["qn"]
    assert sorted(weight["bit"] for weight in weights) == ["mag0", "mag1", "mag2"]
    mag2 = next(weight for weight in weights if weight["bit"] == "mag2")
    assert mag2["switch"] == "@n.xdut.xbleed_q.xmsw2n.nsg13_hv_pmos"
    assert mag2["source"] == "@n.xdut.xbleed_q.xmcs2n.nsg13_hv_pmos"


def test_a_switch_without_its_source_is_refused():
    with pytest.raises(bleed.CheckError):
        bleed.find_devices(CELLS.replace("XMCS1N m1n", "XMCS1N m9n"))


def test_settle_time_known_answer():
    time = np.linspace(0, 10e-9, 1001)
    wave = 1 - np.exp(-time / 1e-9)
    # 1 % is reached after ln(100) time constants
    assert bleed.settle_time(time, wave, 1.0, 0.01, 0.0) == pytest.approx(4.605e-9, abs=2e-11)
    assert bleed.settle_time(time, np.ones_like(time), 1.0, 0.01, 2e-9) == 0.0
    assert bleed.settle_time(time, wave, 2.0, 0.01, 0.0) == np.inf


def test_settle_time_counts_a_late_excursion():
    time = np.linspace(0, 1e-9, 101)
    wave = np.ones_like(time)
    wave[80] = 1.05
    assert bleed.settle_time(time, wave, 1.0, 0.01, 0.0) == pytest.approx(time[81])


def test_printed_values_and_a_garbled_file(tmp_path):
    path = tmp_path / "settled.txt"
    path.write_text("v(xdut.vbp) = 1.6425e+00\n@q.xdut.xcore.x1.qnpn13g2[ic] = 3.9e-04\n")
    values = bleed.read_printed(path)
    assert values["v(xdut.vbp)"] == pytest.approx(1.6425)
    assert values["@q.xdut.xcore.x1.qnpn13g2[ic]"] == pytest.approx(3.9e-4)
    path.write_text("Error: no such vector\n")
    with pytest.raises(bleed.CheckError):
        bleed.read_printed(path)


def test_tail_units_on_the_follower_base():
    print("bleed: tail units whose bases hang on the follower, not on the reference")
    cells = CELLS.replace("tail_i tail_q bl_ip", "tail_i tail_q tail_base_i tail_base_q bl_ip")
    cells = cells.replace("x5 ti tail_i s5", "x5 ti tail_base_i s5").replace("x6 tq tail_q s6", "x6 tq tail_base_q s6")
    cells = cells.replace("x7 tail_i tail_i ri", "x7 tail_i tail_base_i ri")
    devices = bleed.find_devices(cells)
    assert devices["tail"]["i"] == ["@q.xdut.xcore.x5.qnpn13g2[ic]"]
    assert devices["tail"]["q"] == ["@q.xdut.xcore.x6.qnpn13g2[ic]"]
