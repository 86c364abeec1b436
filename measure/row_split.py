import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from measure import kit
from measure.breakdown import corner, header, leaf_text
from measure.energy import WaveformError, energy, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "row_split.sp"
EXTRACTED = ROOT / "build" / "extracted" / "match_row.spice"
LAYOUT = ROOT / "build" / "gds" / "match_row.gds"
OPTIONS = "method=gear reltol=1e-4 klu rshunt=1e12"
LEAVES = ["pch_pre_driver", "pch_main_driver", "lp_driver", "sl_en_pre_driver", "sl_en_main_driver", "sl_driver"]

PHASE = 2.5e-9
FAST_STARTS = (7.5e-9, 12.5e-9)
LP_STARTS = (27.5e-9, 37.5e-9)
WINDOW = {"fast": 2 * PHASE, "lp": 4 * PHASE}

ROW_GROUPS = ["pre_precharge", "main_precharge", "lp_gate", "main_gate", "pre_sense", "main_sense",
              "match_gate", "cells_pre", "cells_main", "row_rest"]
DRIVER_GROUPS = ["drv_pch_pre", "drv_pch_main", "drv_lp", "drv_sl_en_pre", "drv_sl_en_main", "sl_pre", "sl_main"]
LABELS = {
    "pre_precharge": "pre-search precharge (M1)",
    "main_precharge": "main precharge (M10)",
    "lp_gate": "low-power nand, `gate_lp` (M2 to M5)",
    "main_gate": "main nand, `pch_main_b` (M6 to M9)",
    "pre_sense": "pre-search sense",
    "main_sense": "main sense",
    "match_gate": "match gate",
    "cells_pre": "cells, bits 11 to 9",
    "cells_main": "cells, bits 8 to 0",
    "row_rest": "wiring to `vdd`",
    "drv_pch_pre": "`pch_pre_b` driver and line",
    "drv_pch_main": "`pch_main` driver and line",
    "drv_lp": "`lp` driver and line",
    "drv_sl_en_pre": "`sl_en_pre` driver and line",
    "drv_sl_en_main": "`sl_en_main` driver and line",
    "sl_pre": "searchline drivers, bits 11 to 9",
    "sl_main": "searchline drivers, bits 8 to 0",
}
ROWS_IN_ARRAY = 16
QUIET = 0.9e-9


class SplitError(Exception):
    pass


def device_group(terminals):
    """Group of an extracted device from its drain, gate and source nets.

    The extracted row is flat, so the groups are told apart by the nets that Magic names after
    the schematic's instances (xpch_gate_lp, xsp_keep, xc11_d1 and so on)."""
    drain, gate, source = terminals[:3]
    channel = {drain, source}
    if gate == "pch_pre_b" and "mlp" in channel:
        return "pre_precharge"
    if gate == "xpch_pch_main_b" and "mlm" in channel:
        return "main_precharge"
    if channel & {"xpch_gate_lp", "xpch_lp_stack"}:
        return "lp_gate"
    if channel & {"xpch_pch_main_b", "xpch_main_stack"}:
        return "main_gate"
    if channel & {"xsp_keep", "mlp_miss"}:
        return "pre_sense"
    if channel & {"xsm_keep", "mlm_miss"}:
        return "main_sense"
    if channel & {"match", "match_stack"}:
        return "match_gate"
    cell = [int(m.group(1)) for net in terminals[:3] if (m := re.match(r"xc(\d+)_", net))]
    if cell:
        return "cells_pre" if cell[0] >= 9 else "cells_main"
    return "row_rest"


def split_row(text):
    """The flat extracted row with every element's vdd moved to its group's global node."""
    out, counts = [], dict.fromkeys(ROW_GROUPS, 0)
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xXcC" and "vdd" in words[1:]:
            nets = [w for w in words[1:] if "=" not in w]
            group = device_group(nets) if words[0][0] in "xX" else "row_rest"
            counts[group] += 1
            words = [words[0]] + [f"vdd_{group}" if w == "vdd" else w for w in words[1:]]
            line = " ".join(words)
        out.append(line)
    missing = [g for g in ROW_GROUPS if g not in ("row_rest",) and not counts[g]]
    if missing:
        raise SplitError(f"no device of the extracted row fell in {missing}; the row's net names have changed")
    return "\n".join(out) + "\n", counts


def write_run(run_dir, corner_name, options, extracted=None):
    if extracted is None:
        extracted = EXTRACTED
        if not extracted.is_file():
            raise SplitError(f"{extracted} not found, run signoff extract signoff/tcam.toml match_row")
        if LAYOUT.is_file() and LAYOUT.stat().st_mtime > extracted.stat().st_mtime:
            raise SplitError(f"{extracted} is older than {LAYOUT}, run signoff extract signoff/tcam.toml match_row")
    entry = corner(corner_name)
    row, counts = split_row(extracted.read_text())
    cells = ["* line and searchline drivers"] + [leaf_text(name) for name in LEAVES]
    cells += ["* match_row, extracted, supply split by group", row]
    lines = DECK.read_text().splitlines()
    deck = [lines[0]] + header(entry, options)
    for line in lines[1:]:
        if re.match(r"\.param\s+vdd\s*=", line, re.IGNORECASE):
            line = f".param vdd={entry['vdd']}"
        deck.append(line)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "run.sp").write_text("\n".join(deck) + "\n")
    (run_dir / "cells.spice").write_text("\n".join(cells))
    (run_dir / ".spiceinit").write_text(kit.spiceinit(("set norefvalue", "set numdgt=10")))
    return counts


def run(run_dir):
    with open(run_dir / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, SPICE_USERINIT_DIR=str(run_dir))).returncode
    if status != 0:
        raise SplitError(f"ngspice exited with {status}, see {run_dir / 'run.log'}")


def value_at(wave, name, t):
    time, values = wave.time, wave.column(name)
    k = next(i for i, s in enumerate(time) if s >= t)
    return values[k]


def wrong_decisions(nodes, vdd):
    """Each measured search must precharge and then discharge mlp, leave mlm low at the end and
    keep match low; low-power mode must not precharge mlm behind the pre-search miss."""
    half, wrong = vdd / 2, []
    checks = []
    for start in FAST_STARTS:
        checks += [("v(xdut.mlp)", start + 2.45e-9, True), ("v(xdut.mlm)", start + 2.45e-9, True),
                   ("v(xdut.mlp)", start + 4.95e-9, False), ("v(xdut.mlm)", start + 4.95e-9, False),
                   ("v(match)", start + 4.95e-9, False)]
    for start in LP_STARTS:
        checks += [("v(xdut.mlp)", start + 2.45e-9, True), ("v(xdut.mlp)", start + 4.95e-9, False),
                   ("v(xdut.mlm)", start + 7.45e-9, False), ("v(xdut.mlp)", start + 9.95e-9, False),
                   ("v(xdut.mlm)", start + 9.95e-9, False), ("v(match)", start + 9.95e-9, False)]
    for name, t, high in checks:
        if (value_at(nodes, name, t) > half) != high:
            wrong.append(f"{name} {'low' if high else 'high'} at {t * 1e9:.2f} ns")
    return wrong


def group_energies(wave):
    """fJ per search of every group in each mode, the mean of the two measured searches, with the
    quiet-interval power of each group times the window as its leakage share."""
    result = {}
    columns = ["total"] + ROW_GROUPS + DRIVER_GROUPS
    for mode, starts in (("fast", FAST_STARTS), ("lp", LP_STARTS)):
        for group in columns:
            current = "supply" if group == "total" else f"i(vbd_{group})"
            values = [energy(wave, s, s + WINDOW[mode], "v(vdd)", current) for s in starts]
            end = starts[-1] + WINDOW[mode] - 0.05e-9
            quiet = energy(wave, end - QUIET, end, "v(vdd)", current) / QUIET
            result[(group, mode)] = sum(values) / len(values) * 1e15
            result[(group, mode, "leak")] = quiet * WINDOW[mode] * 1e15
            result[(group, mode, "spread")] = abs(values[0] - values[1]) * 1e15
            phases = []
            for k in range(round(WINDOW[mode] / PHASE)):
                t = starts[-1] + k * PHASE
                phases.append(energy(wave, t, t + PHASE, "v(vdd)", current) * 1e15)
            result[(group, mode, "phases")] = phases
    return result


def table(result, title):
    def row(group):
        fast, low = result[(group, "fast")], result[(group, "lp")]
        phases = " / ".join(f"{e:.2f}" for e in result[(group, "lp", "phases")])
        fast_phases = " / ".join(f"{e:.2f}" for e in result[(group, "fast", "phases")])
        return (f"| {LABELS[group]} | {fast:.2f} | {low:.2f} | {low - fast:+.2f} | "
                f"{fast_phases} | {phases} | {result[(group, 'fast', 'leak')]:.3f}, {result[(group, 'lp', 'leak')]:.3f} |")

    head = ["| Group | Fast (fJ) | Low-power (fJ) | Difference (fJ) | Fast by phase | Low-power by phase | Leakage share, fast and low-power |",
            "|---|---|---|---|---|---|---|"]
    lines = [title, "", "Row, one word:", ""] + head + [row(g) for g in ROW_GROUPS]
    fast = sum(result[(g, "fast")] for g in ROW_GROUPS)
    low = sum(result[(g, "lp")] for g in ROW_GROUPS)
    lines.append(f"| row total | {fast:.2f} | {low:.2f} | {low - fast:+.2f} | | | |")
    lines += ["", f"Drivers and lines, whole search (one word's share is 1/{ROWS_IN_ARRAY}):", ""] + head
    lines += [row(g) for g in DRIVER_GROUPS]
    fast_all = result[("total", "fast")]
    low_all = result[("total", "lp")]
    lines.append(f"| bench total on `vdd` | {fast_all:.2f} | {low_all:.2f} | {low_all - fast_all:+.2f} | | | |")
    spread = max(result[(g, m, "spread")] for g in ROW_GROUPS + DRIVER_GROUPS for m in ("fast", "lp"))
    lines += ["", f"largest difference between the two measured searches of a mode: {spread:.3f} fJ"]
    return "\n".join(lines) + "\n"


def evaluate(run_dir, corner_name):
    try:
        wave = read_wrdata(run_dir / "row_split_supplies.txt")
        nodes = read_wrdata(run_dir / "row_split_nodes.txt")
    except WaveformError as error:
        raise SplitError(str(error)) from None
    wave.columns["supply"] = [-i for i in wave.column("i(vmacro)")]
    vdd = corner(corner_name)["vdd"]
    wrong = wrong_decisions(nodes, vdd)
    result = group_energies(wave)
    assigned = {m: sum(result[(g, m)] for g in ROW_GROUPS + DRIVER_GROUPS) for m in ("fast", "lp")}
    return result, wrong, assigned


def main(argv=None):
    parser = argparse.ArgumentParser(description="one word's pre-search miss by device group, both modes")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--options", default=OPTIONS)
    parser.add_argument("--out", default=None, help="run folder (default build/row_split/CORNER)")
    parser.add_argument("--extracted", type=Path, default=None,
                        help="another extraction of the row to split (default build/extracted/match_row.spice)")
    parser.add_argument("--table-only", action="store_true", help="tabulate a finished run")
    args = parser.parse_args(argv)
    run_dir = Path(args.out or ROOT / "build" / "row_split" / args.corner).resolve()
    try:
        if not args.table_only:
            counts = write_run(run_dir, args.corner, args.options, args.extracted)
            print("devices by group: " + ", ".join(f"{g} {n}" for g, n in counts.items()))
            run(run_dir)
        result, wrong, assigned = evaluate(run_dir, args.corner)
    except (SplitError, WaveformError, OSError, KeyError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    where = run_dir.relative_to(ROOT) if run_dir.is_relative_to(ROOT) else run_dir
    source = args.extracted or EXTRACTED.relative_to(ROOT)
    title = f"Pre-search miss by device group, row {source}, corner {args.corner}, options '{args.options}', run {where}"
    text = table(result, title)
    text += (f"rest of the bench on vdd (gate loads of the other rows, kit parts): "
             f"{result[('total', 'fast')] - assigned['fast']:.2f} fJ fast, "
             f"{result[('total', 'lp')] - assigned['lp']:.2f} fJ low-power\n")
    text += f"wrong_decisions = {len(wrong)}\n" + "".join(f"wrong: {w}\n" for w in wrong)
    (run_dir / "table.md").write_text(text)
    print(text, end="")
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main())
