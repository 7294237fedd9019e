import os

import pytest

from arum import contact_routes, kits
from arum.contact_routes import RouteError

KIT = kits.get("sky130")
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "contacts")


def case(name):
    return os.path.join(CASES, name)


def test_values_with_suffixes():
    assert contact_routes.value("1k") == 1000
    assert contact_routes.value("1m") == pytest.approx(1e-3)
    assert contact_routes.value("2.5meg") == 2.5e6
    assert contact_routes.value("0.29") == 0.29
    with pytest.raises(RouteError):
        contact_routes.value("ohm")


def test_columns_of_a_network_by_hand():
    # the nfet source reaches vss through 30 + 2 ohm, its bulk branch is a dead end; the drains meet at t__j
    found = contact_routes.columns(contact_routes.read_network(case("star.spice")), KIT)
    assert found.keys() == {("n", "source", "end"), ("n", "drain", "end"), ("p", "source", "end"),
                            ("p", "drain", "end")}
    assert found[("n", "source", "end")] == [pytest.approx(32)]
    assert found[("n", "drain", "end")] == [pytest.approx(40)]
    assert found[("p", "drain", "end")] == [pytest.approx(100)]
    assert found[("p", "source", "end")] == [pytest.approx(200)]


def test_effective_resistance_of_joined_nodes():
    network = contact_routes.read_network(case("star.spice"))
    assert contact_routes.effective(network, ["t__n1", "t__p1"], ["t"]) == pytest.approx(7 + 40 * 100 / 140)
    assert contact_routes.branch(network, ["t__n1"], ["t__p1"], ["t"]) == pytest.approx(40)


def test_a_netlist_without_resistors_is_refused():
    with pytest.raises(RouteError, match="no RC extraction"):
        contact_routes.read_network(case("no_resistors.spice"))
    with pytest.raises(RouteError, match="cannot read"):
        contact_routes.read_network(case("missing.spice"))


def test_a_node_without_a_path_is_refused():
    network = contact_routes.read_network(case("star.spice"))
    with pytest.raises(RouteError, match="no resistor path"):
        contact_routes.effective(network, ["mid__x"], ["vss"])
