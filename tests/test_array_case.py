from measure import array_case as case


def test_each_key_hits_only_its_written_word():
    table = case.table()
    assert case.matches(table, case.KEY_A) == "0" * 15 + "1"
    assert case.matches(table, case.KEY_B) == "1" + "0" * 15


def test_other_words_match_one_key_in_the_pre_search_segment_only():
    table = case.table()
    for word in range(1, case.WORDS - 1):
        key = case.KEY_A if word % 2 else case.KEY_B
        pre = {w: bits[:case.PRE_BITS] for w, bits in table.items()}
        assert case.matches({**table, word: pre[word] + [(0, 0)] * (case.BITS - case.PRE_BITS)}, key)[case.WORDS - 1 - word] == "1"


def test_presets_are_the_opposite_of_every_written_bit():
    table, preset = case.table(), case.preset()
    for word in case.WRITES:
        for written, start in zip(table[word], preset[word]):
            assert start == (1 - written[0], 1 - written[1])


def test_sources_change_in_time_order():
    for name, points in case.controls().items():
        times = [time for time, _ in points]
        assert times == sorted(times), name
        assert times[-1] < case.STOP_NS, name
