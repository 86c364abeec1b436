import pytest

from measure import cases, golden, search_post

TABLE = "tests/cases/search_table.txt"
VDD = 1.2
FAST_CURRENT = 200e-6   # 1.2 pJ in a 5 ns window, the last one also gets the mode-change cycle
LP_CURRENT = 70e-6      # 0.84 pJ in a 10 ns window
FAST_250_CURRENT = 300e-6
LOGIC_CURRENT = 10e-6


def timeline():
    """Search starts of a run like the cosimulation's, in ps: writes, 8 fast, 8 low-power, 8 at 250 MHz."""
    starts = [130000 + 5000 * k for k in range(8)]
    starts += [172500 + 10000 * k for k in range(8)]
    starts += [259000 + 4000 * k for k in range(8)]
    group_ends = {0: 170000, 1: 252500, 2: 291000}
    return starts, group_ends


def make_run(tmp_path, wrong_search=3, fast_current=FAST_CURRENT, drop=None, flip_latch=(4, 7), flip_preset=None):
    case = cases.read(TABLE)
    expected, table = golden.replay(case)
    starts, group_ends = timeline()

    log = []
    for index, (command, start) in enumerate(zip(case.searches, starts)):
        mode = "lp" if command.group == 1 else "fast"
        log.append(f"search {index} {command.group} {mode} {start} {command.key}")
    for index, (vector, address, _) in enumerate(expected):
        if index == wrong_search:
            vector ^= 0x0100
        address = golden.lowest_set(vector)
        hit = int(address is not None)
        log.append(f"result {index} {starts[index] + 10000} {hit} {address or 0} {vector:04x}")
    log += [f"group_end {group} {t}" for group, t in group_ends.items()]
    log += ["mode fast 127500", "mode lp 170000", "mode fast 252500", "clock 2000 257000"]
    log.append("done 295000")
    # lines come in the order the run writes them in, which interleaves kinds
    log.sort(key=lambda line: int(line.split()[4 if line.startswith("search") else 2 if line.startswith("result") else -1]))
    log = [line for line in log if line != drop]
    (tmp_path / "search_log.txt").write_text("\n".join(log) + "\n")

    # current steps between groups, in the idle gaps, so each window sees one level
    points = [(0, fast_current), (172.5e-9 - 1e-15, fast_current), (172.5e-9, LP_CURRENT), (252.5e-9, LP_CURRENT),
              (259e-9, FAST_250_CURRENT), (300e-9, FAST_250_CURRENT)]
    rows = ["time v(vdd) i(vmeas_core)"] + [f"{t:.9e} {VDD} {i:.9e}" for t, i in points]
    (tmp_path / "supply.txt").write_text("\n".join(rows) + "\n")
    rows = ["time v(vddl) i(vmeas_logic)"] + [f"{t:.9e} {VDD} {LOGIC_CURRENT}" for t in (0, 150e-9, 300e-9)]
    (tmp_path / "logic.txt").write_text("\n".join(rows) + "\n")

    lines = ["ngspice output", "presets follow"]
    for word, pairs in cases.first_writes(case).items():
        for position, (d1, d0) in enumerate(pairs):
            bit = 11 - position
            if (word, bit) == flip_preset:
                d1 = 1 - d1
            lines.append(f"preset {word} {bit} {VDD * (1 - d1):.4e} {VDD * (1 - d0):.4e}")
    lines.append("stored table follows")
    for word, entry in enumerate(table.entries):
        for position, (d1, d0) in enumerate(entry):
            bit = 11 - position
            if (word, bit) == flip_latch:
                d1, d0 = 1 - d1, d0
            lines.append(f"latch {word} {bit} {VDD * d1:.4e} {VDD * d0:.4e}")
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    return tmp_path


def drop_lines(path, prefix):
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith(prefix)) + "\n")


def figures(output):
    values = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def run(run_dir, capsys):
    code = search_post.main(["--run-dir", str(run_dir), "--case", TABLE])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_known_energies_and_one_wrong_result(tmp_path, capsys):
    code, out, err = run(make_run(tmp_path), capsys)
    assert code == 0, err
    values = figures(out)
    assert values["correct_searches"] == 15
    assert values["correct_searches_250mhz"] == 8
    # seven 5 ns windows and one of 7.5 ns with the mode-change cycle: 42.5 ns over 8 searches
    assert values["fast_energy_pj"] == pytest.approx(1.275, abs=1e-4)
    assert values["lp_energy_pj"] == pytest.approx(0.84, abs=1e-4)
    assert values["lp_fast_ratio_pct"] == pytest.approx(100 * 0.84 / 1.275, abs=0.01)
    assert values["fast_power_mw"] == pytest.approx(0.255, abs=1e-4)
    assert values["logic_fast_energy_pj"] == pytest.approx(0.06375, abs=1e-5)
    assert values["logic_lp_energy_pj"] == pytest.approx(0.12, abs=1e-4)
    assert values["lp_presearch_match_rate"] == pytest.approx(16 / 128, abs=1e-4)
    assert values["stored_bits_wrong"] == 1
    assert values["preset_bits_wrong"] == 0
    search_lines = [line for line in out.splitlines() if line.startswith("search ")]
    assert len(search_lines) == 24
    assert search_lines[3].endswith("WRONG")
    assert sum(line.endswith(" ok") for line in search_lines) == 23


def test_wrong_result_in_the_250mhz_group(tmp_path, capsys):
    code, out, _ = run(make_run(tmp_path, wrong_search=20), capsys)
    assert code == 0
    values = figures(out)
    assert values["correct_searches"] == 16
    assert values["correct_searches_250mhz"] == 7


def test_halved_current_halves_fast_energy(tmp_path, capsys):
    code, out, _ = run(make_run(tmp_path, fast_current=FAST_CURRENT / 2), capsys)
    assert code == 0
    values = figures(out)
    assert values["fast_energy_pj"] == pytest.approx(0.6375, abs=1e-4)
    assert values["lp_fast_ratio_pct"] == pytest.approx(100 * 0.84 / 0.6375, abs=0.01)


def test_log_line_order_does_not_matter(tmp_path, capsys):
    # the same run with its log lines reversed gives the same figures
    make_run(tmp_path)
    path = tmp_path / "search_log.txt"
    _, forward, _ = run(tmp_path, capsys)
    path.write_text("\n".join(reversed(path.read_text().splitlines())) + "\n")
    code, backward, _ = run(tmp_path, capsys)
    assert code == 0
    assert figures(forward) == figures(backward)


@pytest.mark.parametrize("missing", ["search_log.txt", "supply.txt", "logic.txt", "run.log"])
def test_missing_input_fails(tmp_path, capsys, missing):
    (make_run(tmp_path) / missing).unlink()
    code, out, err = run(tmp_path, capsys)
    assert code != 0
    assert err.startswith("Error:")
    assert " = " not in out


def test_search_without_result_fails(tmp_path, capsys):
    make_run(tmp_path)
    drop_lines(tmp_path / "search_log.txt", "result 5 ")
    code, _, err = run(tmp_path, capsys)
    assert code != 0
    assert "search 5 has no result" in err


@pytest.mark.parametrize("line", ["result 2 x 1 1 1002", "search 99", "glitch 3", "result 2 150000 1 1 10021"])
def test_garbled_log_fails(tmp_path, capsys, line):
    make_run(tmp_path)
    with open(tmp_path / "search_log.txt", "a") as log:
        log.write(line + "\n")
    code, _, err = run(tmp_path, capsys)
    assert code != 0
    assert err.startswith("Error:")


def test_garbled_waveform_fails(tmp_path, capsys):
    make_run(tmp_path)
    with open(tmp_path / "supply.txt", "a") as supply:
        supply.write("3.1e-07 1.2 oops\n")
    code, _, err = run(tmp_path, capsys)
    assert code != 0
    assert err.startswith("Error:")


def test_truncated_waveform_fails(tmp_path, capsys):
    make_run(tmp_path)
    drop_lines(tmp_path / "supply.txt", "3.0")
    code, _, err = run(tmp_path, capsys)
    assert code != 0
    assert "outside" in err


def test_missing_latch_line_fails(tmp_path, capsys):
    make_run(tmp_path)
    path = tmp_path / "run.log"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if line != "latch 0 11 1.2000e+00 0.0000e+00") + "\n")
    code, _, err = run(tmp_path, capsys)
    assert code != 0
    assert "word 0 bit 11" in err


def test_negative_current_fails(tmp_path, capsys):
    code, _, err = run(make_run(tmp_path, fast_current=-FAST_CURRENT), capsys)
    assert code != 0
    assert "not positive" in err


def test_run_without_done_fails(tmp_path, capsys):
    make_run(tmp_path, drop="done 295000")
    code, _, err = run(tmp_path, capsys)
    assert code != 0
    assert "done" in err


def test_no_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert search_post.main(["--case", TABLE]) == 1
    assert capsys.readouterr().err.startswith("Error:")


def test_clock_wait_is_charged_to_no_search(tmp_path, capsys):
    # with the clock line moved away, the last low-power window would run on to 259 ns
    make_run(tmp_path)
    _, before, _ = run(tmp_path, capsys)
    path = tmp_path / "search_log.txt"
    path.write_text(path.read_text().replace("clock 2000 257000", "clock 2000 100000"))
    _, after, _ = run(tmp_path, capsys)
    extra_pj = 1e12 * VDD * (LP_CURRENT + FAST_250_CURRENT) / 2 * 6.5e-9
    assert figures(after)["lp_energy_pj"] == pytest.approx(figures(before)["lp_energy_pj"] + extra_pj / 8, abs=1e-4)


def test_preset_that_agrees_with_its_write_is_counted(tmp_path, capsys):
    code, out, err = run(make_run(tmp_path, flip_preset=(2, 10)), capsys)
    assert code == 0, err
    assert figures(out)["preset_bits_wrong"] == 1


def test_missing_preset_line_fails(tmp_path, capsys):
    run_dir = make_run(tmp_path)
    drop_lines(run_dir / "run.log", "preset 3 ")
    code, out, err = run(run_dir, capsys)
    assert code != 0
    assert "Error:" in err
