import re

import pytest

from measure import cases, fill_sweep
from measure.random_table import case_text, random_entries, random_keys, run_case
from test_model_bench import model_parameters, needs_icarus, write_parameters


# fixed-seed table and keys

def test_a_quarter_of_the_table_is_dont_care():
    entries = random_entries()
    assert len(entries) == cases.WORDS
    assert all(re.fullmatch(r"[01x]{12}", entry) for entry in entries)
    assert sum(entry.count("x") for entry in entries) == 48
    assert sum(entry.count("x") for entry in random_entries(seed=7)) == 48


def test_table_depends_on_its_seed_only():
    assert random_entries() == random_entries(seed=1)
    assert random_entries(seed=1) != random_entries(seed=2)


def test_keys_are_thirty_two_words_of_seed_two():
    keys = random_keys()
    assert len(keys) == 32
    assert all(re.fullmatch(r"[01]{12}", key) for key in keys)
    assert keys == random_keys(seed=2)
    assert keys != random_keys(seed=3)


# case text

def test_case_writes_the_fill_and_clears_the_rest():
    entries, keys = random_entries(), random_keys()
    case = cases.parse(case_text(entries, keys, fill=5))
    writes = [(c.addr, c.pattern) for c in case.commands if c.op == "write"]
    clears = [c.addr for c in case.commands if c.op == "clear"]
    assert writes == [(word, entries[word]) for word in range(5)]
    assert clears == list(range(5, 16))


def test_case_searches_every_key_fast_then_low_power():
    entries, keys = random_entries(), random_keys()
    case = cases.parse(case_text(entries, keys, fill=5))
    modes = []
    lp = None
    for command in case.commands:
        if command.op == "mode":
            lp = command.lp
        elif command.op == "search":
            modes.append((lp, command.key))
        else:
            assert lp is None, "a write after the first search"
    assert modes == [(False, key) for key in keys] + [(True, key) for key in keys]
    assert [c.group for c in case.searches] == [0] * 32 + [1] * 32
    cases.command_memory(case, "a random table")


@pytest.mark.parametrize("fill, written", [(0, 0), (16, 16)])
def test_case_fill_at_both_ends(fill, written):
    case = cases.parse(case_text(random_entries(), random_keys(), fill))
    assert sum(c.op == "write" for c in case.commands) == written
    assert sum(c.op == "clear" for c in case.commands) == cases.WORDS - written


# model run

def presearch_rate(entries, keys, fill):
    def matches(pattern, key):
        return all(p in ("x", k) for p, k in zip(pattern[:3], key[:3]))
    rates = [sum(matches(entries[word], key) for word in range(fill)) / cases.WORDS for key in keys]
    return sum(rates) / len(rates)


@needs_icarus
def test_run_case_on_the_model(tmp_path):
    entries, keys = random_entries(), random_keys()
    text = case_text(entries, keys, fill=5)
    base = model_parameters()
    energies, presearch, problems = run_case(tmp_path / "base", write_parameters(tmp_path / "base.params", base), text)
    assert problems == []
    assert presearch == pytest.approx(presearch_rate(entries, keys, 5))
    assert 0 < presearch < 5 / 16
    assert energies["fast"] > 0 and energies["lp"] > 0

    # raised low-power main evaluation: every lp search gains 16 rows of it, fast ones nothing
    raised = [(name, mode, count, value + 1.0 if (name, mode) == ("e_main_evaluate_fj", "lp") else value)
              for name, mode, count, value in base]
    changed, _, _ = run_case(tmp_path / "raised", write_parameters(tmp_path / "raised.params", raised), text)
    assert changed["fast"] == pytest.approx(energies["fast"], abs=1e-3)
    assert changed["lp"] - energies["lp"] == pytest.approx(16.0, abs=1e-3)


# fill sweep report

def test_report_rows_and_ratio(tmp_path):
    params = tmp_path / "tt.params"
    params.write_text("# tcam16x12_model parameters at tt, generated\ne_key_fj any 0 1\n")
    text = fill_sweep.report([(0, 2.0, 1.0, 0.0), (5, 3.0, 1.5, 0.125)], params, "make fill-sweep")
    lines = text.splitlines()
    assert lines[0] == "# Energy against table fill"
    assert "tt.params" in text
    assert "| 0 | 2.000 | 1.000 | 50.0 | 0.000 |" in lines
    assert "| 5 | 3.000 | 1.500 | 50.0 | 0.125 |" in lines
    swapped = fill_sweep.report([(0, 1.0, 2.0, 0.0)], params, "make fill-sweep")
    assert "| 0 | 1.000 | 2.000 | 200.0 | 0.000 |" in swapped
