from measure.cases import PRESEARCH_BITS, WIDTH, WORDS, cleared_pairs, encode_pattern


class UnknownEntry(ValueError):
    pass


def bit_matches(pair, key_bit):
    d1, d0 = pair
    if d1 and d0:
        return False
    if d1:
        return key_bit == 1
    if d0:
        return key_bit == 0
    return True


def _key_bits(key):
    if len(key) != WIDTH or set(key) - {"0", "1"}:
        raise ValueError(f"bad key {key!r}")
    return [int(char) for char in key]


class Table:
    """Ternary contents of the array. An entry never written holds None, an unknown state."""

    def __init__(self):
        self.entries = [None] * WORDS

    def write(self, addr, pattern):
        self.entries[addr] = encode_pattern(pattern)

    def clear(self, addr):
        self.entries[addr] = cleared_pairs()

    def apply(self, command):
        if command.op == "write":
            self.write(command.addr, command.pattern)
        elif command.op == "clear":
            self.clear(command.addr)

    def word_matches(self, addr, key, first=0, last=WIDTH):
        """Match of bits [first, last) counted from bit 11; None for an unwritten entry."""
        entry = self.entries[addr]
        if entry is None:
            return None
        bits = _key_bits(key)
        return all(bit_matches(entry[i], bits[i]) for i in range(first, last))

    def presearch_matches(self, addr, key):
        return self.word_matches(addr, key, 0, PRESEARCH_BITS)

    def match_vector(self, key):
        vector = 0
        for addr in range(WORDS):
            matched = self.word_matches(addr, key)
            if matched is None:
                raise UnknownEntry(f"word {addr} was never written, so the match vector of key {key} is unknown")
            vector |= int(matched) << addr
        return vector

    def lowest_match(self, key):
        """Lowest matching address, or None for no hit."""
        for addr in range(WORDS):
            matched = self.word_matches(addr, key)
            if matched is None:
                raise UnknownEntry(f"word {addr} was never written, so the address for key {key} is unknown")
            if matched:
                return addr
        return None

    def search(self, key):
        return self.match_vector(key), self.lowest_match(key)


def lowest_set(vector):
    for addr in range(WORDS):
        if vector >> addr & 1:
            return addr
    return None


def replay(case):
    """Expected (vector, address, pre-search matches) of each search, with the table as it stood then."""
    table = Table()
    expected = []
    for command in case.commands:
        if command.op == "search":
            vector, address = table.search(command.key)
            presearch = sum(bool(table.presearch_matches(addr, command.key)) for addr in range(WORDS))
            expected.append((vector, address, presearch))
        else:
            table.apply(command)
    return expected, table
