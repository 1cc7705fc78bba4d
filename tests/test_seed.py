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
