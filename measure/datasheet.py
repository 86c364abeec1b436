import argparse
import csv
import json
import re
import subprocess
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
ARRAY_CORNERS = ["tt", "ss_cold", "ff_hot"]
CORNER_TEXT = {
    "tt": "typical, 1.2 V, 25 C",
    "ss_cold": "slow, 1.08 V, 0 C",
    "ff_hot": "fast, 1.32 V, 100 C",
    "sf_cold": "slow n fast p, 1.08 V, 0 C",
    "fs_hot": "fast n slow p, 1.32 V, 100 C",
}
# What every timing figure assumes of the load on `match`.
MATCH_LOAD = ("Every figure holds for one kit `sg13g2_buf_1` input at each `match` pin and no wire. A wire on "
              "`match` slows its fall on a miss and its rise after one. At ss_cold a heavier load can read a miss "
              "as a hit, or a hit as a miss.")
# The search bench runs its 250 MHz searches on nominal devices only.
STRETCH_250_NOMINAL = (
    "The 250 MHz stretch row is met on nominal devices only: 8 of the 8 fast searches at 250 MHz are right at "
    "every corner. With mismatch at ss_cold it fails. A 2.0 ns evaluate phase leaves 1.412 ns for "
    "pin-to-`match` after the controller's 588 ps, and mismatch samples slower than that read a single-bit miss "
    "as a hit. The routed controller is timed at 2.5 ns only.")
FIGURE = re.compile(r"^(\w+) = ([-+]?[0-9.]+(?:e[-+]?\d+)?)\s*$")


class DatasheetError(Exception):
    pass


def figures(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} not found; run signoff run on its configuration first")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def need(values, name, where):
    if name not in values:
        raise DatasheetError(f"{where} does not print {name}")
    return values[name]


class Runs:
    def __init__(self, root):
        self.root = Path(root)
        self.tcam = self.root / "tcam"
        self.row = self.root / "match_row"
        self.array = self.root / "tcam16x12"
        for folder in (self.tcam, self.row, self.array):
            if not (folder / "report.json").is_file():
                raise DatasheetError(f"{folder}/report.json not found; run signoff run on its configuration first")
        self.report = json.loads((self.tcam / "report.json").read_text())
        self.row_report = json.loads((self.row / "report.json").read_text())
        self.array_report = json.loads((self.array / "report.json").read_text())

    def bench(self, bench, corner, log):
        return figures(self.tcam / "spec" / bench / corner / log)

    def values(self):
        with open(self.tcam / "spec" / "values.csv") as handle:
            return list(csv.DictReader(handle))


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def plot_waves(path, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    data = np.loadtxt(path, skiprows=1)
    names = Path(path).read_text().splitlines()[0].split()
    column = {name: data[:, k] for k, name in enumerate(names)}
    time = column["time"] * 1e9
    # row bench: fast searches evaluate at 5 ns (bit 0 missing) and 10 ns (exact); low-power
    # searches evaluate the main segment at 20 ns (bit 4 missing) and 40 ns (exact)
    cases = [("fast mode", [(5.0, "single-bit miss"), (10.0, "match")]),
             ("low-power mode", [(20.0, "single-bit miss"), (40.0, "match")])]
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=110, sharey=True)
    for axis, (title, searches) in zip(axes, cases):
        for start, label in searches:
            window = (time >= start - 1.0) & (time <= start + 2.5)
            axis.plot(time[window] - start, column["v(xdut.mlm)"][window], label=f"mlm, {label}")
            axis.plot(time[window] - start, column["v(match)"][window], ":", label=f"match, {label}")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time from the evaluate clock edge (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("volts")
    axes[1].legend(fontsize=7, loc="center right")
    figure.tight_layout()
    figure.savefig(output)


def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def write(runs, doc_dir, pending_path, label=None):
    doc_dir = Path(doc_dir)
    report = runs.report
    status = {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}
    search = {corner: runs.bench("search", corner, "post.log") for corner in CORNERS}
    row = {corner: runs.bench("row", corner, "run.log") for corner in CORNERS}
    model = {corner: runs.bench("model", corner, "command.log") for corner in CORNERS}
    random_table = runs.bench("random_table", "tt", "command.log")
    flow = figures(next((runs.tcam / "spec" / "flow").glob("*/command.log"), runs.tcam / "spec/flow/missing"))
    controller = figures(next((runs.tcam / "spec" / "controller").glob("*/command.log"),
                              runs.tcam / "spec/controller/missing"))
    area = runs.row_report["figures"].get("match_row.area_um2")
    array_area = runs.array_report["figures"].get("tcam16x12.area_um2")
    if area is None or array_area is None:
        raise DatasheetError("the match_row or tcam16x12 report has no area")
    array = {corner: figures(runs.array / "spec" / "array" / corner / "post.log") for corner in ARRAY_CORNERS}
    waves = runs.tcam / "spec/row/tt/row_waves.txt"
    plot_waves(waves, doc_dir / "matchline.png")
    fill = (doc_dir / "fill_sweep.md")
    if not fill.is_file():
        raise DatasheetError("doc/fill_sweep.md not found; run make fill-sweep first")
    fill_rows = [line for line in fill.read_text().splitlines() if re.match(r"\| \d+ \|", line)]
    pending = [line for line in Path(pending_path).read_text().splitlines() if line and not line.startswith("#")]
    label = label or commit()

    lines = [
        "# TCAM16x12 datasheet",
        "",
        f"Generated by measure/datasheet.py (`make datasheet`) from the runs of `signoff run` on "
        f"signoff/tcam.toml, signoff/match_row.toml and signoff/tcam16x12.toml at commit {label}, and from "
        "doc/fill_sweep.md. Each table names where its figures come from: the extracted leaves (the drawn row "
        "and the drawn drivers, each as Magic extracts it, joined by the hand-written array netlist), the "
        "extracted array (the whole drawn macro as Magic extracts it), the real-number model, or the routed "
        "controller.",
        "",
        "The macro is a 16-word by 12-bit ternary CAM for a longest-prefix-match route table, built from "
        "1.2 V sg13_lv devices of IHP SG13G2. Every bit of a word holds one, zero or don't-care, and a "
        "search returns the match vector and the lowest matching address, so a table sorted by prefix "
        "length, longest first, gives the longest match. Each matchline is split into a 3-bit pre-search segment "
        "(bits 11 to 9) and a 9-bit main segment. In fast mode both segments are precharged and evaluated "
        "together. In low-power mode the main segment of a word is precharged only where its pre-search "
        "segment matched, which saves the energy of most main segments.",
        "",
        "## Modes and timing",
        "",
        "The controller runs at 400 MHz, one phase a clock cycle. The match vector is captured on the "
        "rising edge that ends the last phase, and the response (`rsp_valid`, `rsp_hit`, `rsp_addr`, "
        "`rsp_match`) is registered one cycle later. A write takes three cycles.",
        "",
        table(["Mode", "Search rate", "Phases of 2.5 ns", "Match valid at", "Response"],
              [["fast", "200 MHz (5 ns)", "precharge, evaluate", "end of phase 2", "one cycle after capture"],
               ["low-power", "100 MHz (10 ns)", "pre-search precharge and evaluate, main precharge and evaluate",
                "end of phase 4", "one cycle after capture"]]),
        "",
        f"At slow, 1.08 V and 0 C a single-bit miss takes the match output low "
        f"{need(row['ss_cold'], 'pin_to_match_ns', 'row bench'):.3f} ns after the `sl_en_main` pin rises "
        f"(row bench, extracted leaves). {MATCH_LOAD} The routed controller launches `sl_en` "
        f"{need(flow, 'launch_delay_ns', 'flow bench'):.3f} ns after its clock port at its slow corner, and the "
        f"match path then keeps {need(flow, 'match_slack_slow_ns', 'flow bench'):.3f} ns of setup slack with a 5% derate.",
        "",
        "## Ports",
        "",
        table(["Macro port", "Direction", "Function"],
              [["`vdd`, `vss`", "supply", "1.2 V (1.08 to 1.32 V); its current is the search energy"],
               ["`wl_in[15:0]`", "in", "decoded wordline request"],
               ["`we`, `wd1[11:0]`, `wd0[11:0]`", "in", "write enable and the two stored bits of each column"],
               ["`key[11:0]`", "in", "search key, bit 11 most significant"],
               ["`sl_en_pre`, `sl_en_main`", "in", "searchline enables of bits 11 to 9 and 8 to 0; each also releases its segment's precharge"],
               ["`pch_pre_b`, `pch_main`, `lp`", "in", "precharge controls and mode"],
               ["`match[15:0]`", "out", "high where both segments of a word match. " + MATCH_LOAD]]),
        "",
        table(["Controller port", "Direction", "Function"],
              [["`clk`, `rst_n`", "in", "400 MHz clock, asynchronous active-low reset"],
               ["`mode_lp`", "in", "low-power mode, changed only while idle"],
               ["`req_valid`, `req_ready`", "in, out", "one request at a time"],
               ["`req_write`, `req_clear`", "in", "write, or write the empty code"],
               ["`req_addr[3:0]`, `req_value[11:0]`, `req_care[11:0]`, `req_key[11:0]`", "in", "entry or key"],
               ["`rsp_valid`, `rsp_hit`, `rsp_addr[3:0]`, `rsp_match[15:0]`", "out", "result of each search"]]),
        "",
        "## Energy and power",
        "",
        "Energy per search is the integral of the `vdd` current times its voltage over each search window. "
        "The first table comes from the search bench (full array, extracted leaves, controller cosimulated, "
        "eight keys in each mode) and from the model bench (the model against the full array on the same "
        "keys, the table preset).",
        "",
        table(["Corner", "Fast pJ", "Low-power pJ", "Ratio %", "Fast, 200 MHz, mW", "Low-power, 100 MHz, mW",
               "Model error fast %", "Model error low-power %"],
              [[f"{corner} ({CORNER_TEXT[corner]})",
                f"{need(search[corner], 'fast_energy_pj', 'search bench'):.3f}",
                f"{need(search[corner], 'lp_energy_pj', 'search bench'):.3f}",
                f"{need(search[corner], 'lp_fast_ratio_pct', 'search bench'):.1f}",
                f"{need(search[corner], 'fast_power_mw', 'search bench'):.3f}",
                f"{need(search[corner], 'lp_energy_pj', 'search bench') * 0.1:.3f}",
                f"{need(model[corner], 'fast_energy_signed_error_pct', 'model bench'):+.1f}",
                f"{need(model[corner], 'lp_energy_signed_error_pct', 'model bench'):+.1f}"] for corner in CORNERS]),
        "",
        ("Every search of the search bench at 200 and 100 MHz returned the right match vector and address "
         "at every corner." if all(need(search[corner], "correct_searches", "search bench") == 16 for corner in CORNERS)
         else "Some searches of the search bench at 200 and 100 MHz returned a wrong answer.")
        + " The searches at 250 MHz (stretch) are eight fast searches of their own.",
        "",
        (STRETCH_250_NOMINAL
         if all(need(search[corner], "correct_searches_250mhz", "search bench") == 8 for corner in CORNERS)
         else "The 250 MHz stretch row is missed on nominal devices: some of the fast searches at 250 MHz "
              "returned a wrong answer."),
        "",
        table(["Corner", "Correct, 200 and 100 MHz", "Correct at 250 MHz"],
              [[corner, f"{need(search[corner], 'correct_searches', 'search bench'):.0f} of 16",
                f"{need(search[corner], 'correct_searches_250mhz', 'search bench'):.0f} of 8"] for corner in CORNERS]),
        "",
        "On the fixed-seed random table (seed 1: 16 entries, a quarter of all bits don't-care; seed 2: "
        "32 keys), the model at typical gives "
        f"{need(random_table, 'fast_energy_pj', 'random_table bench'):.3f} pJ in fast mode and "
        f"{need(random_table, 'lp_energy_pj', 'random_table bench'):.3f} pJ in low-power mode, a ratio of "
        f"{need(random_table, 'lp_energy_ratio_pct', 'random_table bench'):.1f}% (limit 75%, stretch 65%), with a "
        f"pre-search match rate of {need(random_table, 'presearch_match_rate', 'random_table bench'):.3f} "
        "(random_table bench, model).",
        "",
        "Energy against table fill, on the model at typical, with the first entries of the random table "
        "written and the others cleared:",
        "",
        "![Energy per search against table fill](fill_sweep.png)",
        "",
        table(["Routes", "Fast pJ", "Low-power pJ", "Ratio %", "Pre-search match rate"],
              [[cell.strip() for cell in line.strip("|").split("|")] for line in fill_rows]),
        "",
        "## Matchline timing and margins",
        "",
        "From the row bench: the critical row with its real drivers and the load of 15 other rows, "
        "extracted leaves. The miss delay runs from the searchline edge to the sense trip for a single-bit miss, "
        "the match margin is the matching matchline above the sense trip at the end of evaluation, and the "
        "precharge overlap is negative where the precharge is off before the first searchline starts to "
        "rise, with the precharge pins lagging the enables by 0.25 ns.",
        "",
        table(["Corner", "Miss delay, ns", "Match margin, mV", "Precharge overlap, ps", "Pin to match, ns", "Wrong decisions"],
              [[corner, f"{need(row[corner], 'miss_delay_ns', 'row bench'):.3f}",
                f"{need(row[corner], 'match_margin_mv', 'row bench'):.0f}",
                f"{need(row[corner], 'pch_overlap_ps', 'row bench'):.0f}",
                f"{need(row[corner], 'pin_to_match_ns', 'row bench'):.3f}",
                f"{need(row[corner], 'wrong_decisions', 'row bench'):.0f}"] for corner in CORNERS]),
        "",
        "The specification's limits are a miss delay of at most 1.5 ns at slow, 1.08 V and 0 C, and a "
        "match margin of at least 150 mV at fast, 1.32 V and 100 C.",
        "",
        "![Main matchline and match output, single-bit miss and match, in each mode, tt](matchline.png)",
        "",
        "## Mismatch",
        "",
        table(["Row", "Samples and corner", "Result", "Status"], mismatch_rows(runs.values(), status)),
        "",
        "## Controller",
        "",
        f"The controller's self-checking testbench around the model made {need(controller, 'checks', 'controller bench'):.0f} "
        f"checks over {need(controller, 'searches', 'controller bench'):.0f} searches with "
        f"{need(controller, 'failures', 'controller bench'):.0f} failures. The stock OpenROAD flow routed it in "
        f"{need(flow, 'cell_count', 'flow bench'):.0f} cells ({need(flow, 'cell_area_um2', 'flow bench'):.0f} um2) with "
        f"{need(flow, 'route_violations', 'flow bench'):.0f} routing violations, a worst setup slack of "
        f"{need(flow, 'setup_slack_ns', 'flow bench'):.3f} ns and a worst hold slack of "
        f"{need(flow, 'hold_slack_ns', 'flow bench'):.3f} ns over its slow and fast corners at a "
        f"{need(flow, 'clock_period_ns', 'flow bench'):g} ns clock with a {need(flow, 'derate_pct', 'flow bench'):g}% derate.",
        "",
        "## Area and layout",
        "",
        f"The drawn macro is {array_area:.0f} um2 (tcam16x12 sign-off, drawn), before the controller. "
        f"One match row with its precharge and two senses is {area:.2f} um2 (match_row sign-off, drawn), "
        f"so the sixteen rows take {16 * area:.0f} um2 of it and the periphery the rest.",
        "",
        "![The drawn macro](tcam16x12.png)",
        "",
        "![The drawn match row](match_row.png)",
        "",
        "The drawn macro's own bench, on its extraction, writes two words over their opposite values and "
        "searches them twice in each mode:",
        "",
        table(["Corner", "Correct searches", "Written bits wrong", "Fast pJ", "Low-power pJ"],
              [[corner, f"{need(array[corner], 'correct_searches', 'array bench'):.0f} of 4",
                f"{need(array[corner], 'stored_bits_wrong', 'array bench'):.0f}",
                f"{need(array[corner], 'fast_energy_pj', 'array bench'):.3f}",
                f"{need(array[corner], 'lp_energy_pj', 'array bench'):.3f}"] for corner in ARRAY_CORNERS]),
        "",
        "Its keys and table differ from the search bench's, so its energies are not the macro's figure.",
        "",
        "## Open items",
        "",
        "Each of these stands in signoff/pending:",
        "",
    ]
    lines += [f"- {' '.join(line.split()[1:])} ({line.split()[0]})" for line in pending]
    (doc_dir / "datasheet.md").write_text("\n".join(lines) + "\n")


def mismatch_rows(values, status):
    rows = []
    for name, label in (("sense_mismatch", "wrong sense decisions, critical row"),
                        ("leakage_mismatch", "wrong sense decisions, critical row"),
                        ("match_margin_mismatch", "least match margin, mV"),
                        ("write_mismatch", "bits wrong after a write")):
        entries = [entry for entry in values if entry["row"] == name]
        if not entries:
            raise DatasheetError(f"values.csv has no row {name}")
        corner = entries[0]["where"].split()[0]
        numbers = [float(entry["value"]) for entry in entries]
        worst = min(numbers) if name == "match_margin_mismatch" else max(numbers)
        rows.append([name, f"{len(entries)} at {corner}", f"{label}: {worst:g}", status.get(name, "not run")])
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="write doc/datasheet.md from the sign-off runs")
    parser.add_argument("--runs", default="build/signoff")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--commit", help="the commit that the runs were made at (default: git describe)")
    args = parser.parse_args(argv)
    try:
        write(Runs(args.runs), args.doc, args.pending, args.commit)
    except (DatasheetError, OSError, StopIteration) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.doc}/datasheet.md and {args.doc}/matchline.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
