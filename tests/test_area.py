import pytest

import area


def test_octagon_known_answer_and_its_inverse():
    # 100 um outside, 90 um inside: d_avg 95 um, fill 10/190
    expected = 2.25 * 4e-7 * 3.141592653589793 * 95e-6 / (1 + 3.55 * 10 / 190)
    assert area.octagon_inductance(100.0) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(226.3e-12, rel=1e-3)
    assert area.octagon_diameter(expected) == pytest.approx(100.0, abs=1e-6)
    larger = area.octagon_diameter(2 * expected)
    assert 150.0 < larger < 200.0
    assert area.octagon_inductance(larger) == pytest.approx(2 * expected, rel=1e-9)
    with pytest.raises(area.AreaError):
        area.octagon_diameter(0.0)


def test_block_area_sums_its_devices(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text("**.subckt block a b\nXC1 a b cap_cmim w=10e-6 l=10e-6 m=1\n"
                    "XQ1 a b a b npn13G2 Nx=2\nXM1 a b a b sg13_hv_nmos w=4u l=1u ng=1 m=2\n**.ends\n")
    total, counts = area.block_area(path, unit_area_um2=500.0)
    assert total == pytest.approx(14 * 14 + 2 * 500 + 2 * 4 * 4 * 1)
    assert counts == {"cap_cmim": 1, "npn13g2": 1, "sg13_hv_nmos": 1}


def test_missing_or_unknown_input_fails(tmp_path):
    with pytest.raises(area.AreaError):
        area.block_area(tmp_path / "none.spice", 500.0)
    path = tmp_path / "odd.spice"
    path.write_text("XU1 a b mystery w=1u\n")
    with pytest.raises(area.AreaError):
        area.block_area(path, 500.0)
    path.write_text("XC1 a b cap_cmim w=ten l=1u\n")
    with pytest.raises(area.AreaError):
        area.block_area(path, 500.0)


def test_drawn_area_comes_from_the_report(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"figures": {"interpolator.area_um2": 58956.5}}')
    assert area.drawn_area(path) == 58956.5
    path.write_text('{"figures": {}}')
    with pytest.raises(area.AreaError):
        area.drawn_area(path)
    path.write_text("not json")
    with pytest.raises(area.AreaError):
        area.drawn_area(path)
