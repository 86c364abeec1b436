import argparse
import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from measure import cases, kit
from measure.energy import WaveformError, read_wrdata

PHASE = 2.5e-9
EDGE = 50e-12
START = 5e-9
# windows trail the clock by the kit buffer and driver delay, so each phase's events fall inside
WINDOW_SHIFT = 0.25e-9
WIDTH = 12
PRE_BITS = 3
MAIN_BITS = 9
ARRAY_WORDS = 16
ROWS = 4
OTHER_ROWS = ARRAY_WORDS - ROWS

# Stored words of the four simulated rows and the keys of each mode, picked so that every
# mismatch count of the pre-search segment and counts 1, 2, 3, 5 and 9 of the main segment
# discharge a segment alone in both modes. The last row holds don't-care bits.
WORDS = ["100111110111", "010000010110", "101111011110", "01110xx1001x"]
FAST_KEYS = ["010101110011", "011111110111", "100001110110", "011001110011",
             "000101010010", "011101010011", "100000001000", "111111001100"]
LP_KEYS = ["100001010100", "100111010111", "011000001010", "101011001110",
           "011101110010", "100000001000", "111010011001", "010000000110"]

# drawn-row wiring per row, from the extraction of the drawn row (bitlines: the heavier of each pair)
SEARCHLINE_FF = 0.93
BITLINE_FF = 1.07
PCH_PRE_FF = 0.73
PCH_MAIN_FF = 0.99
LP_FF = 1.07
# gate widths that each other row hangs on a line: ml_precharge M1, M6, M8, M2, M4 and a search device
PCH_PRE_GATE_UM = 0.2
PCH_MAIN_GATE_P_UM = 0.2
PCH_MAIN_GATE_N_UM = 0.15
LP_GATE_P_UM = 0.15
LP_GATE_N_UM = 0.3
SEARCH_GATE_UM = 0.15

SUPPLIES = [f"row{r}" for r in range(ROWS)] + ["sl", "pch_pre", "pch_main", "lp", "sl_en_pre", "sl_en_main", "wl", "wd"]


class CharacteriseError(Exception):
    pass


@dataclass
class Search:
    mode: str
    key: str
    cycle: int


@dataclass
class Schedule:
    searches: list
    lp_rise: int
    lp_fall: int
    leak_cycles: tuple
    cycles: int
    edges: dict = field(default_factory=dict)


def cycle_time(cycle):
    return START + cycle * PHASE


def build_schedule():
    """Control edges as the controller launches them: enables and precharge turn-off on the
    rising edge, precharge turn-on and keys on the falling edge."""
    searches = []
    cycle = 2
    for index, key in enumerate(FAST_KEYS):
        searches.append(Search("fast", key, cycle))
        cycle += 2
        # An idle cycle after every second search leaves the searchlines' fall in a window
        # without the next search's precharge, so the row fit can tell the two apart.
        if index % 2 == 1 and index < len(FAST_KEYS) - 1:
            cycle += 1
    lp_rise = cycle
    cycle += 1
    for key in LP_KEYS:
        searches.append(Search("lp", key, cycle))
        cycle += 4
    lp_fall = cycle
    cycles = cycle + 5
    schedule = Schedule(searches, lp_rise, lp_fall, (cycles - 3, cycles - 2), cycles)

    edges = {name: [] for name in ["pch_pre_b", "pch_main", "sl_en_pre", "sl_en_main", "lp"]}
    edges.update({f"key_{bit}": [] for bit in range(WIDTH)})
    for search in searches:
        c = search.cycle
        for position, char in enumerate(search.key):
            edges[f"key_{WIDTH - 1 - position}"].append((c + 0.5, int(char)))
        if search.mode == "fast":
            edges["pch_main"] += [(c + 0.5, 1), (c + 1, 0)]
            edges["pch_pre_b"] += [(c + 1, 1), (c + 2.5, 0)]
            edges["sl_en_pre"] += [(c + 1, 1), (c + 2, 0)]
            edges["sl_en_main"] += [(c + 1, 1), (c + 2, 0)]
        else:
            edges["pch_pre_b"] += [(c + 1, 1), (c + 4.5, 0)]
            edges["sl_en_pre"] += [(c + 1, 1), (c + 2, 0)]
            edges["pch_main"] += [(c + 2.5, 1), (c + 3, 0)]
            edges["sl_en_main"] += [(c + 3, 1), (c + 4, 0)]
    edges["lp"] += [(lp_rise, 1), (lp_fall, 0)]
    schedule.edges = edges
    return schedule


def pwl(edges):
    points = ["0 0"]
    level = 0
    for cycle, new in sorted(edges):
        if new == level:
            continue
        t = cycle_time(cycle)
        points.append(f"{t:.4e} {{{level}*vdd}}")
        points.append(f"{t + EDGE:.4e} {{{new}*vdd}}")
        level = new
    return "pwl(" + " ".join(points) + ")"


def mismatches(pattern, key, first, last):
    """Mismatching bits of positions [first, last), counted from bit 11."""
    count = 0
    pairs = cases.encode_pattern(pattern)
    for position in range(first, last):
        d1, d0 = pairs[position]
        bit = int(key[position])
        count += (d1 and not bit) or (d0 and bit)
    return count


def deck(schedule, header, netlist, flat):
    lines = ["characterisation slice of tcam16x12: four rows, every driver, twelve rows of load",
             f".include {header}", f".include {netlist}", ""]

    lines += ["* supplies, one ammeter per block group",
              "vsup vdd_source 0 {vdd}", "rsup vdd_source vdd 0.5",
              "vlogic vddl_source 0 {vdd}", "rlogic vddl_source vddl 0.5"]
    lines += [f"vm_{name} vdd vdd_{name} 0" for name in SUPPLIES]

    lines += ["", "* controls through kit buffers on the logic supply"]
    for name in ["pch_pre_b", "pch_main", "lp", "sl_en_pre", "sl_en_main"]:
        lines.append(f"v_{name} {name}_source 0 {pwl(schedule.edges[name])}")
        lines.append(f"xb_{name} {name}_pin {name}_source vddl 0 sg13g2_buf_1")
    for bit in range(WIDTH):
        lines.append(f"v_key_{bit} key_{bit}_source 0 {pwl(schedule.edges[f'key_{bit}'])}")
        lines.append(f"xb_key_{bit} key_{bit} key_{bit}_source vddl 0 sg13g2_buf_1")
    lines += ["v_idle idle_source 0 0", "xb_idle idle_pin idle_source vddl 0 sg13g2_buf_1"]

    # the drawn searchline and write drivers carry their share of the strip tracks, as in the macro
    lines += ["", "* line drivers"]
    lines += ["xd_pch_pre_b pch_pre_b_pin sl_en_pre_pin pch_pre_b vdd_pch_pre 0 pch_pre_driver",
              "xd_pch_main pch_main_pin sl_en_main_pin pch_main vdd_pch_main 0 pch_main_driver",
              "xd_lp lp_pin lp vdd_lp 0 lp_driver",
              "xd_sl_en_pre sl_en_pre_pin sl_en_pre vdd_sl_en_pre 0 sl_en_pre_driver",
              "xd_sl_en_main sl_en_main_pin sl_en_main vdd_sl_en_main 0 sl_en_main_driver",
              "xd_we idle_pin we vdd_wd 0 ctrl_driver"]

    lines += ["", "* gating inputs and wiring of the rows that are not simulated, one finger per row",
              f"xm_pre_load vdd pch_pre_b vdd vdd sg13_lv_pmos w={PCH_PRE_GATE_UM * OTHER_ROWS:g}u l=0.13u ng={OTHER_ROWS}",
              f"xm_main_load_p vdd pch_main vdd vdd sg13_lv_pmos w={PCH_MAIN_GATE_P_UM * OTHER_ROWS:g}u l=0.13u ng={OTHER_ROWS}",
              f"xm_main_load_n 0 pch_main 0 0 sg13_lv_nmos w={PCH_MAIN_GATE_N_UM * OTHER_ROWS:g}u l=0.13u ng={OTHER_ROWS}",
              f"xm_lp_load_p vdd lp vdd vdd sg13_lv_pmos w={LP_GATE_P_UM * OTHER_ROWS:g}u l=0.13u ng={OTHER_ROWS}",
              f"xm_lp_load_n 0 lp 0 0 sg13_lv_nmos w={LP_GATE_N_UM * OTHER_ROWS:g}u l=0.13u ng={OTHER_ROWS}",
              f"c_pch_pre_b pch_pre_b 0 {PCH_PRE_FF * OTHER_ROWS:g}f",
              f"c_pch_main pch_main 0 {PCH_MAIN_FF * OTHER_ROWS:g}f",
              f"c_lp lp 0 {LP_FF * OTHER_ROWS:g}f"]

    lines += ["", "* searchline drivers and the load of the other rows"]
    for bit in range(WIDTH):
        enable = "sl_en_pre" if bit >= MAIN_BITS else "sl_en_main"
        lines.append(f"xsd{bit} key_{bit} {enable} sl_{bit} slb_{bit} vdd_sl 0 sl_driver")
        for line in (f"sl_{bit}", f"slb_{bit}"):
            lines.append(f"xm_{line}_load 0 {line} 0 0 sg13_lv_nmos w={SEARCH_GATE_UM * OTHER_ROWS:g}u l=0.13u ng={OTHER_ROWS}")
            lines.append(f"c_{line} {line} 0 {SEARCHLINE_FF * OTHER_ROWS:g}f")

    lines += ["", "* write path held idle: wordline drivers low, bitlines high"]
    for bit in range(WIDTH):
        lines.append(f"xwd{bit} we idle_pin idle_pin bl1_{bit} bl1b_{bit} bl0_{bit} bl0b_{bit} vdd_wd 0 write_driver")
        for name in ("bl1", "bl1b", "bl0", "bl0b"):
            lines.append(f"c_{name}_{bit} {name}_{bit} 0 {BITLINE_FF * OTHER_ROWS:g}f")

    lines += ["", "* rows"]
    bits = list(range(WIDTH - 1, -1, -1))
    for row in range(ROWS):
        lines.append(f"xwl{row} idle_pin wl_{row} vdd_wl 0 wl_driver")
        ports = [f"wl_{row}"]
        for name in ("bl1", "bl1b", "bl0", "bl0b", "sl", "slb"):
            ports += [f"{name}_{bit}" for bit in bits]
        ports += ["pch_pre_b", "pch_main", "lp", f"match_{row}", f"vdd_row{row}", "0"]
        lines.append(f"xrow{row} " + " ".join(ports) + " match_row")
        lines.append(f"xb_match{row} match_out_{row} match_{row} vddl 0 sg13g2_buf_1")

    lines += ["", "* stored words"]
    for row, pattern in enumerate(WORDS):
        cards = cases.latch_cards(f"xrow{row}", cases.encode_pattern(pattern), flat, ("{0*vdd}", "{1*vdd}"))
        lines.append(".ic " + " ".join(cards))

    stop = cycle_time(schedule.cycles)
    saved = ["v(vdd)"] + [f"i(vm_{name})" for name in SUPPLIES]
    saved += [f"v({pin}_pin)" for pin in ("pch_pre_b", "pch_main", "sl_en_pre", "sl_en_main")]
    for row in range(ROWS):
        saved += [f"v(xrow{row}.mlp)", f"v(xrow{row}.mlm)", f"v(match_{row})"]
    lines += ["", "* The slice starts from its latch presets with every other node at 0 V. At the",
              "* SPICE default trtol of 7 its energies read about 2% high against reltol=1e-4, and",
              "* with trtol=1, as the full-array decks run, they agree within 0.1%.",
              ".options reltol=1e-3 trtol=1",
              f".tran 10p {stop:.4e} 0 100p uic",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "save " + " ".join(saved),
              "run",
              "wrdata slice.txt " + " ".join(saved),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# waveform helpers

class Waves:
    def __init__(self, path):
        waveform = read_wrdata(path)
        self.time = np.array(waveform.time)
        self.columns = {name: np.array(waveform.column(name)) for name in waveform.names}

    def column(self, name):
        if name not in self.columns:
            raise CharacteriseError(f"no column {name} in the slice run")
        return self.columns[name]

    def at(self, name, t):
        return float(np.interp(t, self.time, self.column(name)))

    def crossing(self, name, level, rising, start, end):
        values = self.column(name)
        inside = np.nonzero((self.time >= start) & (self.time <= end))[0]
        for k in inside[:-1]:
            a, b = values[k], values[k + 1]
            if (rising and a < level <= b) or (not rising and a > level >= b):
                return self.time[k] + (level - a) / (b - a) * (self.time[k + 1] - self.time[k])
        return None

    def cumulative_energy(self, supply):
        power = self.column("v(vdd)") * self.column(f"i(vm_{supply})")
        steps = 0.5 * (power[1:] + power[:-1]) * np.diff(self.time)
        return np.concatenate(([0.0], np.cumsum(steps)))

    def energy(self, cumulative, start, end):
        return float(np.interp(end, self.time, cumulative) - np.interp(start, self.time, cumulative))


# parameter extraction

ROW_TERMS = ["pre_precharge", "main_precharge", "match_rise", "match_fall", "pre_discharge",
             "pre_discharge_slow", "main_discharge", "main_discharge_slow", "pre_evaluate", "main_evaluate",
             "pre_release", "main_release", "main_gate"]


NON_NEGATIVE = ("pre_precharge", "main_precharge", "match_rise", "match_fall", "main_gate")


def phase_windows(schedule):
    """Each cycle's window with what the controller does in it."""
    windows = {}
    for cycle in range(2, schedule.lp_fall + 1):
        windows[cycle] = {"mode": "lp" if schedule.lp_rise <= cycle < schedule.lp_fall else "fast",
                          "pre_key": None, "main_key": None, "gate": False, "pch_pre": False, "pch_main": False,
                          "pre_release": False, "main_release": False}
    for search in schedule.searches:
        c = search.cycle
        if search.mode == "fast":
            windows[c]["gate"] = True
            windows[c + 1]["pre_key"] = search.key
            windows[c + 1]["main_key"] = search.key
            windows[c + 2]["pre_release"] = True
            windows[c + 2]["main_release"] = True
        else:
            windows[c + 1]["pre_key"] = search.key
            windows[c + 2]["gate"] = True
            windows[c + 2]["pre_release"] = True
            windows[c + 3]["main_key"] = search.key
            windows[c + 4]["main_release"] = True
    return windows


def lp_gating(waves, schedule, windows, half):
    """Whether a low-power main precharge reaches a discharged main segment behind a pre-search
    match (True) and behind a pre-search miss (False), as the slice run shows it."""
    seen = {True: [], False: []}
    for row in range(ROWS):
        for cycle, window in windows.items():
            if not (window["gate"] and window["mode"] == "lp"):
                continue
            start = cycle_time(cycle) + WINDOW_SHIFT
            end = start + PHASE
            if waves.at(f"v(xrow{row}.mlm)", start) > half:
                continue
            seen[waves.at(f"v(xrow{row}.mlp)", start) > half].append(waves.at(f"v(xrow{row}.mlm)", end) > half)
    for matched, outcomes in seen.items():
        if not outcomes:
            raise CharacteriseError(f"no low-power precharge of a discharged main segment behind a pre-search "
                                    f"{'match' if matched else 'miss'}")
    return {matched: sum(outcomes) > len(outcomes) / 2 for matched, outcomes in seen.items()}


def fit_rows(waves, schedule, leak_w):
    vdd = waves.at("v(vdd)", cycle_time(schedule.leak_cycles[0]))
    half = vdd / 2
    windows = phase_windows(schedule)
    observations = {"fast": ([], []), "lp": ([], [])}
    delays = {"pre_evaluate": {}, "main_evaluate": {}, "pre_precharge": [], "main_precharge": []}
    lp_gate = lp_gating(waves, schedule, windows, half)
    for row in range(ROWS):
        cumulative = waves.cumulative_energy(f"row{row}")
        for cycle, window in windows.items():
            start = cycle_time(cycle) + WINDOW_SHIFT
            end = start + PHASE
            state = {}
            for name, node in (("pre", f"v(xrow{row}.mlp)"), ("main", f"v(xrow{row}.mlm)"), ("match", f"v(match_{row})")):
                state[name] = (waves.at(node, start) > half, waves.at(node, end) > half)
            terms = dict.fromkeys(ROW_TERMS, 0.0)
            for segment, key_name, first, last in (("pre", "pre_key", 0, PRE_BITS), ("main", "main_key", PRE_BITS, WIDTH)):
                before, after = state[segment]
                if not before and after:
                    terms[f"{segment}_precharge"] = 1
                if before and not after:
                    key = window[key_name]
                    count = mismatches(WORDS[row], key, first, last) if key else 0
                    if count == 0:
                        raise CharacteriseError(f"row {row} cycle {cycle}: {segment} segment fell with no mismatch")
                    terms[f"{segment}_discharge"] = 1
                    terms[f"{segment}_discharge_slow"] = 1 / count
                    if state["match"] == (True, False) and state["pre" if segment == "main" else "main"] == (True, True):
                        pin = waves.crossing(f"v(sl_en_{segment}_pin)", half, True, start - WINDOW_SHIFT, end)
                        fall = waves.crossing(f"v(match_{row})", half, False, start, end)
                        if pin is not None and fall is not None:
                            delays[f"{segment}_evaluate"].setdefault(count, []).append(fall - pin)
            if state["match"] == (False, True):
                terms["match_rise"] = 1
            if state["match"] == (True, False):
                terms["match_fall"] = 1
            if window["pre_key"] and window["mode"] == "lp":
                terms["pre_evaluate"] = 1
            if window["main_key"]:
                terms["main_evaluate"] = 1
            for segment in ("pre", "main"):
                if window[f"{segment}_release"]:
                    terms[f"{segment}_release"] = 1
            if window["gate"] and (window["mode"] == "fast" or lp_gate[state["pre"][0]]):
                terms["main_gate"] = 1
            # precharge delays, from a segment recharged alone with the match output rising
            if state["match"] == (False, True):
                for segment, pin_name, rising in (("pre", "pch_pre_b", False), ("main", "pch_main", True)):
                    other = "main" if segment == "pre" else "pre"
                    if terms[f"{segment}_precharge"] and not terms[f"{other}_precharge"]:
                        pin = waves.crossing(f"v({pin_name}_pin)", half, rising, start - WINDOW_SHIFT, end)
                        rise = waves.crossing(f"v(match_{row})", half, True, start, end)
                        if pin is not None and rise is not None:
                            delays[f"{segment}_precharge"].append(rise - pin)
            measured = waves.energy(cumulative, start, end) - leak_w[f"row{row}"] * PHASE
            matrix, values = observations[window["mode"]]
            matrix.append([terms[name] for name in ROW_TERMS])
            values.append(measured)

    # In low-power mode a main segment is recharged only behind a pre-search match, so its
    # recharge, the gate toggle and the match rise always come together. The match gate and
    # the main precharge gate are the same devices in both modes, so low-power mode takes
    # their fast-mode energies.
    fitted = {}
    shared = ("match_rise", "match_fall", "main_gate")
    for mode in ("fast", "lp"):
        matrix, values = observations[mode]
        matrix = np.array(matrix)
        values = np.array(values)
        used = [k for k, name in enumerate(ROW_TERMS) if matrix[:, k].any()]
        if mode == "fast":
            used = [k for k in used if ROW_TERMS[k] not in ("pre_evaluate", "pre_release")]
        else:
            for name in shared:
                values = values - matrix[:, ROW_TERMS.index(name)] * fitted["fast"][name]
            used = [k for k in used if ROW_TERMS[k] not in shared]
        # An energy that can only be drawn from the supply is held at zero when the fit would
        # make it negative, and the fit is repeated without it.
        pinned = []
        while True:
            solution, _, rank, _ = np.linalg.lstsq(matrix[:, used], values, rcond=None)
            if rank < len(used):
                raise CharacteriseError(f"{mode} mode: the slice run does not separate the row energies "
                                        f"(rank {rank} of {len(used)})")
            negative = [(value, k) for k, value in zip(used, solution)
                        if ROW_TERMS[k] in NON_NEGATIVE and value < 0]
            if not negative:
                break
            worst = min(negative)[1]
            used.remove(worst)
            pinned.append(ROW_TERMS[worst])
        fitted[mode] = dict.fromkeys(ROW_TERMS, 0.0)
        fitted[mode]["pinned"] = pinned
        if mode == "lp":
            fitted[mode].update({name: fitted["fast"][name] for name in shared})
        for k, value in zip(used, solution):
            fitted[mode][ROW_TERMS[k]] = value
        for name in ("pre_precharge", "main_precharge", "match_rise", "match_fall", "pre_discharge", "main_discharge"):
            if not matrix[:, ROW_TERMS.index(name)].any():
                raise CharacteriseError(f"{mode} mode: the slice run never shows {name.replace('_', ' ')}")
        residual = values - matrix[:, used] @ solution
        fitted[mode]["rms_residual"] = float(np.sqrt(np.mean(residual ** 2)))
    return fitted, delays, lp_gate


def fit_delay(samples, bits):
    """Delay by mismatch count: the worst measured where a count was seen, else t = a + b / count."""
    if len(samples) < 2:
        raise CharacteriseError(f"only {len(samples)} mismatch counts have a delay, two are needed")
    counts = sorted(samples)
    matrix = np.array([[1.0, 1.0 / count] for count in counts for _ in samples[count]])
    values = np.array([value for count in counts for value in samples[count]])
    (a, b), *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return {count: max(samples[count]) if count in samples else a + b / count for count in range(1, bits + 1)}


def leakage(waves, schedule):
    first, last = schedule.leak_cycles
    start, end = cycle_time(first), cycle_time(last + 1)
    return {name: waves.energy(waves.cumulative_energy(name), start, end) / (end - start) for name in SUPPLIES}


def transitions(edges):
    """Cycle and direction (True for rising) of every change of level in an edge list that starts low."""
    level = 0
    found = []
    for cycle, new in sorted(edges):
        if new != level:
            found.append((cycle, new == 1))
            level = new
    return found


def edge_windows(schedule):
    """Starts, in cycles, of the half-cycle windows from the first search to the cycle after the
    mode changes back. Every control edge falls on a window's start."""
    first = schedule.searches[0].cycle
    return [first + k / 2 for k in range(2 * (schedule.lp_fall + 1 - first) + 1)]


def count_at(found, start, rising):
    return sum(1 for cycle, direction in found if direction == rising and abs(cycle - start) < 1e-9)


def fit_edges(waves, supplies, leak_w, windows, counts):
    """Energy of each kind of event, fitted over half-cycle windows that open as the pins change,
    so the energy that an edge draws falls in the window that it opens."""
    cumulative = sum(waves.cumulative_energy(name) for name in supplies)
    leak = sum(leak_w[name] for name in supplies) * PHASE / 2
    matrix, values = [], []
    for start in windows:
        matrix.append(counts(start))
        values.append(waves.energy(cumulative, cycle_time(start), cycle_time(start) + PHASE / 2) - leak)
    matrix = np.array(matrix, dtype=float)
    solution, _, rank, _ = np.linalg.lstsq(matrix, np.array(values), rcond=None)
    if rank < matrix.shape[1]:
        raise CharacteriseError(f"the slice run does not separate the edges of {', '.join(supplies)}")
    return solution


def line_energies(waves, schedule, leak_w):
    """Energy of one pulse of each control line, and the share of it drawn on the falling edge."""
    windows = edge_windows(schedule)
    found = {pin: transitions(schedule.edges[pin]) for pin in ("pch_pre_b", "pch_main", "sl_en_pre", "sl_en_main")}
    result = {}
    for name in ("sl_en_pre", "sl_en_main"):
        rise, fall = fit_edges(waves, [name], leak_w, windows,
                               lambda start: [count_at(found[name], start, True), count_at(found[name], start, False)])
        result[name] = rise + fall
        result[f"{name}_fall"] = fall

    # A precharge driver also draws as its searchline enable falls. That share is booked with the
    # enable's fall, because the two never change on the same edge.
    for name, pin, enable in (("pch_pre", "pch_pre_b", "sl_en_pre"), ("pch_main", "pch_main", "sl_en_main")):
        rise, fall, released = fit_edges(waves, [name], leak_w, windows,
                                         lambda start: [count_at(found[pin], start, True),
                                                        count_at(found[pin], start, False),
                                                        count_at(found[enable], start, False)])
        result[name] = rise + fall
        result[f"{name}_fall"] = fall
        result[enable] += released
        result[f"{enable}_fall"] += released
    cumulative = waves.cumulative_energy("lp")
    shares = []
    for cycle in (schedule.lp_rise, schedule.lp_fall):
        window_start = cycle_time(cycle) + WINDOW_SHIFT
        shares.append(waves.energy(cumulative, window_start, window_start + PHASE) - leak_w["lp"] * PHASE)
    result["lp"] = sum(shares)
    result["lp_fall"] = shares[1]
    return result


def searchline_energies(waves, schedule, leak_w):
    """Energy of one searchline pulse, its share drawn as the enable falls, and one key bit's toggle."""
    pre = transitions(schedule.edges["sl_en_pre"])
    main = transitions(schedule.edges["sl_en_main"])
    keys = [transitions(schedule.edges[f"key_{bit}"]) for bit in range(WIDTH)]

    def counts(start):
        rises = PRE_BITS * count_at(pre, start, True) + MAIN_BITS * count_at(main, start, True)
        falls = PRE_BITS * count_at(pre, start, False) + MAIN_BITS * count_at(main, start, False)
        toggles = sum(count_at(found, start, True) + count_at(found, start, False) for found in keys)
        return [rises, falls, toggles]

    rise, fall, per_toggle = fit_edges(waves, ["sl"], leak_w, edge_windows(schedule), counts)
    return rise + fall, fall, per_toggle


def extract(waves, schedule):
    leak_w = leakage(waves, schedule)
    rows, delays, lp_gate = fit_rows(waves, schedule, leak_w)
    lines = line_energies(waves, schedule, leak_w)
    per_line, per_line_fall, per_toggle = searchline_energies(waves, schedule, leak_w)
    row_leak = sum(leak_w[f"row{r}"] for r in range(ROWS)) / ROWS
    total_leak = (ARRAY_WORDS * row_leak + leak_w["sl"] + leak_w["pch_pre"] + leak_w["pch_main"] + leak_w["lp"]
                  + leak_w["sl_en_pre"] + leak_w["sl_en_main"] + leak_w["wl"] * ARRAY_WORDS / ROWS + leak_w["wd"])
    for segment in ("pre", "main"):
        if not delays[f"{segment}_precharge"]:
            raise CharacteriseError(f"no {segment} segment was recharged alone with its match output rising")
    pre_delay = fit_delay(delays["pre_evaluate"], PRE_BITS)
    main_delay = fit_delay(delays["main_evaluate"], MAIN_BITS)

    fj = 1e15
    parameters = [("vdd_v", "any", 0, waves.at("v(vdd)", cycle_time(schedule.leak_cycles[0]))),
                  ("e_searchline_fj", "any", 0, per_line * fj),
                  ("e_searchline_fall_fj", "any", 0, per_line_fall * fj),
                  ("e_key_fj", "any", 0, per_toggle * fj),
                  ("e_pch_pre_line_fj", "any", 0, lines["pch_pre"] * fj),
                  ("e_pch_main_line_fj", "any", 0, lines["pch_main"] * fj),
                  ("e_sl_en_pre_line_fj", "any", 0, lines["sl_en_pre"] * fj),
                  ("e_sl_en_main_line_fj", "any", 0, lines["sl_en_main"] * fj),
                  ("e_pch_pre_line_fall_fj", "any", 0, lines["pch_pre_fall"] * fj),
                  ("e_pch_main_line_fall_fj", "any", 0, lines["pch_main_fall"] * fj),
                  ("e_sl_en_pre_line_fall_fj", "any", 0, lines["sl_en_pre_fall"] * fj),
                  ("e_sl_en_main_line_fall_fj", "any", 0, lines["sl_en_main_fall"] * fj),
                  ("e_lp_line_fj", "any", 0, lines["lp"] * fj),
                  ("e_lp_line_fall_fj", "any", 0, lines["lp_fall"] * fj),
                  ("p_leak_uw", "any", 0, total_leak * 1e6),
                  ("lp_gate_pre_match", "any", 0, float(lp_gate[True])),
                  ("lp_gate_pre_miss", "any", 0, float(lp_gate[False])),
                  ("t_pre_precharge_ps", "any", 0, max(delays["pre_precharge"]) * 1e12),
                  ("t_main_precharge_ps", "any", 0, max(delays["main_precharge"]) * 1e12)]
    for mode in ("fast", "lp"):
        fit = rows[mode]
        parameters += [("e_pre_precharge_fj", mode, 0, fit["pre_precharge"] * fj),
                       ("e_main_precharge_fj", mode, 0, fit["main_precharge"] * fj),
                       ("e_main_gate_fj", mode, 0, fit["main_gate"] * fj),
                       ("e_pre_evaluate_fj", mode, 0, fit["pre_evaluate"] * fj),
                       ("e_main_evaluate_fj", mode, 0, fit["main_evaluate"] * fj),
                       ("e_pre_release_fj", mode, 0, fit["pre_release"] * fj),
                       ("e_main_release_fj", mode, 0, fit["main_release"] * fj),
                       ("e_match_rise_fj", mode, 0, fit["match_rise"] * fj),
                       ("e_match_fall_fj", mode, 0, fit["match_fall"] * fj)]
        parameters += [("e_pre_discharge_fj", mode, k, (fit["pre_discharge"] + fit["pre_discharge_slow"] / k) * fj)
                       for k in range(1, PRE_BITS + 1)]
        parameters += [("e_main_discharge_fj", mode, k, (fit["main_discharge"] + fit["main_discharge_slow"] / k) * fj)
                       for k in range(1, MAIN_BITS + 1)]
    parameters += [("t_pre_evaluate_ps", "any", k, pre_delay[k] * 1e12) for k in range(1, PRE_BITS + 1)]
    parameters += [("t_main_evaluate_ps", "any", k, main_delay[k] * 1e12) for k in range(1, MAIN_BITS + 1)]

    notes = {f"rms_residual_{mode}_fj": rows[mode]["rms_residual"] * fj for mode in ("fast", "lp")}
    notes.update({f"held_at_zero_{mode}": len(rows[mode]["pinned"]) for mode in ("fast", "lp")})
    notes["row_leak_uw"] = row_leak * 1e6
    return parameters, notes


def parameter_file(parameters, corner, notes):
    lines = [f"# tcam16x12_model parameters at {corner}, generated by measure/characterise.py from its slice run",
             "# name mode count value"]
    for name, value in notes.items():
        lines.append(f"# {name} {value:.4g}")
    for name, mode, count, value in parameters:
        if not np.isfinite(value):
            raise CharacteriseError(f"{name} {mode} {count} is not finite")
        lines.append(f"{name} {mode} {count} {value:.6g}")
    return "\n".join(lines) + "\n"


def run_ngspice(folder, deck_name, log_name):
    (Path(folder) / ".spiceinit").write_text(kit.spiceinit())
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(Path(folder) / log_name, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT)
    text = (Path(folder) / log_name).read_text(errors="replace")
    if result.returncode != 0 or "Error" in text.replace("no error", ""):
        bad = [line for line in text.splitlines() if "rror" in line][:5]
        raise CharacteriseError(f"ngspice {deck_name} failed (exit {result.returncode}): {' | '.join(bad)}")


def characterise(folder, header, netlist, corner):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist_text = Path(netlist).read_text()
    flat = cases.row_is_flat(netlist_text)
    schedule = build_schedule()
    (folder / "slice.sp").write_text(deck(schedule, header, netlist, flat))
    run_ngspice(folder, "slice.sp", "slice.log")
    try:
        waves = Waves(folder / "slice.txt")
    except WaveformError as error:
        raise CharacteriseError(str(error)) from None
    parameters, notes = extract(waves, schedule)
    text = parameter_file(parameters, corner, notes)
    (folder / f"{corner}.params").write_text(text)
    return folder / f"{corner}.params", parameters, notes


def signoff_arguments(parser):
    """The run folder, corner header, cell netlist and corner that signoff gives a command bench."""
    for name in ("dir", "header", "netlist"):
        parser.add_argument(f"--{name}", default=os.environ.get(f"SIGNOFF_{name.upper()}"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="model parameters from a slice run of the array at one corner")
    signoff_arguments(parser)
    parser.add_argument("--output", help="copy the parameter file here")
    args = parser.parse_args(argv)
    try:
        for name in ("dir", "header", "netlist"):
            if not getattr(args, name):
                raise CharacteriseError(f"--{name} not given and its SIGNOFF variable is not set")
        path, parameters, notes = characterise(args.dir, args.header, args.netlist, args.corner)
        if args.output:
            Path(args.output).parent.mkdir(parents=True, exist_ok=True)
            Path(args.output).write_text(path.read_text())
    except (CharacteriseError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, mode, count, value in parameters:
        print(f"{name} {mode} {count} {value:.4g}")
    for name, value in notes.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
