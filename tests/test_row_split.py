import pytest

from measure import row_split

ROW = """.subckt match_row mlp mlm vdd vss
X1 mlp pch_pre_b vdd vdd sg13_lv_pmos w=0.2u l=0.13u
X2 mlm xpch_pch_main_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u
X3 vdd mlp_miss xpch_gate_lp vdd sg13_lv_pmos w=0.15u l=0.13u
X4 xpch_gate_lp mlp_miss xpch_lp_stack vss sg13_lv_nmos w=0.15u l=0.13u
X5 vdd xpch_gate_lp xpch_pch_main_b vdd sg13_lv_pmos w=0.15u l=0.13u
X6 mlp_miss mlp vdd vdd sg13_lv_pmos w=0.6u l=0.13u
X7 xsp_keep vss vdd vdd sg13_lv_pmos w=0.15u l=0.87u
X8 mlm_miss mlm vdd vdd sg13_lv_pmos w=0.6u l=0.13u
X9 match_stack mlp_miss vdd vdd sg13_lv_pmos w=0.3u l=0.13u
X10 vdd xc10_d1b xc10_d1 vdd sg13_lv_pmos w=0.15u l=0.2u
X11 xc4_d0 xc4_d0b vdd vdd sg13_lv_pmos w=0.15u l=0.2u
X12 vss xc4_d0 xc4_d0b vss sg13_lv_nmos w=0.3u l=0.13u
C1 mlp vdd 0.2f
.ends
"""

GROUPS = {"X1": "pre_precharge", "X2": "main_precharge", "X3": "lp_gate", "X5": "main_gate", "X6": "pre_sense",
          "X7": "pre_sense", "X8": "main_sense", "X9": "match_gate", "X10": "cells_pre", "X11": "cells_main",
          "C1": "row_rest"}


def test_every_supply_moves_to_its_group():
    text, counts = row_split.split_row(ROW)
    lines = {line.split()[0]: line for line in text.splitlines() if line and line[0] in "XC"}
    for name, group in GROUPS.items():
        words = lines[name].split()
        assert "vdd" not in words
        assert f"vdd_{group}" in words
    assert "vdd_" not in lines["X4"] and "vdd_" not in lines["X12"]
    assert counts["pre_sense"] == 2


def test_a_group_with_no_device_stops_the_run():
    with pytest.raises(row_split.SplitError, match="match_gate"):
        row_split.split_row(ROW.replace("X9 match_stack mlp_miss vdd vdd", "X9 other mlp_miss vdd vdd"))
