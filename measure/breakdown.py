"""Search energy by block: a copy of the search bench with one supply node per group.

The copy is generated from benches/search.sp, the match row (spice/match_row.sp, or the
extraction of the drawn row in build/extracted), spice/tcam16x12.sp and the leaf netlists in
build/netlist. Every device of a group has its vdd connection moved to a global node fed from
vdd through a 0 V source, so the group's energy is that source's current times the supply
voltage, integrated over the search windows of the search bench's post script.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

from measure import cases, kit, search_post
from measure.energy import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
# The split deck of the dense drawn row stopped at 195.8 ns on "timestep too small" without a
# shunt; 1 Tohm from each node draws about 1 pA.
DEFAULT_OPTIONS = "method=gear reltol=1e-3 klu rshunt=1e12"

# (file or leaf, instance pattern, group); the first match wins
ASSIGNMENTS = [
    ("tcam16x12", r"xsl\d+", "sl_drivers"),
    ("tcam16x12", r"xctrl_pch_pre_b", "ctrl_pch_pre_b"),
    ("tcam16x12", r"xctrl_pch_main", "ctrl_pch_main"),
    ("tcam16x12", r"xctrl_lp", "ctrl_lp"),
    ("tcam16x12", r"xctrl_sl_en_pre", "ctrl_sl_en_pre"),
    ("tcam16x12", r"xctrl_sl_en_main", "ctrl_sl_en_main"),
    ("tcam16x12", r"xctrl_we", "ctrl_we"),
    ("tcam16x12", r"xwl\d+", "wl_drivers"),
    ("tcam16x12", r"xwd\d+", "write_drivers"),
    ("match_row", r"xc\d+", "cell_latches"),
    ("match_row", r"xsp", "pre_sense"),
    ("match_row", r"xsm", "main_sense"),
    ("match_row", r"xmp\d+", "match_gate"),
    ("ml_precharge", r"XM1", "pre_precharge"),
    ("ml_precharge", r"XM10", "main_precharge"),
    ("ml_precharge", r"XM[2-9]", "main_gating"),
]

# table rows: heading, groups
SCHEMATIC_SECTIONS = [
    ("searchline drivers", ["sl_drivers"]),
    ("control drivers", ["ctrl_pch_pre_b", "ctrl_pch_main", "ctrl_lp", "ctrl_sl_en_pre",
                         "ctrl_sl_en_main", "ctrl_we"]),
    ("pre-search segment", ["pre_precharge", "pre_sense"]),
    ("main segment", ["main_precharge", "main_gating", "main_sense"]),
    ("match gate", ["match_gate"]),
    ("at rest", ["wl_drivers", "write_drivers", "cell_latches"]),
]
# the flat extracted row names no instances, so all of its devices and wiring are one group
DRAWN_SECTIONS = [
    ("searchline drivers", ["sl_drivers"]),
    ("control drivers", ["ctrl_pch_pre_b", "ctrl_pch_main", "ctrl_lp", "ctrl_sl_en_pre",
                         "ctrl_sl_en_main", "ctrl_we"]),
    ("match row", ["rows"]),
    ("at rest", ["wl_drivers", "write_drivers"]),
]
SECTIONS = {"schematic": SCHEMATIC_SECTIONS, "drawn": DRAWN_SECTIONS}
ROW_GROUP = "rows"
EXTRACTED = ROOT / "build" / "extracted" / "match_row.spice"
LAYOUT = ROOT / "build" / "gds" / "match_row.gds"


def groups(row="schematic"):
    return [group for _, members in SECTIONS[row] for group in members]


GROUPS = groups()

# the part of vdd that no group holds, as a share of the total, before the split is suspect
UNASSIGNED_LIMIT = 0.01

PROCESS_LIBS = ("cornerMOSlv.lib", "cornerMOShv.lib")


class BreakdownError(Exception):
    pass


def node(group):
    return f"vdd_{group}"


def source(group):
    return f"vbd_{group}"


def _logical_lines(text):
    """SPICE lines with their continuations joined, comments kept as they are."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def _split_comment(line):
    code, _, comment = line.partition("$")
    return code.rstrip(), (" $" + comment if comment else "")


def move_supplies(text, scope, used):
    """Move the vdd connection of every assigned instance in text to its group's node."""
    rules = [(re.compile(pattern + r"$", re.IGNORECASE), group)
             for where, pattern, group in ASSIGNMENTS if where == scope]
    out = []
    for line in _logical_lines(text):
        code, comment = _split_comment(line)
        words = code.split()
        if words and words[0][0] in "xX" and not words[0].startswith("."):
            for pattern, group in rules:
                if pattern.match(words[0]):
                    if "vdd" not in words[1:]:
                        break
                    words = [words[0]] + [node(group) if w == "vdd" else w for w in words[1:]]
                    used.add((scope, pattern.pattern[:-1]))
                    line = " ".join(words) + comment
                    break
        out.append(line)
    return "\n".join(out) + "\n"


def move_all_supplies(text, group):
    """Move the vdd connection of every element of a flat netlist to the group's node."""
    out = []
    moved = 0
    for line in _logical_lines(text):
        code, comment = _split_comment(line)
        words = code.split()
        if words and words[0][0].isalpha() and "vdd" in words[1:]:
            words = [words[0]] + [node(group) if w == "vdd" else w for w in words[1:]]
            line = " ".join(words) + comment
            moved += 1
        out.append(line)
    if not moved:
        raise BreakdownError(f"no element of the row is on vdd, so group {group} would be empty")
    return "\n".join(out) + "\n"


def extracted_row():
    if not EXTRACTED.is_file():
        raise BreakdownError(f"{EXTRACTED} not found, run signoff extract signoff/tcam.toml match_row")
    if LAYOUT.is_file() and LAYOUT.stat().st_mtime > EXTRACTED.stat().st_mtime:
        raise BreakdownError(f"{EXTRACTED} is older than {LAYOUT}, run signoff extract signoff/tcam.toml match_row")
    return EXTRACTED.read_text()


def case_files(row):
    """Latch presets and saved latch nodes named as the simulated row names them."""
    flat = row == "drawn"
    try:
        case = cases.read(ROOT / search_post.CASE_FILE)
        return cases.initial_conditions(case, search_post.CASE_FILE, flat) + cases.latch_probes(flat)
    except cases.CaseError as error:
        raise BreakdownError(str(error)) from None


def leaf_text(name):
    path = ROOT / "build" / "netlist" / f"{name}.spice"
    if not path.is_file():
        raise BreakdownError(f"{path} not found, run make netlist first")
    return path.read_text()


def leaf_names():
    config = tomllib.loads((ROOT / "signoff" / "tcam.toml").read_text())
    return config["library"]["cells"]


def corner(name):
    limits = tomllib.loads((ROOT / "signoff" / "tcam.limits.toml").read_text())
    for entry in limits["corner"]:
        if entry["name"] == name:
            return entry
    raise BreakdownError(f"no corner {name!r} in the limits file")


def header(corner_entry, options):
    models = kit.KIT / "libs.tech" / "ngspice" / "models"
    lines = [f".lib {models / lib} mos_{corner_entry['process']}" for lib in PROCESS_LIBS]
    lines.append(f".include {kit.KIT / 'libs.ref' / 'sg13g2_stdcell' / 'spice' / 'sg13g2_stdcell.spice'}")
    lines.append(f".options {options}")
    lines.append(f".temp {corner_entry['temp']}")
    return lines


def make_deck(corner_name, options, row="schematic"):
    """The split copy of the search bench: the run folder's files, by name."""
    if row not in SECTIONS:
        raise BreakdownError(f"no row {row!r}")
    group_names = groups(row)
    used = set()
    scopes = ("ml_precharge", "match_row", "tcam16x12") if row == "schematic" else ("tcam16x12",)
    cells = ["* leaf netlists" + (", ml_precharge split by group" if row == "schematic" else "")]
    for name in leaf_names():
        text = leaf_text(name)
        if name == "ml_precharge" and row == "schematic":
            text = move_supplies(text, "ml_precharge", used)
        cells.append(text)
    if row == "schematic":
        cells.append(move_supplies((ROOT / "spice" / "match_row.sp").read_text(), "match_row", used))
    else:
        cells.append(move_all_supplies(extracted_row(), ROW_GROUP))
    cells.append(move_supplies((ROOT / "spice" / "tcam16x12.sp").read_text(), "tcam16x12", used))
    missing = [(where, pattern) for where, pattern, _ in ASSIGNMENTS
               if where in scopes and (where, pattern) not in used]
    if missing:
        raise BreakdownError(f"no instance matched {missing}; the netlists have changed")

    entry = corner(corner_name)
    bench = (ROOT / "benches" / "search.sp").read_text()
    lines = _logical_lines(bench)
    title = lines[0]
    deck = [title + f", supply split by block, {row} row",
            "* generated by measure/breakdown.py from benches/search.sp; do not edit"]
    deck += header(entry, options)
    deck.append(".include cells.spice")
    deck.append(f".global {' '.join(node(g) for g in group_names)}")

    seen_run = seen_meter = seen_cases = False
    for line in lines[1:]:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".include":
            target = line.split()[1]
            if target.endswith(("match_row.sp", "tcam16x12.sp")):
                continue
            if target.endswith("search_ic.sp"):
                seen_cases = True
                line = ".include search_ic.sp"
            else:
                line = f".include {(ROOT / 'benches' / target).resolve()}"
        elif word == ".param" and re.match(r"\.param\s+vdd\s*=", line, re.IGNORECASE):
            line = f".param vdd={entry['vdd']}"
        line = line.replace("$ROOT", str(ROOT))
        deck.append(line)
        if word == "vmeas_core":
            seen_meter = True
            deck.append("* one ammeter per group, each from the metered core supply")
            deck += [f"{source(g)} vdd {node(g)} 0" for g in group_names]
            deck.append(".save " + " ".join(f"i({source(g)})" for g in group_names))
        if word in ("run", "tran") and not seen_run:
            seen_run = True
            deck.append("wrdata breakdown.txt v(vdd) i(vmeas_core) "
                        + " ".join(f"i({source(g)})" for g in group_names))
    if not (seen_meter and seen_run and seen_cases):
        raise BreakdownError("benches/search.sp has no vmeas_core source, no run or tran command "
                             "or no search_ic.sp include")
    return {"run.sp": "\n".join(deck) + "\n", "cells.spice": "\n".join(cells),
            "search_ic.sp": case_files(row), ".spiceinit": kit.spiceinit(("set norefvalue", "set numdgt=10")), "row.txt": row + "\n"}


def write_deck(run_dir, corner_name, options, row):
    run_dir.mkdir(parents=True, exist_ok=True)
    for name, text in make_deck(corner_name, options, row).items():
        (run_dir / name).write_text(text)


def run_deck(run_dir, corner_name, options, row="schematic"):
    write_deck(run_dir, corner_name, options, row)
    (run_dir / "options.txt").write_text(options + "\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(run_dir / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_dir, stdout=log,
                                stderr=subprocess.STDOUT,
                                env=dict(os.environ, SPICE_USERINIT_DIR=str(run_dir))).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (run_dir / "cpu.txt").write_text(f"{cpu:.0f}\n")
    if status != 0:
        raise BreakdownError(f"ngspice exited with {status}, see {run_dir / 'run.log'}")


def tabulate(run_dir, row="schematic"):
    """Mean energy per search of every group in each mode, in fJ, and the bench's own figures."""
    group_names = groups(row)
    try:
        lines, figures = search_post.evaluate(run_dir, ROOT / search_post.CASE_FILE)
    except search_post.PostError as error:
        raise BreakdownError(str(error)) from None
    searches = search_post.read_log(run_dir / "search_log.txt")
    try:
        wave = read_wrdata(run_dir / "breakdown.txt")
        columns = ["i(vmeas_core)"] + [f"i({source(g)})" for g in group_names]
        result = {}
        for mode_group, label in ((search_post.FAST_GROUP, "fast"), (search_post.LP_GROUP, "lp")):
            members = [s for s in searches if s.group == mode_group]
            for column in columns:
                values = search_post._window_energies(wave, ("v(vdd)", column), members)
                result[(column, label)] = search_post._mean(values) * 1e15
    except WaveformError as error:
        raise BreakdownError(str(error)) from None

    for label in ("fast", "lp"):
        total = result[("i(vmeas_core)", label)]
        assigned = sum(result[(f"i({source(g)})", label)] for g in group_names)
        if abs(total - assigned) > UNASSIGNED_LIMIT * abs(total):
            raise BreakdownError(f"{label}: groups sum to {assigned:.1f} fJ against {total:.1f} fJ "
                                 "on vdd, so some device is on no group")
    return result, lines, dict(figures)


def format_table(result, figures, title, row="schematic"):
    def value(group, label):
        return result[(f"i({source(group)})", label)]

    rows = [f"{title}", "",
            "| Group | Block | Fast (fJ) | Low-power (fJ) |",
            "|---|---|---|---|"]
    for heading, members in SECTIONS[row]:
        for group in members:
            rows.append(f"| {heading} | {group} | {value(group, 'fast'):.1f} | {value(group, 'lp'):.1f} |")
        if len(members) > 1:
            fast = sum(value(g, "fast") for g in members)
            low = sum(value(g, "lp") for g in members)
            rows.append(f"| {heading} | subtotal | {fast:.1f} | {low:.1f} |")
    fast_total = result[("i(vmeas_core)", "fast")]
    lp_total = result[("i(vmeas_core)", "lp")]
    rows.append(f"| total on vdd | | {fast_total:.1f} | {lp_total:.1f} |")
    rows.append("")
    for name in ("correct_searches", "correct_searches_250mhz", "fast_energy_pj", "lp_energy_pj",
                 "lp_fast_ratio_pct", "stored_bits_wrong"):
        rows.append(f"{name} = {figures[name]}")
    return "\n".join(rows) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="search energy by block, from a split copy of the search bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--options", default=DEFAULT_OPTIONS, help=f"ngspice options (default {DEFAULT_OPTIONS!r})")
    parser.add_argument("--row", choices=tuple(SECTIONS), default="schematic",
                        help="the schematic row, or the drawn row as build/extracted/match_row.spice holds it")
    parser.add_argument("--out", default=None,
                        help="run folder (default build/breakdown/CORNER, build/breakdown/drawn_CORNER for the drawn row)")
    parser.add_argument("--deck-only", action="store_true", help="write the deck and stop")
    parser.add_argument("--table-only", action="store_true", help="tabulate a finished run")
    args = parser.parse_args(argv)
    folder = args.corner if args.row == "schematic" else f"drawn_{args.corner}"
    run_dir = Path(args.out or ROOT / "build" / "breakdown" / folder).resolve()
    try:
        if args.deck_only:
            write_deck(run_dir, args.corner, args.options, args.row)
            print(f"deck written to {run_dir / 'run.sp'}")
            return 0
        if not args.table_only:
            run_deck(run_dir, args.corner, args.options, args.row)
        recorded = (run_dir / "row.txt").read_text().strip() if (run_dir / "row.txt").is_file() else "schematic"
        if recorded != args.row:
            raise BreakdownError(f"{run_dir} holds a run of the {recorded} row, not the {args.row} row")
        result, lines, figures = tabulate(run_dir, args.row)
        options = (run_dir / "options.txt").read_text().strip()
        cpu_file = run_dir / "cpu.txt"
        cpu = f", {int(cpu_file.read_text()) / 60:.1f} CPU minutes" if cpu_file.is_file() else ""
    except (BreakdownError, OSError, KeyError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    title = (f"Energy per search by block, {args.row} row, corner {args.corner}, options "
             f"'{options}', run {run_dir.relative_to(ROOT) if run_dir.is_relative_to(ROOT) else run_dir}{cpu}")
    table = format_table(result, figures, title, args.row)
    (run_dir / "table.md").write_text(table)
    for line in lines:
        print(line)
    print(table, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
