import re
from pathlib import Path

import pytest

import codes


def test_sign_magnitude_bits():
    assert codes.sign_magnitude(6) == (0, 1, 1, 0)
    assert codes.sign_magnitude(-3) == (1, 0, 1, 1)
    assert codes.sign_magnitude(0) == (0, 0, 0, 0)
    with pytest.raises(ValueError):
        codes.sign_magnitude(8)
    with pytest.raises(ValueError):
        codes.sign_magnitude(2.5)


def test_pins_of_state_five():
    # state 5 is (-3, 6)
    assert codes.pin_levels(-3, 6) == (1, 0, 1, 1, 0, 1, 1, 0)


def test_pwl_edges_fall_at_the_state_boundaries():
    lines = codes.pwl_sources(start=10e-9, step=1e-9, edge=50e-12, ramp=1e-9)
    assert len(lines) == 8
    sign = next(line for line in lines if line.startswith("vcode_i_sign "))
    # I turns negative at state 5 and back to a positive sign at state 12 (code 0)
    assert "1.5000e-08 0 1.5050e-08 {vdd}" in sign
    assert "2.2000e-08 {vdd} 2.2050e-08 0" in sign
    assert " dc 0 pwl(" in sign


def test_control_table_matches_the_python_table():
    from pathlib import Path
    text = (Path(__file__).parents[1] / "benches" / "state.ctl").read_text()
    rows = {}
    for line in text.splitlines():
        if line.startswith("compose table_"):
            name, values = line.split()[1], line.split("values")[1]
            rows[name] = [int(value.strip("()")) for value in values.split()]
    assert list(zip(rows["table_i"], rows["table_q"])) == [tuple(code) for code in codes.NOMINAL_CODES]


def test_function_deck_runs_to_the_last_state():
    deck = (Path(__file__).parents[1] / "benches" / "function.sp").read_text()
    stop = re.search(r"^tran \S+ (\S+)n", deck, re.M)
    assert stop, "the function deck has no transient"
    assert float(stop.group(1)) * 1e-9 == pytest.approx(codes.START_S + 16 * codes.STEP_S)
    assert codes.SETTLE_S < codes.STEP_S
