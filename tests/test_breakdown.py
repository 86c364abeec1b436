import pytest

from measure import breakdown
from tests.test_search_post import FAST_CURRENT, LP_CURRENT, FAST_250_CURRENT, VDD, make_run

SHARES = {"sl_drivers": 0.5, "ctrl_pch_main": 0.3, "cell_latches": 0.2}


def write_split(run_dir, shares=SHARES, groups=breakdown.GROUPS):
    points = [(0, FAST_CURRENT), (172.5e-9 - 1e-15, FAST_CURRENT), (172.5e-9, LP_CURRENT), (252.5e-9, LP_CURRENT),
              (259e-9, FAST_250_CURRENT), (300e-9, FAST_250_CURRENT)]
    names = ["time", "v(vdd)", "i(vmeas_core)"] + [f"i(vbd_{g})" for g in groups]
    rows = [" ".join(names)]
    for t, i in points:
        rows.append(" ".join([f"{t:.9e}", f"{VDD}", f"{i:.9e}"] + [f"{i * shares.get(g, 0):.9e}" for g in groups]))
    (run_dir / "breakdown.txt").write_text("\n".join(rows) + "\n")


def test_group_energies_follow_their_shares(tmp_path):
    make_run(tmp_path)
    write_split(tmp_path)
    result, _, figures = breakdown.tabulate(tmp_path)
    # 1.275 pJ a fast search and 0.84 pJ a low-power one, as in the search post tests
    assert result[("i(vbd_sl_drivers)", "fast")] == pytest.approx(637.5, abs=0.1)
    assert result[("i(vbd_ctrl_pch_main)", "fast")] == pytest.approx(382.5, abs=0.1)
    assert result[("i(vbd_cell_latches)", "lp")] == pytest.approx(168.0, abs=0.1)
    assert result[("i(vbd_ctrl_lp)", "fast")] == 0
    assert figures["correct_searches"] == "15"


def test_groups_that_miss_part_of_the_supply_fail(tmp_path):
    make_run(tmp_path)
    write_split(tmp_path, {"sl_drivers": 0.5, "ctrl_pch_main": 0.3})
    with pytest.raises(breakdown.BreakdownError, match="on no group"):
        breakdown.tabulate(tmp_path)


def test_missing_or_short_split_file_fails(tmp_path):
    make_run(tmp_path)
    with pytest.raises(breakdown.BreakdownError):
        breakdown.tabulate(tmp_path)
    write_split(tmp_path)
    path = tmp_path / "breakdown.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:3]) + "\n")
    with pytest.raises(breakdown.BreakdownError):
        breakdown.tabulate(tmp_path)


def test_only_the_listed_instances_move():
    text = ("xsl0 key_0 sl_en sl_0 slb_0 vdd vss sl_driver\n"
            "xother a b vdd vss sl_driver $ vdd stays\n"
            "xwd0 we_line wd1_0 wd0_0 bl1_0\n+ bl1b_0 bl0_0 bl0b_0 vdd vss write_driver\n"
            "cw_sl_0 sl_0 vss 9.6f\n")
    used = set()
    moved = breakdown.move_supplies(text, "tcam16x12", used).splitlines()
    assert moved[0] == "xsl0 key_0 sl_en sl_0 slb_0 vdd_sl_drivers vss sl_driver"
    assert moved[1] == "xother a b vdd vss sl_driver $ vdd stays"
    assert moved[2].split()[-3] == "vdd_write_drivers"
    assert moved[3] == "cw_sl_0 sl_0 vss 9.6f"
    assert ("tcam16x12", r"xsl\d+") in used


def test_drawn_row_is_one_group(tmp_path):
    make_run(tmp_path)
    write_split(tmp_path, {"sl_drivers": 0.6, "rows": 0.4}, breakdown.groups("drawn"))
    result, _, _ = breakdown.tabulate(tmp_path, "drawn")
    assert result[("i(vbd_rows)", "fast")] == pytest.approx(510.0, abs=0.1)
    with pytest.raises(breakdown.BreakdownError, match="no column"):
        breakdown.tabulate(tmp_path, "schematic")


def test_schematic_deck_presets_schematic_latches():
    files = breakdown.make_deck("tt", breakdown.DEFAULT_OPTIONS, "schematic")
    assert ".include search_ic.sp" in files["run.sp"].splitlines()
    assert "build/cases" not in files["run.sp"]
    assert "v(xdut.xr0.xc11.d1)" in files["search_ic.sp"]
    assert "xc11_d1" not in files["search_ic.sp"]
    assert ".param row_flat=0" in files["search_ic.sp"]


def test_drawn_deck_moves_every_row_element(tmp_path, monkeypatch):
    extracted = tmp_path / "match_row.spice"
    extracted.write_text(".subckt match_row wl sl_0 match vdd vss\n"
                         "X0 mlm mlm_miss vdd vdd sg13_lv_pmos w=0.15u l=1u\n"
                         "X1 vss xc0_d0b xc0_d0 vss sg13_lv_nmos w=0.3u l=0.13u\n"
                         "Cw4 sl_0 vdd 5.425e-17\n"
                         "Cw5 sl_0 vss 1.5e-16\n"
                         ".ends match_row\n")
    monkeypatch.setattr(breakdown, "EXTRACTED", extracted)
    monkeypatch.setattr(breakdown, "LAYOUT", tmp_path / "match_row.gds")
    files = breakdown.make_deck("tt", breakdown.DEFAULT_OPTIONS, "drawn")
    cells = files["cells.spice"].splitlines()
    assert ".subckt match_row wl sl_0 match vdd vss" in cells
    assert "X0 mlm mlm_miss vdd_rows vdd_rows sg13_lv_pmos w=0.15u l=1u" in cells
    assert "Cw4 sl_0 vdd_rows 5.425e-17" in cells
    assert "Cw5 sl_0 vss 1.5e-16" in cells
    assert any(line.startswith("xsl0 ") and "vdd_sl_drivers" in line for line in cells)
    assert "vbd_rows vdd vdd_rows 0" in files["run.sp"].splitlines()
    assert "v(xdut.xr0.xc11_d1)" in files["search_ic.sp"]
    assert ".param row_flat=1" in files["search_ic.sp"]


def test_drawn_deck_needs_a_current_extraction(tmp_path, monkeypatch):
    monkeypatch.setattr(breakdown, "EXTRACTED", tmp_path / "match_row.spice")
    with pytest.raises(breakdown.BreakdownError, match="signoff extract"):
        breakdown.make_deck("tt", breakdown.DEFAULT_OPTIONS, "drawn")
    (tmp_path / "match_row.spice").write_text(".subckt match_row vdd vss\nX0 a b vss vss sg13_lv_nmos\n.ends\n")
    with pytest.raises(breakdown.BreakdownError, match="on vdd"):
        breakdown.make_deck("tt", breakdown.DEFAULT_OPTIONS, "drawn")
