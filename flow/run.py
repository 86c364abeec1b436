#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

SOURCE = Path(__file__).resolve().parent
ROOT = SOURCE.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIB_DIR = FLOW_HOME / "platforms/ihp-sg13g2/lib"
CORNER_LIBS = {
    "slow": LIB_DIR / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIB_DIR / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

CONFIG = ROOT / "signoff/tcam.toml"
ROW_FIGURE = "row.pin_to_match_ns"

# sl_en launch that the flow repairs against, before the routed one is known
LAUNCH_ESTIMATE_NS = 0.9


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def pin_to_match_ns(config=CONFIG):
    """Row delay of the match constraint: the largest limit of the project rows that hold the row
    bench's pin_to_match_ns, nominal and under mismatch, so that no row and the constraint can
    drift apart."""
    try:
        specs = tomllib.loads(Path(config).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        fail(f"cannot read {config}: {error}")
    rows = [spec for spec in specs if spec.get("figure") == ROW_FIGURE]
    if not rows or any("max" not in row for row in rows):
        fail(f"{config} must hold at least one row on {ROW_FIGURE}, each with a max")
    return max(float(row["max"]) for row in rows)


def figures(text):
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = (-?[0-9.]+)$", text, re.MULTILINE)}


def derate_pct():
    sdc = (SOURCE / "constraint.sdc").read_text()
    early = re.findall(r"^set_timing_derate -early ([0-9.]+)$", sdc, re.MULTILINE)
    late = re.findall(r"^set_timing_derate -late ([0-9.]+)$", sdc, re.MULTILINE)
    if len(early) != 1 or len(late) != 1:
        fail("the SDC must set exactly one early and one late derate")
    return round(100 * min(1 - float(early[0]), float(late[0]) - 1), 3)


def run(command, log, env, cwd):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"{command[0]} failed, see {log}")
    return Path(log).read_text(errors="replace")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    env = dict(os.environ)
    env["TMPDIR"] = "/tmp"
    if env.get("TERM", "dumb") == "dumb":
        env["TERM"] = "xterm"
    env["NUM_CORES"] = "4"
    row_delay = pin_to_match_ns()
    print(f"row_delay_ns = {row_delay:.4f}")

    # flow
    env["MATCH_INPUT_DELAY_NS"] = f"{LAUNCH_ESTIMATE_NS + row_delay:.4f}"
    start = time.time()
    run(["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={SOURCE / 'config.mk'}",
         f"WORK_HOME={work}"], work / "flow.log", env, work)
    print(f"flow_minutes = {(time.time() - start) / 60:.2f}")

    results = work / "results/ihp-sg13g2/tcam_ctrl/base"
    logs = work / "logs/ihp-sg13g2/tcam_ctrl/base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            fail(f"{name} is missing")

    # detailed-routing violations, from the router's last count
    route_log = logs / "5_2_route.log"
    counts = re.findall(r"Number of violations = (\d+)", route_log.read_text()) if route_log.is_file() else []
    if not counts:
        fail(f"no violation count in {route_log}")
    violations = int(counts[-1])

    def sta(corner, match_delay, tag):
        session = dict(env, ODB_FILE=str(results / "6_final.odb"), SPEF_FILE=str(results / "6_final.spef"),
                       SDC_FILE=str(SOURCE / "constraint.sdc"), LIB_FILE=str(CORNER_LIBS[corner]),
                       MATCH_INPUT_DELAY_NS=f"{match_delay:.4f}", REPORT_FILE=str(work / f"timing_{tag}.rpt"))
        text = run(["openroad", "-exit", "-no_init", str(SOURCE / "timing.tcl")],
                   work / f"timing_{tag}.log", session, work)
        found = figures(text)
        for name in ("clock_period_ns", "launch_delay_ns", "macro_launch_max_ns", "setup_slack_ns",
                     "hold_slack_ns", "cell_count", "cell_area_um2", "precharge_skew_ns", "match_slack_ns"):
            if name not in found:
                fail(f"{name} not printed at the {corner} corner, see {work / f'timing_{tag}.log'}")
        return found

    # The match delay needs the routed launch of sl_en, so each corner is timed
    # once for the launch and again with the match delay set from it. The fast
    # corner takes its own launch, so that its clock tree is not mixed with the
    # slow one, and keeps the slow row delay.
    corners = {}
    for corner in CORNER_LIBS:
        launch = sta(corner, LAUNCH_ESTIMATE_NS + row_delay, f"{corner}_launch")["launch_delay_ns"]
        corners[corner] = sta(corner, launch + row_delay, corner)
        corners[corner]["launch_delay_ns"] = launch

    for corner, found in corners.items():
        print(f"setup_slack_{corner}_ns = {found['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {found['hold_slack_ns']:.4f}")
        print(f"precharge_skew_{corner}_ns = {found['precharge_skew_ns']:.4f}")
        print(f"match_slack_{corner}_ns = {found['match_slack_ns']:.4f}")
    slow = corners["slow"]
    print(f"launch_delay_fast_ns = {corners['fast']['launch_delay_ns']:.4f}")
    print(f"launch_delay_ns = {slow['launch_delay_ns']:.4f}")
    print(f"match_input_delay_ns = {slow['launch_delay_ns'] + row_delay:.4f}")
    print(f"macro_launch_max_ns = {slow['macro_launch_max_ns']:.4f}")
    # The cosimulation captures match on its ideal clock edge, so its launch delay is the part
    # of the evaluate cycle that the controller takes at slow: the period less the row's
    # pin-to-match delay and the match path's slack.
    print(f"cosim_launch_ns = {slow['clock_period_ns'] - row_delay - slow['match_slack_ns']:.4f}")
    print(f"cell_count = {int(slow['cell_count'])}")
    print(f"cell_area_um2 = {slow['cell_area_um2']:.1f}")
    print(f"setup_slack_ns = {min(found['setup_slack_ns'] for found in corners.values()):.4f}")
    print(f"hold_slack_ns = {min(found['hold_slack_ns'] for found in corners.values()):.4f}")
    print(f"clock_period_ns = {max(found['clock_period_ns'] for found in corners.values()):g}")
    print(f"derate_pct = {derate_pct():g}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
