import pytest

from layout import wiring

NETLIST = """* NGSPICE file created from match_row.ext
.subckt match_row wl sl_0
X0 a b c d sg13_lv_nmos w=0.3u l=0.13u
C0 wl a_1# 2.5f
C1 sl_0 wl 500a
C2 a_1# a_2# 0
C3 sl_0 vss 0.001p
.ends
"""


def test_sums_every_unit():
    found = wiring.capacitors(NETLIST)
    assert len(found) == 4
    assert sum(value for _, _, value in found) == pytest.approx(4.0)


def test_port_share(capsys):
    found = wiring.capacitors(NETLIST)
    assert sum(value for a, b, value in found if "wl" in (a, b)) == pytest.approx(3.0)
    assert sum(value for a, b, value in found if "sl_0" in (a, b)) == pytest.approx(1.5)


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        wiring.capacitors("C0 a b 2.5x\n")


def test_missing_or_empty_netlist_fails(tmp_path):
    assert wiring.main(["wiring.py", str(tmp_path / "none.spice")]) == 1
    (tmp_path / "empty.spice").write_text(".subckt x a\n.ends\n")
    assert wiring.main(["wiring.py", str(tmp_path / "empty.spice")]) == 1
