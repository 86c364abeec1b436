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


def full_netlist(extra=""):
    """Every reported net with 1 fF to vss, mlm 2 fF more to mlp."""
    lines = [f"C{index} {net} vss 1f" for index, net in enumerate(wiring.NETS)]
    return "\n".join(lines + ["C99 mlm mlp 2f", extra]) + "\n"


def test_sums_every_unit():
    found = wiring.capacitors(NETLIST)
    assert len(found) == 4
    assert sum(value for _, _, value in found) == pytest.approx(4.0)


def test_port_share(capsys):
    found = wiring.capacitors(NETLIST)
    assert wiring.net_wiring(found, "wl") == pytest.approx(3.0)
    assert wiring.net_wiring(found, "sl_0") == pytest.approx(1.5)


def test_inner_segments_printed(tmp_path, capsys):
    path = tmp_path / "pex.spice"
    path.write_text(full_netlist())
    assert wiring.main(["wiring.py", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["row_wiring_mlm_ff"]) == pytest.approx(3.0)
    assert float(printed["row_wiring_mlp_ff"]) == pytest.approx(3.0)
    assert float(printed["row_wiring_wl_ff"]) == pytest.approx(1.0)


def test_unlabelled_segment_fails(tmp_path, capsys):
    path = tmp_path / "pex.spice"
    path.write_text(full_netlist().replace("mlm ", "a_12_34# "))
    assert wiring.main(["wiring.py", str(path)]) == 1
    assert "mlm" in capsys.readouterr().err


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        wiring.capacitors("C0 a b 2.5x\n")


def test_missing_or_empty_netlist_fails(tmp_path):
    assert wiring.main(["wiring.py", str(tmp_path / "none.spice")]) == 1
    (tmp_path / "empty.spice").write_text(".subckt x a\n.ends\n")
    assert wiring.main(["wiring.py", str(tmp_path / "empty.spice")]) == 1
