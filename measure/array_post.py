import argparse
import os
import sys
from pathlib import Path

from measure import array_case as case
from measure.energy import WaveformError, energy, read_wrdata
from measure.search_post import PostError, read_latches

SAMPLE_BEFORE_NS = 0.05


def bits_wrong(expected, latches, supply, words):
    threshold = supply / 2
    wrong = 0
    for word in words:
        for index, pair in enumerate(expected[word]):
            bit = case.BITS - 1 - index
            if (word, bit) not in latches:
                raise PostError(f"run log has no line for word {word} bit {bit}")
            v_d1, v_d0 = latches[(word, bit)]
            if (int(v_d1 > threshold), int(v_d0 > threshold)) != pair:
                wrong += 1
    return wrong


def sample(waveform, name, time):
    times = waveform.time
    for k in range(1, len(times)):
        if times[k] >= time:
            share = (time - times[k - 1]) / (times[k] - times[k - 1])
            column = waveform.column(name)
            return column[k - 1] + share * (column[k] - column[k - 1])
    raise PostError(f"{name}: no data at {time:.3e} s")


def evaluate(run_dir):
    run_dir = Path(run_dir)
    try:
        supply = read_wrdata(run_dir / "supply.txt")
        outputs = read_wrdata(run_dir / "match.txt")
        vdd = supply.column("v(vdd)")[-1]
        ends = case.SEARCH_STARTS[1:] + [case.SEARCH_STARTS[-1] + 4 * case.PHASE_NS]
        windows = [energy(supply, start * 1e-9, end * 1e-9, "v(vdd)", "i(vmeas)")
                   for start, end in zip(case.SEARCH_STARTS, ends)]
    except WaveformError as error:
        raise PostError(str(error)) from None

    lines = []
    correct = 0
    contents = case.table()
    by_mode = {"fast": [], "lp": []}
    for index, ((mode, key), start, end, value) in enumerate(zip(case.SEARCHES, case.SEARCH_STARTS, ends, windows)):
        if value <= 0:
            raise PostError(f"search {index}: macro energy {value:.3e} J is not positive")
        capture = start + (2 if mode == "fast" else 4) * case.PHASE_NS - SAMPLE_BEFORE_NS
        got = "".join("1" if sample(outputs, f"v(match_{word})", capture * 1e-9) > vdd / 2 else "0"
                      for word in reversed(range(case.WORDS)))
        expected = case.matches(contents, key)
        correct += got == expected
        by_mode[mode].append(value)
        lines.append(f"search {index} {mode} key {key} match {got} expected {expected} "
                     f"energy_pj {value * 1e12:.4f} {'ok' if got == expected else 'WRONG'}")

    presets = read_latches(run_dir / "run.log", "preset")
    latches = read_latches(run_dir / "run.log")
    fast_pj = 1e12 * sum(by_mode["fast"]) / len(by_mode["fast"])
    lp_pj = 1e12 * sum(by_mode["lp"]) / len(by_mode["lp"])
    figures = [
        ("correct_searches", f"{correct}"),
        ("wrong_searches", f"{len(case.SEARCHES) - correct}"),
        ("stored_bits_wrong", f"{bits_wrong(contents, latches, vdd, case.WRITES)}"),
        ("preset_bits_wrong", f"{bits_wrong(case.preset(), presets, vdd, case.WRITES)}"),
        ("fast_energy_pj", f"{fast_pj:.5f}"),
        ("lp_energy_pj", f"{lp_pj:.5f}"),
    ]
    return lines, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="results of the drawn array's bench")
    parser.add_argument("--run-dir", default=os.environ.get("SIGNOFF_DIR"), help="default: $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    try:
        if not args.run_dir:
            raise PostError("SIGNOFF_DIR is not set and no --run-dir was given")
        lines, figures = evaluate(args.run_dir)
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
