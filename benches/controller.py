#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["benches/tcam_ctrl_tb.sv", "rtl/tcam_ctrl.sv", "rtl/tcam16x12_model.sv"]
GROUPS = ["directed", "back_to_back", "modes", "random", "resets", "unknown"]
DETAIL_LIMIT = 20
SUMMARY = re.compile(r"^group (\w+): searches (\d+) checks (\d+) failures (\d+)$")


def main():
    parser = argparse.ArgumentParser(description="self-checking controller testbench around the macro model")
    parser.add_argument("--params", default=os.environ.get("TCAM_PARAMS", "model/params/tt.params"),
                        help="model parameter file, relative to the project root")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build/controller")))
    args = parser.parse_args()

    params = (ROOT / args.params).resolve()
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    if not params.is_file():
        print(f"controller: no parameter file {params}")
        return 1

    image = out / "tcam_ctrl_tb.vvp"
    compile_command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", f'-DPARAM_FILE="{params}"',
                       "-s", "tcam_ctrl_tb", "-o", str(image)] + [str(ROOT / source) for source in SOURCES]
    compiled = subprocess.run(compile_command, cwd=out, capture_output=True, text=True)
    (out / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        print(compiled.stdout + compiled.stderr)
        print("controller: iverilog failed")
        return 1

    searches = checks = failures = 0
    incomplete = []
    shown = 0
    for group in GROUPS:
        run = subprocess.run(["vvp", "-n", str(image), f"+group={group}"], cwd=out, capture_output=True, text=True)
        log = run.stdout + run.stderr
        (out / f"{group}.log").write_text(log)

        for line in log.splitlines():
            if line.startswith("FAIL") and shown < DETAIL_LIMIT:
                print(f"{group}: {line}")
                shown += 1

        # A group that stops before its summary counts as one failure on top of those it printed.
        summary = [SUMMARY.match(line) for line in log.splitlines()]
        summary = [match for match in summary if match and match.group(1) == group]
        done = f"group {group} done" in log.splitlines()
        if run.returncode != 0 or not summary or not done:
            printed = sum(1 for line in log.splitlines() if line.startswith("FAIL"))
            failures += printed + 1
            incomplete.append(group)
            print(f"{group}: the simulation stopped before its summary (vvp exit code {run.returncode})")
            continue

        found = summary[-1]
        searches += int(found.group(2))
        checks += int(found.group(3))
        failures += int(found.group(4))
        print(f"{group}: {found.group(2)} searches, {found.group(3)} checks, {found.group(4)} failed")

    print(f"searches = {searches}")
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    if incomplete:
        print(f"controller: groups without a summary: {' '.join(incomplete)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
