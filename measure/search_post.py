import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from measure import cases, golden
from measure.energy import WaveformError, energy, read_wrdata

# the copy that make cases writes beside the command memory, so a run is judged on its own table
CASE_FILE = "build/cases/table.txt"
MACRO_COLUMNS = ("v(vdd)", "i(vmeas_core)")
LOGIC_COLUMNS = ("v(vddl)", "i(vmeas_logic)")

FAST_GROUP, LP_GROUP, FAST_250_GROUP = 0, 1, 2
GROUP_MODES = {FAST_GROUP: "fast", LP_GROUP: "lp", FAST_250_GROUP: "fast"}
FAST_SEARCH_HZ = 200e6


class PostError(Exception):
    pass


@dataclass
class Search:
    index: int
    group: int
    mode: str
    start_ps: int
    key: str
    result: tuple = None
    end_ps: int = None


def _int(text, line):
    if not re.fullmatch(r"-?\d+", text):
        raise PostError(f"search log: bad number {text!r} in {line!r}")
    return int(text)


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path} not found")
    searches, results, group_ends, done = {}, {}, {}, None
    clock_changes = []
    for raw in path.read_text(errors="replace").splitlines():
        line = raw.strip()
        if not line:
            continue
        words = line.split()
        kind = words[0]
        if kind == "search":
            if len(words) != 6 or words[3] not in ("fast", "lp") or not re.fullmatch(r"[01]{12}", words[5]):
                raise PostError(f"search log: garbled line {raw!r}")
            index = _int(words[1], raw)
            if index in searches:
                raise PostError(f"search log: search {index} appears twice")
            searches[index] = Search(index, _int(words[2], raw), words[3], _int(words[4], raw), words[5])
        elif kind == "result":
            if len(words) != 6 or not re.fullmatch(r"[0-9a-fA-F]{4}", words[5]) or words[3] not in ("0", "1"):
                raise PostError(f"search log: garbled line {raw!r}")
            index = _int(words[1], raw)
            if index in results:
                raise PostError(f"search log: result {index} appears twice")
            results[index] = (_int(words[2], raw), int(words[3]), _int(words[4], raw), int(words[5], 16))
        elif kind == "group_end":
            if len(words) != 3:
                raise PostError(f"search log: garbled line {raw!r}")
            group_ends[_int(words[1], raw)] = _int(words[2], raw)
        elif kind == "done":
            if len(words) != 2:
                raise PostError(f"search log: garbled line {raw!r}")
            done = _int(words[1], raw)
        elif kind == "clock":
            if len(words) != 3:
                raise PostError(f"search log: garbled line {raw!r}")
            clock_changes.append(_int(words[2], raw))
        elif kind in ("write", "clear", "mode"):
            if len(words) != 3:
                raise PostError(f"search log: garbled line {raw!r}")
        else:
            raise PostError(f"search log: unknown line {raw!r}")

    if not searches:
        raise PostError(f"{path}: no searches")
    if sorted(searches) != list(range(len(searches))):
        raise PostError(f"{path}: search numbers are not 0 to {len(searches) - 1}")
    for index in results:
        if index not in searches:
            raise PostError(f"{path}: result {index} belongs to no search")
    ordered = [searches[index] for index in range(len(searches))]
    for search in ordered:
        if search.index not in results:
            raise PostError(f"search {search.index} has no result")
        search.result = results[search.index]
    if done is None:
        raise PostError(f"{path}: the run did not reach its end (no 'done' line)")

    # Each window runs to the next search's start, so a mode-change cycle is charged to the
    # search before it. A wait for a new clock is charged to no search: the window then ends
    # where the group's next search would have started.
    for search, following in zip(ordered, ordered[1:] + [None]):
        if search.group not in group_ends:
            raise PostError(f"{path}: group {search.group} has no group_end")
        group_end = group_ends[search.group]
        if following is None:
            search.end_ps = group_end
        else:
            if following.group != search.group and following.start_ps < group_end:
                raise PostError(f"search {following.index} starts before group {search.group} ends")
            clock_wait = any(search.start_ps < t <= following.start_ps for t in clock_changes)
            search.end_ps = group_end if clock_wait and following.group != search.group else following.start_ps
        if search.end_ps <= search.start_ps:
            raise PostError(f"search {search.index}: window ends at {search.end_ps} ps, not after its start")
    return ordered


def read_latches(path, kind="latch"):
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path} not found")
    latches = {}
    for raw in path.read_text(errors="replace").splitlines():
        words = raw.split()
        if not words or words[0] != kind:
            continue
        try:
            if len(words) != 5:
                raise ValueError
            word, bit, v_d1, v_d0 = int(words[1]), int(words[2]), float(words[3]), float(words[4])
        except ValueError:
            raise PostError(f"{path}: garbled {kind} line {raw.strip()!r}") from None
        if (word, bit) in latches:
            raise PostError(f"{path}: {kind} {word} {bit} printed twice")
        latches[(word, bit)] = (v_d1, v_d0)
    return latches


def stored_bits_wrong(table, latches, supply):
    threshold = supply / 2
    wrong = 0
    for word, entry in enumerate(table.entries):
        if entry is None:
            continue
        for position, (d1, d0) in enumerate(entry):
            bit = cases.WIDTH - 1 - position
            if (word, bit) not in latches:
                raise PostError(f"run log has no latch line for word {word} bit {bit}")
            v_d1, v_d0 = latches[(word, bit)]
            if (int(v_d1 > threshold), int(v_d0 > threshold)) != (d1, d0):
                wrong += 1
    return wrong


def preset_bits_wrong(first_writes, presets, supply):
    """Latch pairs that did not start opposite to their first write, so that write proves nothing."""
    threshold = supply / 2
    wrong = 0
    for word, pairs in first_writes.items():
        for position, (d1, d0) in enumerate(pairs):
            bit = cases.WIDTH - 1 - position
            if (word, bit) not in presets:
                raise PostError(f"run log has no preset line for word {word} bit {bit}")
            v_d1, v_d0 = presets[(word, bit)]
            if (int(v_d1 > threshold), int(v_d0 > threshold)) != (1 - d1, 1 - d0):
                wrong += 1
    return wrong


def result_correct(result, vector, address):
    """A search result against the golden model: the match vector, the hit and the lowest address."""
    _, hit, addr, got = result
    got_address = addr if hit else None
    return bool(hit) == (got != 0) and got == vector and got_address == address


def _window_energies(waveform, columns, searches):
    return [energy(waveform, s.start_ps * 1e-12, s.end_ps * 1e-12, *columns) for s in searches]


def _mean(values):
    return sum(values) / len(values)


def evaluate(run_dir, case_path):
    run_dir = Path(run_dir)
    try:
        case = cases.read(case_path)
        expected, final_table = golden.replay(case)
    except (cases.CaseError, golden.UnknownEntry) as error:
        raise PostError(f"case file {case_path}: {error}") from None
    searches = read_log(run_dir / "search_log.txt")

    planned = case.searches
    if len(searches) != len(planned):
        raise PostError(f"the log has {len(searches)} searches and the case file {len(planned)}")
    for search, command in zip(searches, planned):
        if (search.group, search.key) != (command.group, command.key):
            raise PostError(f"search {search.index}: log has group {search.group} key {search.key}, "
                            f"case file has group {command.group} key {command.key}")
    for group, mode in GROUP_MODES.items():
        for search in searches:
            if search.group == group and search.mode != mode:
                raise PostError(f"search {search.index}: group {group} must run in {mode} mode, not {search.mode}")
    by_group = {group: [s for s in searches if s.group == group] for group in GROUP_MODES}
    for group, members in by_group.items():
        if not members:
            raise PostError(f"no searches in group {group}")

    try:
        supply = read_wrdata(run_dir / "supply.txt")
        logic = read_wrdata(run_dir / "logic.txt")
        macro_energy = _window_energies(supply, MACRO_COLUMNS, searches)
        logic_energy = _window_energies(logic, LOGIC_COLUMNS, searches)
    except WaveformError as error:
        raise PostError(str(error)) from None
    for search, value in zip(searches, macro_energy):
        if value <= 0:
            raise PostError(f"search {search.index}: macro energy {value:.3e} J is not positive, check the current sign")

    lines = []
    correct = {}
    for search, (vector, address, _), value in zip(searches, expected, macro_energy):
        _, hit, addr, got = search.result
        got_address = addr if hit else None
        ok = result_correct(search.result, vector, address)
        correct[search.index] = ok
        lines.append(f"search {search.index} {search.mode} key {search.key} match {got:04x} "
                     f"addr {'-' if got_address is None else got_address} hit {hit} "
                     f"expected {vector:04x} addr {'-' if address is None else address} "
                     f"energy_pj {value * 1e12:.4f} {'ok' if ok else 'WRONG'}")

    main_groups = (FAST_GROUP, LP_GROUP)
    main_count = sum(len(by_group[g]) for g in main_groups)
    correct_main = sum(correct[s.index] for g in main_groups for s in by_group[g])
    correct_250 = sum(correct[s.index] for s in by_group[FAST_250_GROUP])
    if correct_main > main_count or correct_250 > len(by_group[FAST_250_GROUP]):
        raise PostError("correct search count exceeds the number of searches")

    def group_mean(energies, group):
        return _mean([energies[s.index] for s in by_group[group]]) * 1e12

    fast_pj = group_mean(macro_energy, FAST_GROUP)
    lp_pj = group_mean(macro_energy, LP_GROUP)

    lp_searches = by_group[LP_GROUP]
    presearch_hits = sum(expected[s.index][2] for s in lp_searches)
    presearch_rate = presearch_hits / (len(lp_searches) * cases.WORDS)

    latches = read_latches(run_dir / "run.log")
    wrong_bits = stored_bits_wrong(final_table, latches, supply.column(MACRO_COLUMNS[0])[-1])
    presets = read_latches(run_dir / "run.log", "preset")
    wrong_presets = preset_bits_wrong(cases.first_writes(case), presets, supply.column(MACRO_COLUMNS[0])[-1])

    figures = [
        ("correct_searches", f"{correct_main}"),
        ("correct_searches_250mhz", f"{correct_250}"),
        ("fast_energy_pj", f"{fast_pj:.5f}"),
        ("lp_energy_pj", f"{lp_pj:.5f}"),
        ("lp_fast_ratio_pct", f"{100 * lp_pj / fast_pj:.2f}"),
        ("fast_power_mw", f"{fast_pj * 1e-12 * FAST_SEARCH_HZ * 1e3:.4f}"),
        ("logic_fast_energy_pj", f"{group_mean(logic_energy, FAST_GROUP):.5f}"),
        ("logic_lp_energy_pj", f"{group_mean(logic_energy, LP_GROUP):.5f}"),
        ("lp_presearch_match_rate", f"{presearch_rate:.4f}"),
        ("stored_bits_wrong", f"{wrong_bits}"),
        ("preset_bits_wrong", f"{wrong_presets}"),
    ]
    return lines, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="energy and correctness of the search bench")
    parser.add_argument("--run-dir", default=os.environ.get("SIGNOFF_DIR"), help="default: $SIGNOFF_DIR")
    parser.add_argument("--case", default=CASE_FILE)
    args = parser.parse_args(argv)
    try:
        if not args.run_dir:
            raise PostError("SIGNOFF_DIR is not set and no --run-dir was given")
        lines, figures = evaluate(args.run_dir, args.case)
    except PostError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
