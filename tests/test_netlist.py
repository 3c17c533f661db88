import pytest

from measure import netlist, noise
from measure.waves import WaveError

NETLIST = """* two levels
.subckt top a b vss
xinner a mid vss inner
xm1 b mid vss vss sg13_lv_nmos w=2u l=0.13u
C1 a b 2.5f
.ends top
.subckt inner in out vss
xm1 out in vss vss sg13_lv_pmos w=4u
+ l=0.5u m=2
c2 in local 1.2e-15 $ wire
.ends inner
"""


def write(tmp_path, text=NETLIST):
    path = tmp_path / "net.spice"
    path.write_text(text)
    return str(path)


def test_walk_names_paths_and_nets(tmp_path):
    devices, capacitors = netlist.flatten(write(tmp_path), "top")
    assert [(d.path, d.model, d.nets) for d in devices] == [
        ("xinner.xm1", "sg13_lv_pmos", ("mid", "a", "vss", "vss")),
        ("xm1", "sg13_lv_nmos", ("b", "mid", "vss", "vss"))]
    assert devices[0].parameters == {"w": "4u", "l": "0.5u", "m": "2"}
    assert capacitors == [("a", "xinner_local", pytest.approx(1.2e-15, rel=1e-6, abs=0)),
                          ("a", "b", pytest.approx(2.5e-15, rel=1e-6, abs=0))]


def test_transistor_keys_sort_drain_and_source(tmp_path):
    found = noise.transistors(write(tmp_path), "top")
    assert found["xinner.xm1"] == ("sg13_lv_pmos", "a", ("mid", "vss"), "vss")
    assert found["xm1"] == ("sg13_lv_nmos", "mid", ("b", "vss"), "vss")


def test_numbers_with_scale_suffixes():
    assert netlist.number("9.95u") == pytest.approx(9.95e-6)
    assert netlist.number("2.4e-15") == pytest.approx(2.4e-15, rel=1e-6, abs=0)
    assert netlist.number("100meg") == pytest.approx(1e8)
    assert netlist.number("6.63756f") == pytest.approx(6.63756e-15, rel=1e-6, abs=0)
    with pytest.raises(netlist.NetlistError):
        netlist.number("u9")


@pytest.mark.parametrize("old, new", [
    ("xinner a mid vss inner", "xinner a mid inner"),   # a port left out
    ("C1 a b 2.5f", "C1 a b"),                          # no value
    ("C1 a b 2.5f", "C1 a b two"),                      # not a number
])
def test_garbled_netlist_fails(tmp_path, old, new):
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(write(tmp_path, NETLIST.replace(old, new)), "top")


def test_missing_file_or_subcircuit_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no subcircuit"):
        netlist.flatten(write(tmp_path), "core")
    with pytest.raises(WaveError, match="cannot read"):
        netlist.flatten(str(tmp_path / "none.spice"), "top")
