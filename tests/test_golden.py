import pytest

from measure import cases, golden


def table_of(entries):
    table = golden.Table()
    for addr, pattern in entries.items():
        if pattern == "clear":
            table.clear(addr)
        else:
            table.write(addr, pattern)
    return table


def full_table(entries):
    filled = {addr: "clear" for addr in range(16)}
    filled.update(entries)
    return table_of(filled)


def test_encoding():
    assert cases.encode_pattern("10x") == [(1, 0), (0, 1), (0, 0)]
    assert cases.cleared_pairs() == [(1, 1)] * 3 + [(0, 0)] * 9


def test_exact_and_single_bit_miss():
    table = full_table({0: "101101100111"})
    assert table.search("101101100111") == (0x0001, 0)
    assert table.search("101101100110") == (0x0000, None)
    assert table.search("001101100111") == (0x0000, None)


def test_dont_care_bits():
    table = full_table({4: "1111000011xx"})
    for key in ("111100001100", "111100001101", "111100001110", "111100001111"):
        assert table.search(key) == (0x0010, 4)
    assert table.search("111100001011") == (0x0000, None)


def test_cleared_entry_never_matches():
    table = full_table({})
    for key in ("000000000000", "111111111111", "111000000000", "101010101010"):
        assert table.search(key) == (0, None)
    assert not table.presearch_matches(9, "111000000000")


def test_presearch_segment_only_looks_at_top_bits():
    table = full_table({2: "11100011010x"})
    assert table.presearch_matches(2, "111000000000")
    assert not table.presearch_matches(2, "011000110100")
    assert not table.word_matches(2, "111000000000")


@pytest.mark.parametrize("low, high", [(2, 7), (7, 2)])
def test_lowest_address_wins_in_either_order(low, high):
    # the same two routes placed in both orders: the lower address is returned each time
    table = full_table({low: "0110110xxxxx", high: "011xxxxxxxxx"})
    vector, address = table.search("011011011111")
    assert vector == (1 << low) | (1 << high)
    assert address == min(low, high)


@pytest.mark.parametrize("vector, expected", [(0x0084, 2), (0x8001, 0), (0x8000, 15), (0, None)])
def test_lowest_set(vector, expected):
    assert golden.lowest_set(vector) == expected


def test_unwritten_entry_is_an_error_not_a_guess():
    table = table_of({addr: "clear" for addr in range(16) if addr != 5})
    table.write(1, "010011101001")
    with pytest.raises(golden.UnknownEntry):
        table.match_vector("010011101001")
    # word 1 hits before the unknown word 5, so the address is known
    assert table.lowest_match("010011101001") == 1
    # no hit below word 5: the answer depends on it
    with pytest.raises(golden.UnknownEntry):
        table.lowest_match("111111111111")
    with pytest.raises(golden.UnknownEntry):
        table.search("010011101001")


def test_bad_key_raises():
    table = full_table({})
    with pytest.raises(ValueError):
        table.search("0101")
    with pytest.raises(ValueError):
        table.search("01010101010x")


def test_replay_of_the_route_table():
    case = cases.read("tests/cases/search_table.txt")
    expected, table = golden.replay(case)
    assert len(expected) == 24
    # word 1 exactly and the prefix 0100 of word 12; then a key that hits nothing;
    # then word 1 missed in bit 0, leaving word 12
    assert expected[0][:2] == (1 << 1 | 1 << 12, 1)
    assert expected[1][:2] == (0, None)
    assert expected[2][:2] == (1 << 12, 12)
    assert expected[8] == expected[0]
    assert table.entries[9] == cases.cleared_pairs()
