import math
import re

import numpy as np
import pytest

from measure import characterise
from measure.characterise import (CharacteriseError, PHASE, START, SUPPLIES, WINDOW_SHIFT, WIDTH, Waves,
                                  build_schedule, count_at, cycle_time, edge_windows, fit_delay, fit_edges,
                                  leakage, line_energies, mismatches, parameter_file, pwl, searchline_energies,
                                  transitions)
from measure.energy import WaveformError


def close(expected, rel=1e-6, abs=0.0):
    # pytest.approx alone also allows 1e-12 absolute, which swamps femtojoules and picoseconds
    return pytest.approx(expected, rel=rel, abs=abs)


def write_wrdata(path, names, rows):
    lines = [" ".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def pulses_of(edges):
    """(rise, fall) pairs of a control that idles low."""
    level, rise, pulses = 0, None, []
    for cycle, new in sorted(edges):
        if new == level:
            continue
        if new:
            rise = cycle
        else:
            pulses.append((rise, cycle))
        level = new
    return pulses


def level_at(edges, cycle):
    level = 0
    for time, new in sorted(edges):
        if time <= cycle:
            level = new
    return level


# mismatch count

def test_mismatches_count_both_polarities_and_skip_dont_care():
    pattern = "101xx0011100"
    # pre bits: 1/0 0/1 1/0 all miss; main: x x 0/1 0/1 1/0 1/0 1/0 0/0 0/1
    key = "010111100001"
    assert mismatches(pattern, key, 0, 3) == 3
    assert mismatches(pattern, key, 3, WIDTH) == 6
    assert mismatches(pattern, key, 0, WIDTH) == 9


def test_mismatches_of_own_key_complement_and_all_dont_care():
    pattern = "100111110111"
    complement = "011000001000"
    assert mismatches(pattern, pattern, 0, WIDTH) == 0
    assert mismatches(pattern, complement, 0, 3) == 3
    assert mismatches(pattern, complement, 3, WIDTH) == 9
    assert mismatches("x" * WIDTH, complement, 0, WIDTH) == 0
    assert mismatches("x" * WIDTH, pattern, 0, WIDTH) == 0


def test_single_mismatch_is_placed_in_its_own_segment():
    assert mismatches("1" * WIDTH, "0" + "1" * 11, 0, 3) == 1
    assert mismatches("1" * WIDTH, "0" + "1" * 11, 3, WIDTH) == 0
    assert mismatches("0" * WIDTH, "0" * 11 + "1", 0, 3) == 0
    assert mismatches("0" * WIDTH, "0" * 11 + "1", 3, WIDTH) == 1


def test_slice_keys_reach_the_counts_that_the_delay_fit_needs():
    fast_pre, fast_main, lp_pre, lp_main = set(), set(), set(), set()
    for word in characterise.WORDS:
        for key in characterise.FAST_KEYS:
            pre, main = mismatches(word, key, 0, 3), mismatches(word, key, 3, WIDTH)
            if pre and not main:
                fast_pre.add(pre)
            if main and not pre:
                fast_main.add(main)
        for key in characterise.LP_KEYS:
            pre, main = mismatches(word, key, 0, 3), mismatches(word, key, 3, WIDTH)
            lp_pre.add(pre)
            # in low-power mode the main segment is only evaluated behind a pre-search match
            if main and not pre:
                lp_main.add(main)
    assert fast_pre == {1, 2, 3}
    assert fast_main >= {1, 2, 3, 5, 9}
    assert lp_pre >= {1, 2, 3}
    assert lp_main >= {1, 2, 3, 5, 9}


# stimulus

def test_pwl_places_every_edge_at_its_cycle():
    text = pwl([(3, 1), (1.5, 1), (2, 0), (2.5, 0)])
    assert text.startswith("pwl(") and text.endswith(")")
    fields = text[4:-1].split()
    points = list(zip(fields[0::2], fields[1::2]))
    assert points[0] == ("0", "0")
    times = [float(t) for t, _ in points[1:]]
    levels = [level for _, level in points[1:]]
    t1, t2, t3 = START + 1.5 * PHASE, START + 2 * PHASE, START + 3 * PHASE
    edge = characterise.EDGE
    assert times == close([t1, t1 + edge, t2, t2 + edge, t3, t3 + edge], rel=1e-4)
    assert levels == ["{0*vdd}", "{1*vdd}", "{1*vdd}", "{0*vdd}", "{0*vdd}", "{1*vdd}"]


def test_pwl_without_a_change_stays_low():
    assert pwl([]) == "pwl(0 0)"
    assert pwl([(4, 0)]) == "pwl(0 0)"


def test_schedule_holds_eight_searches_per_mode_in_order():
    schedule = build_schedule()
    modes = [search.mode for search in schedule.searches]
    assert modes == ["fast"] * 8 + ["lp"] * 8
    assert [s.key for s in schedule.searches] == characterise.FAST_KEYS + characterise.LP_KEYS
    cycles = [s.cycle for s in schedule.searches]
    assert cycles == sorted(cycles)


def test_fast_search_precharges_before_it_evaluates():
    schedule = build_schedule()
    pulses = {name: pulses_of(schedule.edges[name]) for name in ("pch_pre_b", "pch_main", "sl_en_pre", "sl_en_main")}
    for search in schedule.searches:
        if search.mode != "fast":
            continue
        c = search.cycle
        inside = {name: [p for p in found if c <= p[0] < c + 2] for name, found in pulses.items()}
        assert all(len(found) == 1 for found in inside.values()), (c, inside)
        (main_rise, main_fall), = inside["pch_main"]
        (pre_off, pre_on), = inside["pch_pre_b"]
        for enable in ("sl_en_pre", "sl_en_main"):
            (rise, fall), = inside[enable]
            assert main_rise < main_fall <= rise < fall
            assert pre_off <= rise and fall <= pre_on


def test_low_power_search_runs_its_phases_in_order():
    schedule = build_schedule()
    pulses = {name: pulses_of(schedule.edges[name]) for name in ("pch_pre_b", "pch_main", "sl_en_pre", "sl_en_main")}
    for search in schedule.searches:
        if search.mode != "lp":
            continue
        c = search.cycle
        inside = {name: [p for p in found if c <= p[0] < c + 4] for name, found in pulses.items()}
        assert all(len(found) == 1 for found in inside.values()), (c, inside)
        (pre_off, pre_on), = inside["pch_pre_b"]
        (pre_rise, pre_fall), = inside["sl_en_pre"]
        (gate_rise, gate_fall), = inside["pch_main"]
        (main_rise, main_fall), = inside["sl_en_main"]
        assert pre_off <= pre_rise < pre_fall <= gate_rise < gate_fall <= main_rise < main_fall <= pre_on


def test_lp_line_spans_exactly_the_low_power_searches():
    schedule = build_schedule()
    (rise, fall), = pulses_of(schedule.edges["lp"])
    assert (rise, fall) == (schedule.lp_rise, schedule.lp_fall)
    fast = [s.cycle for s in schedule.searches if s.mode == "fast"]
    low_power = [s.cycle for s in schedule.searches if s.mode == "lp"]
    assert max(fast) + 2 <= rise < min(low_power)
    last_main_fall = max(fall for _, fall in pulses_of(schedule.edges["sl_en_main"]))
    assert fall >= last_main_fall


def test_keys_are_steady_while_the_searchlines_are_enabled():
    schedule = build_schedule()
    for search in schedule.searches:
        length = 2 if search.mode == "fast" else 4
        for enable in ("sl_en_pre", "sl_en_main"):
            for rise, fall in pulses_of(schedule.edges[enable]):
                if not search.cycle <= rise < search.cycle + length:
                    continue
                for bit in range(WIDTH):
                    # key_11 carries the first character
                    expected = int(search.key[WIDTH - 1 - bit])
                    assert level_at(schedule.edges[f"key_{bit}"], rise) == expected
                    assert level_at(schedule.edges[f"key_{bit}"], fall - 0.01) == expected


def test_leakage_cycles_are_quiet():
    schedule = build_schedule()
    quiet = schedule.leak_cycles[0]
    assert schedule.leak_cycles[1] + 1 <= schedule.cycles
    for name, edges in schedule.edges.items():
        assert all(cycle < quiet for cycle, _ in edges), name


def test_deck_presets_the_stored_words_on_both_row_namings():
    schedule = build_schedule()
    flat = characterise.deck(schedule, "header.sp", "netlist.sp", True)
    nested = characterise.deck(schedule, "header.sp", "netlist.sp", False)
    assert flat.splitlines()[0].startswith("characterisation slice")
    assert flat.rstrip().endswith(".end")
    # word 0 is 100111110111, word 3 ends in a don't-care bit
    assert "v(xrow0.xc11_d1)={1*vdd}" in flat and "v(xrow0.xc11_d0)={0*vdd}" in flat
    assert "v(xrow0.xc10_d1)={0*vdd}" in flat and "v(xrow0.xc10_d0)={1*vdd}" in flat
    assert "v(xrow3.xc0_d1)={0*vdd}" in flat and "v(xrow3.xc0_d0)={0*vdd}" in flat
    assert "v(xrow0.xc11.d1)={1*vdd}" in nested and "xc11_d1" not in nested
    saved = re.search(r"^wrdata slice\.txt (.*)$", flat, re.M).group(1).split()
    for name in SUPPLIES:
        assert f"i(vm_{name})" in saved


def test_phase_windows_follow_the_schedule():
    schedule = build_schedule()
    windows = characterise.phase_windows(schedule)
    for search in schedule.searches:
        c = search.cycle
        if search.mode == "fast":
            assert windows[c]["gate"] and windows[c]["mode"] == "fast"
            assert windows[c + 1]["pre_key"] == windows[c + 1]["main_key"] == search.key
        else:
            assert windows[c + 1]["pre_key"] == search.key and windows[c + 1]["main_key"] is None
            assert windows[c + 2]["gate"] and windows[c + 2]["mode"] == "lp"
            assert windows[c + 3]["main_key"] == search.key and windows[c + 3]["pre_key"] is None
    assert sum(window["gate"] for window in windows.values()) == len(schedule.searches)


class GateWaves:
    """Segment levels of a slice run in which rows 0 and 1 match the pre-search and 2 and 3 miss
    it, and the main segment recharges in the low-power gate windows of the open rows."""

    def __init__(self, schedule, open_behind_match):
        windows = characterise.phase_windows(schedule)
        self.gates = {cycle for cycle, window in windows.items() if window["gate"] and window["mode"] == "lp"}
        self.open_behind_match = open_behind_match

    def at(self, name, t):
        row = int(name[len("v(xrow")])
        matched = row < 2
        if name.endswith(".mlp)"):
            return 1.2 if matched else 0.0
        cycle = round((t - START - WINDOW_SHIFT) / PHASE)
        return 1.2 if cycle - 1 in self.gates and matched == self.open_behind_match else 0.0


@pytest.mark.parametrize("open_behind_match", [True, False])
def test_lp_gating_reports_the_polarity_it_sees(open_behind_match):
    schedule = build_schedule()
    windows = characterise.phase_windows(schedule)
    gate = characterise.lp_gating(GateWaves(schedule, open_behind_match), schedule, windows, 0.6)
    assert gate == {True: open_behind_match, False: not open_behind_match}


def test_lp_gating_needs_both_pre_search_states():
    schedule = build_schedule()
    windows = characterise.phase_windows(schedule)
    waves = GateWaves(schedule, True)
    waves.at = lambda name, t: 1.2 if name.endswith(".mlp)") else 0.0
    with pytest.raises(CharacteriseError, match="miss"):
        characterise.lp_gating(waves, schedule, windows, 0.6)


# waveforms

def constant_file(path, current, voltage=1.2, stop=10e-9, points=101):
    rows = [(stop * k / (points - 1), voltage, current, 0.0) for k in range(points)]
    return write_wrdata(path, ("time", "v(vdd)", "i(vm_row0)", "v(node)"), rows)


def test_constant_current_gives_ivt(tmp_path):
    waves = Waves(constant_file(tmp_path / "slice.txt", 250e-6))
    cumulative = waves.cumulative_energy("row0")
    assert waves.energy(cumulative, 2e-9, 7e-9) == close(250e-6 * 1.2 * 5e-9, rel=1e-9)
    assert waves.energy(cumulative, 1.25e-9, 3.6e-9) == close(250e-6 * 1.2 * 2.35e-9, rel=1e-9)


def test_halved_current_halves_the_energy(tmp_path):
    full = Waves(constant_file(tmp_path / "full.txt", 200e-6))
    half = Waves(constant_file(tmp_path / "half.txt", 100e-6))
    e_full = full.energy(full.cumulative_energy("row0"), 0, 10e-9)
    e_half = half.energy(half.cumulative_energy("row0"), 0, 10e-9)
    assert e_full == close(2.4e-12, rel=1e-9)
    assert e_half == close(1.2e-12, rel=1e-9)


def test_crossing_tells_rising_from_falling(tmp_path):
    times = [0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9]
    node = [0, 0, 1.2, 1.2, 0, 0]
    waves = Waves(write_wrdata(tmp_path / "slice.txt", ("time", "v(node)"), list(zip(times, node))))
    assert waves.crossing("v(node)", 0.6, True, 0, 5e-9) == close(1.5e-9)
    assert waves.crossing("v(node)", 0.6, False, 0, 5e-9) == close(3.5e-9)
    assert waves.crossing("v(node)", 0.3, True, 0, 5e-9) == close(1.25e-9)
    assert waves.crossing("v(node)", 0.3, False, 0, 5e-9) == close(3.75e-9)
    assert waves.crossing("v(node)", 0.6, True, 2.5e-9, 5e-9) is None
    assert waves.crossing("v(node)", 0.6, False, 0, 2.5e-9) is None


def test_missing_column_raises(tmp_path):
    waves = Waves(constant_file(tmp_path / "slice.txt", 1e-4))
    with pytest.raises(CharacteriseError, match="i\\(vm_row1\\)"):
        waves.cumulative_energy("row1")


def test_garbled_slice_file_raises(tmp_path):
    path = constant_file(tmp_path / "slice.txt", 1e-4)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e-", "e_", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        Waves(path)
    with pytest.raises(WaveformError):
        Waves(tmp_path / "absent.txt")


# Synthetic slice run: a constant leakage per supply plus triangular current pulses of known
# charge. Pulses sit clear of every window edge, so the trapezoid sums are exact.

VDD = 1.2
LEAK_A = {name: (k + 1) * 1e-7 for k, name in enumerate(SUPPLIES)}
SEARCHLINE_J = 4e-15
SEARCHLINE_FALL_J = 0.6e-15
TOGGLE_J = 1.5e-15
PCH_PRE_J = 30e-15
LP_RISE_J = 50e-15
LP_FALL_J = 10e-15


def triangle(start_cycle, energy, width=0.2):
    """Power points of a pulse drawing energy (J), from start_cycle over width cycles."""
    t0 = cycle_time(start_cycle)
    half = width * PHASE / 2
    peak = energy / half
    return [(t0, 0.0), (t0 + half, peak), (t0 + 2 * half, 0.0)]


def synthetic_slice(path, schedule, pch_pre_fall_j=0.0, pch_main_release_j=0.0):
    pulses = {name: [] for name in SUPPLIES}

    # each searchline draws on both edges of its enable, each key bit as it changes
    for enable, lines in (("sl_en_pre", 3), ("sl_en_main", 9)):
        for cycle, rising in transitions(schedule.edges[enable]):
            energy = lines * ((SEARCHLINE_J - SEARCHLINE_FALL_J) if rising else SEARCHLINE_FALL_J)
            pulses["sl"].append(triangle(cycle + 0.1, energy))
    for bit in range(WIDTH):
        for cycle, _ in transitions(schedule.edges[f"key_{bit}"]):
            pulses["sl"].append(triangle(cycle + 0.1, TOGGLE_J))

    # the pch_main driver draws a little as its enable falls
    if pch_main_release_j:
        for cycle, rising in transitions(schedule.edges["sl_en_main"]):
            if not rising:
                pulses["pch_main"].append(triangle(cycle + 0.1, pch_main_release_j))

    # the pch_pre driver draws on both edges, a buffer delay after each
    for cycle, level in schedule.edges["pch_pre_b"]:
        energy = PCH_PRE_J if level else pch_pre_fall_j
        if energy:
            pulses["pch_pre"].append(triangle(cycle + 0.1, energy))
    pulses["lp"].append(triangle(schedule.lp_rise + 0.4, LP_RISE_J))
    pulses["lp"].append(triangle(schedule.lp_fall + 0.4, LP_FALL_J))

    stop = cycle_time(schedule.cycles)
    times = set(np.linspace(0, stop, 4 * schedule.cycles + 1).round(15))
    for found in pulses.values():
        for points in found:
            times.update(round(t, 15) for t, _ in points)
    times = sorted(times)

    columns = {}
    for name in SUPPLIES:
        current = np.full(len(times), LEAK_A[name])
        for points in pulses[name]:
            pulse_times = [t for t, _ in points]
            pulse_values = [v / VDD for _, v in points]
            current += np.interp(times, pulse_times, pulse_values, left=0.0, right=0.0)
        columns[name] = current
    names = ["time", "v(vdd)"] + [f"i(vm_{name})" for name in SUPPLIES]
    rows = [[t, VDD] + [columns[name][k] for name in SUPPLIES] for k, t in enumerate(times)]
    return write_wrdata(path, names, rows)


def test_leakage_is_the_quiet_power_of_each_supply(tmp_path):
    schedule = build_schedule()
    waves = Waves(synthetic_slice(tmp_path / "slice.txt", schedule))
    leak_w = leakage(waves, schedule)
    assert set(leak_w) == set(SUPPLIES)
    for name in SUPPLIES:
        assert leak_w[name] == close(LEAK_A[name] * VDD, rel=1e-6), name


def test_line_energy_is_one_pulse_with_leakage_removed(tmp_path):
    schedule = build_schedule()
    waves = Waves(synthetic_slice(tmp_path / "slice.txt", schedule))
    lines = line_energies(waves, schedule, leakage(waves, schedule))
    assert lines["pch_pre"] == close(PCH_PRE_J, rel=1e-6)
    assert lines["lp"] == close(LP_RISE_J + LP_FALL_J, rel=1e-6)
    assert lines["lp_fall"] == close(LP_FALL_J, rel=1e-6)
    assert lines["pch_main"] == close(0, abs=1e-21)


def test_line_energy_holds_both_edges_of_every_pulse(tmp_path):
    schedule = build_schedule()
    waves = Waves(synthetic_slice(tmp_path / "slice.txt", schedule, pch_pre_fall_j=10e-15))
    lines = line_energies(waves, schedule, leakage(waves, schedule))
    assert lines["pch_pre"] == close(PCH_PRE_J + 10e-15, rel=1e-6)


def test_line_energy_splits_each_pulse_by_edge(tmp_path):
    schedule = build_schedule()
    waves = Waves(synthetic_slice(tmp_path / "slice.txt", schedule, pch_pre_fall_j=10e-15))
    lines = line_energies(waves, schedule, leakage(waves, schedule))
    assert lines["pch_pre_fall"] == close(10e-15, rel=1e-6)
    assert lines["pch_main_fall"] == close(0, abs=1e-21)


def test_precharge_driver_share_on_the_enable_fall_goes_to_the_enable(tmp_path):
    schedule = build_schedule()
    quiet = line_energies(*with_leakage(tmp_path / "quiet", schedule))
    released = line_energies(*with_leakage(tmp_path / "released", schedule, pch_main_release_j=5e-15))
    assert released["pch_main"] == close(quiet["pch_main"], abs=1e-21)
    assert released["sl_en_main"] - quiet["sl_en_main"] == close(5e-15, rel=1e-6)
    assert released["sl_en_main_fall"] - quiet["sl_en_main_fall"] == close(5e-15, rel=1e-6)
    assert released["sl_en_pre"] == close(quiet["sl_en_pre"], abs=1e-21)


def with_leakage(path, schedule, **pulses):
    path.mkdir()
    waves = Waves(synthetic_slice(path / "slice.txt", schedule, **pulses))
    return waves, schedule, leakage(waves, schedule)


def test_searchline_fit_separates_both_edges_from_toggles(tmp_path):
    schedule = build_schedule()
    waves = Waves(synthetic_slice(tmp_path / "slice.txt", schedule))
    per_line, per_line_fall, per_toggle = searchline_energies(waves, schedule, leakage(waves, schedule))
    assert per_line == close(SEARCHLINE_J, rel=1e-6)
    assert per_line_fall == close(SEARCHLINE_FALL_J, rel=1e-6)
    assert per_toggle == close(TOGGLE_J, rel=1e-6)


def test_transitions_skip_repeated_levels_in_either_order():
    edges = [(2, 1), (2.5, 1), (3, 0), (4, 0), (5.5, 1)]
    assert transitions(edges) == [(2, True), (3, False), (5.5, True)]
    assert transitions(list(reversed(edges))) == transitions(edges)
    assert transitions([(1, 0), (2, 0)]) == []


def test_count_at_takes_only_the_window_start():
    found = [(2, True), (3, False), (3.5, True)]
    assert (count_at(found, 3, True), count_at(found, 3, False), count_at(found, 3.5, True)) == (0, 1, 1)
    assert count_at(found, 2.5, True) == 0


def test_every_control_edge_opens_an_edge_window():
    schedule = build_schedule()
    starts = edge_windows(schedule)
    for name in ("pch_pre_b", "pch_main", "sl_en_pre", "sl_en_main"):
        for cycle, _ in transitions(schedule.edges[name]):
            assert any(abs(cycle - start) < 1e-9 for start in starts), (name, cycle)


def test_edge_fit_refuses_terms_that_it_cannot_separate(tmp_path):
    schedule = build_schedule()
    waves = Waves(synthetic_slice(tmp_path / "slice.txt", schedule))
    leak_w = leakage(waves, schedule)
    found = transitions(schedule.edges["sl_en_pre"])
    with pytest.raises(CharacteriseError):
        fit_edges(waves, ["sl"], leak_w, edge_windows(schedule),
                  lambda start: [count_at(found, start, True), 3 * count_at(found, start, True)])


def test_window_shift_keeps_the_synthetic_pulses_inside():
    # the synthetic pulses above rely on the windows opening less than 0.3 cycle late
    assert 0 < WINDOW_SHIFT < 0.3 * PHASE


# delay fit

def test_fit_delay_recovers_a_plus_b_over_count():
    a, b = 40e-12, 240e-12
    samples = {1: [a + b], 3: [a + b / 3], 9: [a + b / 9]}
    delays = fit_delay(samples, 9)
    assert sorted(delays) == list(range(1, 10))
    for count in range(1, 10):
        assert delays[count] == close(a + b / count, rel=1e-9), count


@pytest.mark.parametrize("order", [1, -1])
def test_fit_delay_keeps_the_worst_of_a_measured_count(order):
    samples = {1: [300e-12, 380e-12][::order], 2: [200e-12, 150e-12][::order], 5: [90e-12]}
    delays = fit_delay(samples, 9)
    assert delays[1] == 380e-12
    assert delays[2] == 200e-12
    assert delays[5] == 90e-12
    assert delays[9] < delays[5] < delays[3] < delays[2]


@pytest.mark.parametrize("samples", [{}, {2: [100e-12, 120e-12]}])
def test_fit_delay_needs_two_counts(samples):
    with pytest.raises(CharacteriseError):
        fit_delay(samples, 3)


# parameter file

def test_parameter_file_lines_read_back():
    text = parameter_file([("e_searchline_fj", "any", 0, 4.25), ("e_main_discharge_fj", "lp", 7, 12.5)],
                          "tt", {"rms_residual_fast_fj": 0.123})
    lines = text.splitlines()
    assert lines[0].startswith("# tcam16x12_model parameters at tt")
    assert "# rms_residual_fast_fj 0.123" in lines
    assert lines[-2:] == ["e_searchline_fj any 0 4.25", "e_main_discharge_fj lp 7 12.5"]


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_parameter_file_refuses_a_value_that_is_not_finite(value):
    with pytest.raises(CharacteriseError, match="e_key_fj"):
        parameter_file([("vdd_v", "any", 0, 1.2), ("e_key_fj", "any", 0, value)], "tt", {})
