import pytest

import seed


def test_node_voltages_drop_branch_currents_and_refuse_garbage():
    assert seed.node_voltages("a = 1.5\nvcc#branch = -2e-3\n") == {"a": 1.5}
    with pytest.raises(seed.SeedError):
        seed.node_voltages("a = 1.5\nnot a value\n")


def test_nodeset_lines_choose_by_state_where_states_differ():
    states = [{"bias": 0.9, "pd": 2.4}, {"bias": 0.9004, "pd": 2.6}, {"bias": 0.9, "pd": 2.5}]
    lines = seed.nodeset_lines(states)
    assert lines[0] == ".nodeset v(bias)=0.9"
    assert lines[1] == ".nodeset v(pd)={seed_state==0 ? 2.4 : (seed_state==1 ? 2.6 : (2.5))}"
    with pytest.raises(seed.SeedError):
        seed.nodeset_lines([{"a": 1.0}, {"b": 1.0}])


def test_nodes_inside_the_core_keep_one_value():
    states = [{"xdut.xcore.ci_p": 1.7, "xdut.xcore.ei1[0]": 1.1, "xdut.xcore.xq1.b": 2.4},
              {"xdut.xcore.ci_p": 1.8, "xdut.xcore.ei1[0]": 1.2, "xdut.xcore.xq1.b": 2.5}]
    lines = seed.nodeset_lines(states)
    assert lines[0] == ".nodeset v(xdut.xcore.ci_p)={seed_state==0 ? 1.7 : (1.8)}"
    assert lines[1] == ".nodeset v(xdut.xcore.ei1[0])=1.1"
    assert lines[2] == ".nodeset v(xdut.xcore.xq1.b)=2.4"
    block = seed.nodeset_lines([{"xcore.ei1[0]": 1.1}, {"xcore.ei1[0]": 1.3}], core="xcore.")
    assert block == [".nodeset v(xcore.ei1[0])=1.1"]
