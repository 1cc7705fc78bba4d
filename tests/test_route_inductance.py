import pytest

import route_inductance

NAMES = list(route_inductance.ROUTES)


def log(lengths=None):
    lines = []
    for core in "IQ":
        for name in NAMES:
            values = (lengths or {}).get(name, [10.0] * 16)
            lines.append(f"layout: {core} {name:38s}{len(values):3d} routes, x")
            lines.append("layout:     " + " ".join(f"{value:.1f}" for value in values))
    return "\n".join(lines) + "\n"


NETLIST = """**.subckt interpolator i_p i_n
XQI1[0] out_p pd_ip ei1[0] gnd npn13G2 Nx=1
XRI1[0] ei1[0] ci_p gnd rsil w=1u l=0.5u m=1 b=0
XQIIN1[0] ci_p i_p ei_p[0] gnd npn13G2 Nx=1
XQIIN1[1] ci_p i_p ei_p[1] gnd npn13G2 Nx=1
XRIDEG1[1] ei_p[1] ti gnd rsil w=1u l=21.8u m=1 b=0
**.ends
"""


def test_routes_are_read_per_core_and_kind():
    pair_base = [15.0 + 5 * k for k in range(16)]
    routes = route_inductance.read_routes(log({"input-pair base to its port": pair_base}))
    assert routes[("Q", "pair_base")] == pair_base
    assert routes[("I", "quad_emitter")] == [10.0] * 16


def test_inductors_follow_the_lengths():
    pair_base = [15.0 + 5 * k for k in range(16)]
    pair_emitter = [float(k) for k in range(1, 17)]
    routes = route_inductance.read_routes(log({"input-pair base to its port": pair_base,
                                               "input-pair emitter to the tail": pair_emitter}))
    text = route_inductance.with_inductance(NETLIST, routes, 2.0)
    # base trunk of side 0: taps at 15 and 25 um, so 30 pH then 20 pH at 2 pH/um
    assert "lroute_trunki0_0 i_p i_p_tap0_0 30.000p" in text
    assert "lroute_trunki0_1 i_p_tap0_0 i_p_tap0_1 20.000p" in text
    assert "XQIIN1[1] ci_p i_p_tap0_1 ei_p[1]" in text
    # unit 1 of side 0 takes the third emitter length, 3 um
    assert "lroute_eideg1_1 ti_route_ideg1_1 ti 6.000p" in text
    assert text.index("lroute_") < text.index("**.ends")


def test_missing_or_garbled_lengths_fail():
    with pytest.raises(route_inductance.RouteError):
        route_inductance.read_routes(log().replace("layout: Q quad base to its trunk", "layout: Q other"))
    garbled = log().replace("layout:     10.0 10.0", "layout:     ten 10.0", 1)
    with pytest.raises(route_inductance.RouteError):
        route_inductance.read_routes(garbled)
    with pytest.raises(route_inductance.RouteError):
        route_inductance.with_inductance("**.subckt x a\n**.ends\n", route_inductance.read_routes(log()), 1.0)


def test_a_group_alone_keeps_the_other_routes_at_one_femtohenry():
    routes = route_inductance.read_routes(log())
    text = route_inductance.with_inductance(NETLIST, routes, 1.0, group="trunk")
    assert "lroute_trunki0_0 i_p i_p_tap0_0 10.000p" in text
    assert "lroute_eideg1_1 ti_route_ideg1_1 ti 0.001p" in text
