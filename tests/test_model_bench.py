import shutil

import numpy as np
import pytest

from measure import cases, golden, model_bench
from measure.characterise import parameter_file
from measure.model_bench import BenchError, check_results, model_window, preset_words, short_case
from measure.search_post import Search

needs_icarus = pytest.mark.skipif(not (shutil.which("iverilog") and shutil.which("vvp")), reason="Icarus not installed")


def model_parameters(**changes):
    """A complete parameter set of plausible values, any entry replaced by name."""
    shared = {"vdd_v": 1.2, "e_searchline_fj": 5.0, "e_key_fj": 1.5, "e_pch_pre_line_fj": 20.0,
              "e_pch_main_line_fj": 18.0, "e_sl_en_pre_line_fj": 30.0, "e_sl_en_main_line_fj": 25.0,
              "e_searchline_fall_fj": 0.5, "e_pch_pre_line_fall_fj": 4.0, "e_pch_main_line_fall_fj": 2.0,
              "e_sl_en_pre_line_fall_fj": 3.0, "e_sl_en_main_line_fall_fj": 3.5, "e_lp_line_fall_fj": 5.0,
              "e_lp_line_fj": 15.0, "p_leak_uw": 2.0, "lp_gate_pre_match": 1.0, "lp_gate_pre_miss": 0.0,
              "t_pre_precharge_ps": 150.0, "t_main_precharge_ps": 180.0}
    by_mode = {"e_pre_precharge_fj": 4.0, "e_main_precharge_fj": 6.0, "e_main_gate_fj": 0.8,
               "e_pre_evaluate_fj": 0.3, "e_main_evaluate_fj": 0.5, "e_pre_release_fj": 0.2, "e_main_release_fj": 0.4,
               "e_match_rise_fj": 2.0, "e_match_fall_fj": 2.2}
    shared.update({name: value for name, value in changes.items() if name in shared})
    by_mode.update({name: value for name, value in changes.items() if name in by_mode})
    parameters = [(name, "any", 0, value) for name, value in shared.items()]
    for mode in ("fast", "lp"):
        parameters += [(name, mode, 0, value) for name, value in by_mode.items()]
        parameters += [("e_pre_discharge_fj", mode, k, 3.0 + 0.2 * k) for k in range(1, 4)]
        parameters += [("e_main_discharge_fj", mode, k, 5.0 + 0.2 * k) for k in range(1, 10)]
    parameters += [("t_pre_evaluate_ps", "any", k, 50.0 + 200.0 / k) for k in range(1, 4)]
    parameters += [("t_main_evaluate_ps", "any", k, 60.0 + 300.0 / k) for k in range(1, 10)]
    return parameters


def write_parameters(path, parameters):
    path.write_text(parameter_file(parameters, "tt", {}))
    return path


def table_of(text):
    return golden.replay(cases.parse(text))[1]


# short sequence of the search bench

def test_short_case_keeps_the_first_fast_and_low_power_groups():
    full = cases.read(model_bench.CASE_FILE)
    short = short_case(full)
    groups = full.groups()
    assert [c.op for c in short.commands if c.op in ("write", "clear", "clock")] == []
    fast = [c.key for c in groups[0]]
    low_power = [c.key for c in groups[1]]
    assert len(fast) == 8 and len(low_power) == 8

    modes = []
    lp = False
    for command in short.commands:
        if command.op == "mode":
            lp = command.lp
        elif command.op == "search":
            modes.append(("lp" if lp else "fast", command.key))
    assert modes == [("fast", key) for key in fast] + [("lp", key) for key in low_power]
    assert [c.group for c in short.searches] == [0] * 8 + [1] * 8


def test_short_case_drops_a_third_group_without_a_clock_command():
    full = cases.parse("write 0 000000000000\nmode fast\nsearch 000000000001\nmode lp\nsearch 000000000010\n"
                       "mode fast\nsearch 000000000100\nsearch 000000001000\n")
    assert [c.key for c in short_case(full).searches] == ["000000000001", "000000000010"]


# latch presets

def preset_text():
    return "write 0 1x0000000001\nwrite 1 0110xxxxxxxx\n" + "".join(f"clear {w}\n" for w in range(2, 16))


def test_preset_words_give_d1_then_d0_from_bit_11():
    lines = preset_words(table_of(preset_text())).splitlines()
    assert len(lines) == cases.WORDS
    assert lines[0] == "801 3fe"
    assert lines[1] == "600 900"
    # a cleared word holds (1,1) on the pre-search bits and (0,0) on the others
    assert lines[2:] == ["e00 e00"] * 14


def test_preset_words_refuse_an_unwritten_word():
    table = table_of("write 0 1x0000000001\nclear 1\n")
    with pytest.raises(BenchError):
        preset_words(table)


def test_preset_table_sets_each_latch_to_its_written_value():
    table = table_of("write 3 1x0000000001\n")
    text = model_bench.preset_table(table, True)
    assert "v(xdut.xr3.xc11_d1)={vdd}" in text and "v(xdut.xr3.xc11_d0)=0" in text
    assert "v(xdut.xr3.xc10_d1)=0" in text and "v(xdut.xr3.xc10_d0)=0" in text
    assert "v(xdut.xr3.xc0_d1)={vdd}" in text and "v(xdut.xr3.xc0_d0)=0" in text
    assert "xr0.xc11_d1)=" not in text.split("* latch nodes")[0]


# energy windows of the model trace

def trace(times, energies):
    return np.column_stack([np.array(times, dtype=float), np.array(energies, dtype=float)])


def test_model_window_takes_the_difference_of_two_samples():
    table = trace([25, 2525, 5025, 7525], [0.5, 10.0, 25.0, 45.0])
    assert model_window(table, 2525, 7525) == pytest.approx(35.0)
    assert model_window(table, 25, 2525) == pytest.approx(9.5)
    assert model_window(table, 5025, 7525) == pytest.approx(20.0)


@pytest.mark.parametrize("start, end", [(1000, 7525), (2525, 6000), (2525, 9000), (2530, 7525)])
def test_model_window_refuses_a_time_that_is_not_sampled(start, end):
    table = trace([25, 2525, 5025, 7525], [0.5, 10.0, 25.0, 45.0])
    with pytest.raises(BenchError):
        model_window(table, start, end)


def test_model_window_refuses_a_late_time_a_few_ps_off():
    times = np.arange(25, 1_200_025, 2500)
    table = trace(times, 0.1 * times)
    assert model_window(table, 1_000_025, 1_002_525) == pytest.approx(250.0)
    with pytest.raises(BenchError):
        model_window(table, 1_000_030, 1_002_525)


# transistor deck

def test_transistor_deck_substitutes_every_target(tmp_path):
    model_bench.transistor_deck(tmp_path, "/kit/header.sp", "/run/netlist.sp", "/run/cosim.vvp",
                                "/run/short_ic.sp", 90000)
    text = (tmp_path / "array.sp").read_text()
    assert ".include /kit/header.sp\n.include /run/netlist.sp\n" in text
    assert f".include {model_bench.ROOT / 'spice/tcam16x12.sp'}\n" in text
    assert ".include /run/short_ic.sp\n" in text
    assert ".param tw=2.5n tsw=1u tstop=9.0000e-08\n" in text
    assert '"/run/cosim.vvp"' in text
    for stale in ("../spice/", "../build/", "$ROOT", ".param vdd=1.2", "tstop=237n", "tw=65n"):
        assert stale not in text


@pytest.mark.parametrize("target", [".include ../spice/match_row.sp", ".include ../spice/tcam16x12.sp",
                                    ".include ../build/cases/search_ic.sp", ".param vdd=1.2",
                                    ".param tw=65n tsw=195n tstop=237n", "$ROOT/build/cosim/tcam_cosim.vvp"])
def test_transistor_deck_fails_on_a_missing_target(tmp_path, monkeypatch, target):
    deck = tmp_path / "search.sp"
    deck.write_text(model_bench.SEARCH_DECK.read_text().replace(target, "* removed"))
    monkeypatch.setattr(model_bench, "SEARCH_DECK", deck)
    with pytest.raises(BenchError):
        model_bench.transistor_deck(tmp_path, "h.sp", "n.sp", "c.vvp", "ic.sp", 90000)
    assert not (tmp_path / "array.sp").exists()


# result check

def test_check_results_flags_each_wrong_field():
    table = table_of("write 0 101101100111\nwrite 1 1011xxxxxxxx\n" + "".join(f"clear {w}\n" for w in range(2, 16)))
    key = "101101100111"

    def search(index, result, search_key=key):
        return Search(index, 0, "fast", 1000 * index, search_key, result=result)

    assert check_results([search(0, (0, 1, 0, 0x0003)), search(1, (0, 0, 0, 0x0000), "000000000000")], table, "m") == []
    wrong = [search(0, (0, 1, 0, 0x0001)), search(1, (0, 0, 0, 0x0003)), search(2, (0, 1, 1, 0x0003)),
             search(3, (0, 1, 0, 0x0000), "000000000000")]
    problems = check_results(wrong, table, "model")
    assert len(problems) == 4
    assert all(problem.startswith("model search") for problem in problems)


# the model in Icarus

TINY_CASE = ("write 0 101101100111\nwrite 1 0110xxxxxxxx\n" + "".join(f"clear {w}\n" for w in range(2, 16))
             + "mode fast\nsearch 101101100111\nsearch 011011111111\n"
             + "mode lp\nsearch 101101100111\nsearch 000000000000\n")


def run_tiny(folder, parameters, text=TINY_CASE, preset=None):
    folder.mkdir(parents=True, exist_ok=True)
    case = cases.parse(text)
    (folder / "case.hex").write_text(cases.command_memory(case, "a test case"))
    params = write_parameters(folder / "tt.params", parameters)
    return model_bench.run_model(folder / "model", params, folder / "case.hex", 1e9, preset)


@needs_icarus
def test_model_gives_the_golden_results_and_a_rising_energy(tmp_path):
    log, energy = run_tiny(tmp_path, model_parameters())
    assert [s.mode for s in log] == ["fast", "fast", "lp", "lp"]
    assert check_results(log, table_of(TINY_CASE), "model") == []
    assert [s.result[1:] for s in log] == [(1, 0, 0x0001), (1, 1, 0x0002), (1, 0, 0x0001), (0, 0, 0x0000)]
    assert np.all(np.diff(energy[:, 1]) >= 0)
    for search in log:
        assert model_window(energy, search.start_ps, search.end_ps) > 0


@needs_icarus
def test_doubled_searchline_energy_adds_twelve_lines_per_search(tmp_path):
    base_log, base = run_tiny(tmp_path / "base", model_parameters(e_searchline_fj=5.0))
    double_log, double = run_tiny(tmp_path / "double", model_parameters(e_searchline_fj=10.0))
    assert [(s.start_ps, s.end_ps) for s in base_log] == [(s.start_ps, s.end_ps) for s in double_log]
    for search in base_log:
        added = model_window(double, search.start_ps, search.end_ps) - model_window(base, search.start_ps, search.end_ps)
        assert added == pytest.approx(12 * 5.0, abs=1e-3), search.index


@needs_icarus
def test_model_searches_a_preset_table_without_writes(tmp_path):
    text = "mode fast\nsearch 101101100111\nsearch 011011111111\nmode lp\nsearch 011000000000\n"
    table = table_of(TINY_CASE)
    log, _ = run_tiny(tmp_path, model_parameters(), text, preset=table)
    assert (tmp_path / "model/preset.txt").read_text() == preset_words(table)
    assert check_results(log, table, "model") == []
    assert [s.result[3] for s in log] == [0x0001, 0x0002, 0x0002]


@needs_icarus
@pytest.mark.parametrize("dropped", ["e_key_fj", "e_main_gate_fj"])
def test_model_stops_on_a_missing_parameter(tmp_path, dropped):
    parameters = [p for p in model_parameters() if not (p[0] == dropped and p[1] in ("any", "lp"))]
    with pytest.raises(BenchError, match="lacks"):
        run_tiny(tmp_path, parameters)


@needs_icarus
def test_model_stops_on_a_negative_precharge_energy_but_takes_a_negative_evaluation_share(tmp_path):
    with pytest.raises(BenchError, match="negative energies"):
        run_tiny(tmp_path / "precharge", model_parameters(e_main_precharge_fj=-6.0))
    log, _ = run_tiny(tmp_path / "evaluate", model_parameters(e_main_evaluate_fj=-0.5))
    assert len(log) > 0


@needs_icarus
def test_model_stops_on_an_unknown_parameter(tmp_path):
    with pytest.raises(BenchError, match="unknown parameter"):
        run_tiny(tmp_path, model_parameters() + [("e_spare_fj", "any", 0, 1.0)])


@needs_icarus
def test_searchline_fall_share_moves_to_the_window_of_the_enable_fall(tmp_path):
    # A fast search's enables fall as the next search starts, so the first search loses the
    # fall share and the search that holds the idle cycle before the mode change gains it.
    rise_only_log, rise_only = run_tiny(tmp_path / "rise", model_parameters(e_searchline_fall_fj=0.0))
    split_log, split = run_tiny(tmp_path / "split", model_parameters(e_searchline_fall_fj=2.0))
    moved = [model_window(split, s.start_ps, s.end_ps) - model_window(rise_only, s.start_ps, s.end_ps)
             for s in split_log]
    assert moved[0] == pytest.approx(-12 * 2.0, abs=1e-3)
    assert moved[1] == pytest.approx(12 * 2.0, abs=1e-3)
    assert rise_only[-1, 1] == pytest.approx(split[-1, 1], abs=1e-3)


@needs_icarus
@pytest.mark.parametrize("name, pulse, fall", [("e_searchline", 5.0, 6.0), ("e_pch_main_line", 18.0, -1.0),
                                              ("e_lp_line", 15.0, 16.0)])
def test_model_stops_on_an_edge_share_outside_its_pulse(tmp_path, name, pulse, fall):
    with pytest.raises(BenchError, match="negative energies"):
        run_tiny(tmp_path, model_parameters(**{f"{name}_fj": pulse, f"{name}_fall_fj": fall}))


@needs_icarus
def test_preset_run_starts_with_every_main_segment_charged(tmp_path):
    text = "mode fast\nsearch 101101100111\nsearch 011011111111\n"
    table = table_of(TINY_CASE)
    cheap_log, cheap = run_tiny(tmp_path / "cheap", model_parameters(e_main_precharge_fj=6.0), text, preset=table)
    dear_log, dear = run_tiny(tmp_path / "dear", model_parameters(e_main_precharge_fj=16.0), text, preset=table)
    first = cheap_log[0]
    assert model_window(dear, first.start_ps, first.end_ps) == pytest.approx(
        model_window(cheap, first.start_ps, first.end_ps), abs=1e-3)
    # of the main segments only word 1's falls in the first search, on its bit 8
    second = cheap_log[1]
    assert model_window(dear, second.start_ps, second.end_ps) - model_window(cheap, second.start_ps, second.end_ps) \
        == pytest.approx(10.0, abs=1e-3)


# per-search table rows

def test_search_row_gives_the_signed_error_of_the_model():
    search = Search(3, 0, "fast", 22536, "011010101010")
    assert model_bench.search_row("tt", search, 2000.0, 2100.0) == "| tt | 3 | fast | 011010101010 | 2000.0 | 2100.0 | +5.00 |"
    assert model_bench.search_row("ss_cold", search, 2100.0, 2000.0).endswith("| 2100.0 | 2000.0 | -4.76 |")


@pytest.mark.parametrize("array_fj", [0.0, -12.0, float("nan")])
def test_search_row_refuses_an_array_energy_that_is_not_drawn(array_fj):
    with pytest.raises(BenchError):
        model_bench.search_row("tt", Search(0, 0, "lp", 50036, "010011101001"), array_fj, 1200.0)


@needs_icarus
def test_release_share_is_booked_as_the_main_enable_falls(tmp_path):
    quiet_log, quiet = run_tiny(tmp_path / "quiet", model_parameters(e_main_release_fj=0.0))
    _, released = run_tiny(tmp_path / "released", model_parameters(e_main_release_fj=2.0))
    first = quiet_log[0]
    assert model_window(released, first.start_ps, first.end_ps) == pytest.approx(
        model_window(quiet, first.start_ps, first.end_ps), abs=1e-3)
    assert released[-1, 1] - quiet[-1, 1] == pytest.approx(16 * 2.0 * len(quiet_log), abs=1e-3)


@needs_icarus
def test_mode_line_rise_share_is_booked_where_low_power_mode_starts(tmp_path):
    even_log, even = run_tiny(tmp_path / "even", model_parameters(e_lp_line_fj=15.0, e_lp_line_fall_fj=7.5))
    _, rising = run_tiny(tmp_path / "rising", model_parameters(e_lp_line_fj=15.0, e_lp_line_fall_fj=0.0))
    last_fast, first_lp = even_log[1], even_log[2]
    moved = [model_window(rising, s.start_ps, s.end_ps) - model_window(even, s.start_ps, s.end_ps)
             for s in (last_fast, first_lp)]
    assert sum(moved) == pytest.approx(7.5, abs=1e-3)
