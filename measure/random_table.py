import argparse
import random
import sys
from pathlib import Path

from measure import cases, golden
from measure.characterise import CharacteriseError, characterise, signoff_arguments
from measure.model_bench import BenchError, check_results, mean, model_window, run_model
from measure.search_post import PostError

TABLE_SEED = 1
KEY_SEED = 2
KEYS = 32
DONT_CARE_SHARE = 0.25


def random_entries(seed=TABLE_SEED, words=cases.WORDS, width=cases.WIDTH):
    """Entries with exactly a quarter of all bits don't-care, the others random."""
    generator = random.Random(seed)
    bits = [[str(generator.randint(0, 1)) for _ in range(width)] for _ in range(words)]
    positions = [(word, bit) for word in range(words) for bit in range(width)]
    for word, bit in generator.sample(positions, round(DONT_CARE_SHARE * len(positions))):
        bits[word][bit] = "x"
    return ["".join(entry) for entry in bits]


def random_keys(seed=KEY_SEED, count=KEYS, width=cases.WIDTH):
    generator = random.Random(seed)
    return [format(generator.getrandbits(width), f"0{width}b") for _ in range(count)]


def case_text(entries, keys, fill=cases.WORDS):
    """The first fill entries hold routes and the rest are cleared, then every key is searched
    in fast mode and again in low-power mode."""
    lines = [f"write {word} {entries[word]}" if word < fill else f"clear {word}" for word in range(cases.WORDS)]
    for mode in ("fast", "lp"):
        lines.append(f"mode {mode}")
        lines += [f"search {key}" for key in keys]
    return "\n".join(lines) + "\n"


def run_case(folder, params, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "case.txt").write_text(text)
    case = cases.parse(text)
    _, table = golden.replay(case)
    (folder / "case.hex").write_text(cases.command_memory(case, "a random table"))
    log, trace = run_model(folder / "model", params, folder / "case.hex", 1e9)
    problems = check_results(log, table, "model")
    energies = {mode: mean([model_window(trace, s.start_ps, s.end_ps) for s in log if s.mode == mode])
                for mode in ("fast", "lp")}
    lp_keys = [s.key for s in log if s.mode == "lp"]
    presearch = mean([sum(bool(table.presearch_matches(word, key)) for word in range(cases.WORDS)) / cases.WORDS
                      for key in lp_keys])
    return energies, presearch, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="low-power ratio of the fixed-seed random table, on the model")
    signoff_arguments(parser)
    parser.add_argument("--params", help="a parameter file to use instead of characterising")
    args = parser.parse_args(argv)
    try:
        if not args.dir:
            raise BenchError("--dir not given and SIGNOFF_DIR is not set")
        folder = Path(args.dir)
        if args.params:
            params = Path(args.params).resolve()
        else:
            if not (args.header and args.netlist):
                raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST are needed to characterise")
            params, _, _ = characterise(folder / "slice", args.header, args.netlist, args.corner)
        energies, presearch, problems = run_case(folder / "table", params, case_text(random_entries(), random_keys()))
    except (BenchError, CharacteriseError, PostError, cases.CaseError, golden.UnknownEntry, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for line in problems:
        print(line)
    print(f"fast_energy_pj = {energies['fast'] / 1000:.4f}")
    print(f"lp_energy_pj = {energies['lp'] / 1000:.4f}")
    print(f"presearch_match_rate = {presearch:.4f}")
    print(f"wrong_results = {len(problems)}")
    print(f"lp_energy_ratio_pct = {100 * energies['lp'] / energies['fast']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
