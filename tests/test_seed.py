import pytest

import seed


def test_node_voltages_drop_branch_currents_and_refuse_garbage():
    assert seed.node_voltages("a = 1.5\nvcc#branch = -2e-3\n") == {"a": 1.5}
    with pytest.raises(seed.SeedError):
        seed.node_voltages("a = 1.5\nnot a value\n")


def test_blocks_hold_steady_nodes_per_corner_and_the_rest_per_state():
    typical = [{"bias": 0.9, "pd": 2.4}, {"bias": 0.9004, "pd": 2.6}]
    hot = [{"bias": 0.8, "pd": 2.2}, {"bias": 0.8, "pd": 2.3}]
    lines = seed.nodeset_blocks({0: typical, 2: hot})
    assert lines == [
        ".if (seed_corner == 0)", ".nodeset v(bias)=0.9", ".endif",
        ".if (seed_corner == 0 && seed_state == 0)", ".nodeset v(pd)=2.4", ".endif",
        ".if (seed_corner == 0 && seed_state == 1)", ".nodeset v(pd)=2.6", ".endif",
        ".if (seed_corner == 2)", ".nodeset v(bias)=0.8", ".endif",
        ".if (seed_corner == 2 && seed_state == 0)", ".nodeset v(pd)=2.2", ".endif",
        ".if (seed_corner == 2 && seed_state == 1)", ".nodeset v(pd)=2.3", ".endif",
    ]


def test_merge_keeps_the_first_cores_values_and_both_cores_nodes():
    extracted = [{"out": 2.0, "x5.t": 3.0}, {"out": 2.1, "x5.t": 0.1}]
    schematic = [{"out": 2.05, "xq[0].t": 2.9}, {"out": 2.15, "xq[0].t": 0.2}]
    merged = seed.merge(extracted, schematic)
    assert merged[0] == {"out": 2.0, "x5.t": 3.0, "xq[0].t": 2.9}
    assert merged[1] == {"out": 2.1, "x5.t": 0.1, "xq[0].t": 0.2}
    lines = seed.nodeset_blocks({0: merged})
    assert ".nodeset v(xq[0].t)=0.2" in lines
    with pytest.raises(seed.SeedError):
        seed.merge(extracted, schematic[:1])


def test_corners_put_typical_first_and_refuse_a_file_without_it(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "slow_hot"\nprocess = "ss"\nvdd = 3.135\ntemp = 85\nhbt = "wcs"\n'
                    '[[corner]]\nname = "typical"\nprocess = "tt"\nvdd = 3.3\ntemp = 25\n')
    corners = seed.read_corners(path)
    assert [corner["name"] for corner in corners] == ["typical", "slow_hot"]
    assert ".lib" in seed.libraries("/kit", corners[1])[0]
    assert any(line.endswith("hbt_wcs") for line in seed.libraries("/kit", corners[1]))
    assert any(line.endswith("dio_ss") for line in seed.libraries("/kit", corners[1]))
    control = seed.corner_control(corners)
    assert "abs(seed_vdd - 3.135) lt 1e-6" in control and "abs(seed_temp - (85)) lt 1e-6" in control
    assert "let seed_corner = 1" in control and "let seed_corner = 2" not in control
    path.write_text('[[corner]]\nname = "slow_hot"\nprocess = "ss"\nvdd = 3.135\ntemp = 85\n')
    with pytest.raises(seed.SeedError):
        seed.read_corners(path)
    path.write_text('[[corner]]\nname = "typical"\nvdd = \n')
    with pytest.raises(seed.SeedError):
        seed.read_corners(path)


def test_resistor_only_nodes_follow_includes(tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt leg a b gnd\nxr1 a mid gnd rsil w=1u l=2u\n"
                                         "xr2 mid b gnd rppd w=1u l=2u\n.ends\n")
    deck = f"title\n.include {tmp_path / 'cell.spice'}\nv1 in 0 1\nxleg in out 0 leg\nc1 out 0 1p\n.end\n"
    assert seed.resistor_only(deck, tmp_path) == {"xleg.mid"}
    with pytest.raises(seed.SeedError):
        seed.resistor_only("title\n.include $ROOT/missing.spice\n.end\n", tmp_path)


def test_extracted_cell_takes_the_interpolator_alone(tmp_path):
    path = tmp_path / "interpolator.spice"
    path.write_text("* extracted\n.subckt interpolator a b\nR1 a b 1\n.ends\n.subckt other c\n.ends\n")
    assert seed.extracted_cell(path) == ".subckt interpolator a b\nR1 a b 1\n.ends\n"
    path.write_text("* nothing\n")
    with pytest.raises(seed.SeedError):
        seed.extracted_cell(path)


def test_law_index_follows_the_nominal_states_i_first():
    assert seed.law_index("i", -7) == 16
    assert seed.law_index("i", 7) == 30
    assert seed.law_index("q", -7) == 31
    assert seed.law_index("q", 0) == 38
    for path, code in (("i", 8), ("q", -8), ("x", 0)):
        with pytest.raises(seed.SeedError):
            seed.law_index(path, code)


def test_law_blocks_leave_out_the_chains_steady_nodes():
    chains = {0: [{"bias": 0.9, "pd": 2.4}, {"bias": 0.9, "pd": 2.6}]}
    codes = [{"bias": 0.9, "pd": 2.0 + code / 10} for code in range(-7, 8)]
    laws = {"i": {0: codes}, "q": {0: list(reversed(codes))}}
    lines = seed.law_blocks(chains, laws)
    assert lines[:3] == [".if (seed_corner == 0 && seed_state == 16)", ".nodeset v(pd)=1.3", ".endif"]
    assert lines[-3:] == [".if (seed_corner == 0 && seed_state == 45)", ".nodeset v(pd)=1.3", ".endif"]
    assert lines[45:48] == [".if (seed_corner == 0 && seed_state == 31)", ".nodeset v(pd)=2.7", ".endif"]
    assert not any("bias" in line for line in lines)
    with pytest.raises(seed.SeedError):
        seed.law_blocks(chains, {"i": {0: codes[:14]}, "q": {0: codes}})


def test_extra_corners_keep_the_typical_supply_and_get_their_own_seed_corner():
    corners = [{"name": "typical", "process": "tt", "vdd": 3.3, "temp": 25},
               {"name": "slow_hot", "process": "ss", "vdd": 3.135, "temp": 85}]
    extra = seed.extra_corners(corners, [85])
    assert extra == [{"name": "typical_85c", "process": "tt", "vdd": 3.3, "temp": 85}]
    control = seed.corner_control(corners + extra)
    assert "abs(seed_vdd - 3.3) lt 1e-6" in control and "let seed_corner = 2" in control
    for temperatures in ([25], [85, 85]):
        with pytest.raises(seed.SeedError):
            seed.extra_corners(corners, temperatures)


def test_long_port_list_is_restored(tmp_path):
    print("seed: a leaf whose port list goes on over a continuation line")
    path = tmp_path / "cell.spice"
    path.write_text("** sch_path: cell.sch\n**.subckt cell a b c\n*+ d e\n*.ipin a\nR1 a b 1k\n**.ends\n.end\n")
    text = seed.cell_netlist(path)
    assert ".subckt cell a b c\n+ d e\n*.ipin a" in text
    assert ".ends" in text and "*+" not in text
