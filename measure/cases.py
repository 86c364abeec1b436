import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

WIDTH = 12
WORDS = 16
PRESEARCH_BITS = 3
DEPTH = 256

OP_END, OP_WRITE, OP_CLEAR, OP_MODE, OP_SEARCH, OP_CLOCK = range(6)

HIGH_VOLTS = 1.2


class CaseError(ValueError):
    pass


@dataclass
class Command:
    op: str
    line: int
    addr: int = 0
    pattern: str = ""
    key: str = ""
    lp: bool = False
    period_ps: int = 0
    group: int = -1
    last_of_group: bool = False


@dataclass
class Case:
    commands: list = field(default_factory=list)

    @property
    def searches(self):
        return [command for command in self.commands if command.op == "search"]

    def groups(self):
        grouped = {}
        for command in self.searches:
            grouped.setdefault(command.group, []).append(command)
        return grouped


def encode_pattern(pattern):
    """(d1, d0) for each bit, bit 11 first."""
    pairs = []
    for char in pattern:
        if char == "1":
            pairs.append((1, 0))
        elif char == "0":
            pairs.append((0, 1))
        elif char == "x":
            pairs.append((0, 0))
        else:
            raise CaseError(f"bad pattern character {char!r} in {pattern!r}")
    return pairs


def cleared_pairs():
    return [(1, 1)] * PRESEARCH_BITS + [(0, 0)] * (WIDTH - PRESEARCH_BITS)


def _address(text, number):
    if not re.fullmatch(r"\d+", text) or int(text) >= WORDS:
        raise CaseError(f"line {number}: bad address {text!r}")
    return int(text)


def parse(text):
    case = Case()
    group = -1
    in_group = False
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        op = words[0]
        if op == "write":
            if len(words) != 3 or not re.fullmatch(rf"[01x]{{{WIDTH}}}", words[2]):
                raise CaseError(f"line {number}: expected 'write ADDR PATTERN': {raw!r}")
            command = Command("write", number, addr=_address(words[1], number), pattern=words[2])
        elif op == "clear":
            if len(words) != 2:
                raise CaseError(f"line {number}: expected 'clear ADDR': {raw!r}")
            command = Command("clear", number, addr=_address(words[1], number))
        elif op == "mode":
            if len(words) != 2 or words[1] not in ("fast", "lp"):
                raise CaseError(f"line {number}: expected 'mode fast|lp': {raw!r}")
            command = Command("mode", number, lp=words[1] == "lp")
        elif op == "search":
            if len(words) != 2 or not re.fullmatch(rf"[01]{{{WIDTH}}}", words[1]):
                raise CaseError(f"line {number}: expected 'search KEY' with {WIDTH} bits: {raw!r}")
            command = Command("search", number, key=words[1])
        elif op == "clock":
            if len(words) != 2 or not re.fullmatch(r"\d+", words[1]) or int(words[1]) == 0:
                raise CaseError(f"line {number}: expected 'clock MHZ': {raw!r}")
            # a fast search takes two clock cycles
            command = Command("clock", number, period_ps=round(1e6 / (2 * int(words[1]))))
        else:
            raise CaseError(f"line {number}: unknown command {raw!r}")

        if command.op == "search":
            if not in_group:
                group += 1
                in_group = True
            command.group = group
        else:
            in_group = False
        case.commands.append(command)

    if not case.commands:
        raise CaseError("empty case file")
    for index, command in enumerate(case.commands):
        following = case.commands[index + 1] if index + 1 < len(case.commands) else None
        if command.op == "search":
            command.last_of_group = following is None or following.op != "search"
    return case


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CaseError(f"case file {path} not found")
    return parse(path.read_text())


def _bits(text):
    return int(text.replace("x", "0"), 2)


def _care(pattern):
    return int("".join("0" if char == "x" else "1" for char in pattern), 2)


def command_word(command):
    if command.op == "write":
        return OP_WRITE << 28 | command.addr << 24 | _care(command.pattern) << 12 | _bits(command.pattern)
    if command.op == "clear":
        return OP_CLEAR << 28 | command.addr << 24
    if command.op == "mode":
        return OP_MODE << 28 | int(command.lp)
    if command.op == "search":
        if command.group > 15:
            raise CaseError(f"line {command.line}: more than 16 search groups")
        return OP_SEARCH << 28 | command.group << 24 | int(command.last_of_group) << 23 | _bits(command.key)
    if command.op == "clock":
        if command.period_ps >= 1 << 16:
            raise CaseError(f"line {command.line}: clock period out of range")
        return OP_CLOCK << 28 | command.period_ps
    raise CaseError(f"unknown command {command.op}")


def command_memory(case, source):
    if len(case.commands) >= DEPTH:
        raise CaseError(f"{len(case.commands)} commands do not fit in {DEPTH - 1}")
    lines = [f"// generated by measure/cases.py from {source}"]
    lines += [f"{command_word(command):08x}" for command in case.commands]
    lines += [f"{OP_END:08x}"] * (DEPTH - len(case.commands))
    return "\n".join(lines) + "\n"


def first_writes(case):
    """Stored (d1, d0) pairs of each word's first write, the one the preset must oppose."""
    stored = {}
    for command in case.commands:
        if command.op in ("write", "clear") and command.addr not in stored:
            stored[command.addr] = encode_pattern(command.pattern) if command.op == "write" else cleared_pairs()
    return stored


def row_is_flat(netlist_text):
    """Whether a netlist holds the match row as extracted: flat, with its cells' nodes joined by '_'."""
    return "xc11_d1" in netlist_text


def cell_node(row, bit, name, flat):
    """A latch node of a match row instance, as the schematic row names it or as the flat extracted row does."""
    return f"{row}.xc{bit}{'_' if flat else '.'}{name}"


def latch_node(word, bit, name, flat):
    """A latch node of the macro."""
    return cell_node(f"xdut.xr{word}", bit, name, flat)


def latch_cards(row, pairs, flat, levels=("0", str(HIGH_VOLTS))):
    """.ic cards that hold the latches of a match row instance at the pairs (d1, d0), bit 11 first;
    levels gives the low and the high voltage."""
    cards = []
    for position, (d1, d0) in enumerate(pairs):
        bit = WIDTH - 1 - position
        for name, level in (("d1", d1), ("d1b", 1 - d1), ("d0", d0), ("d0b", 1 - d0)):
            cards.append(f"v({cell_node(row, bit, name, flat)})={levels[level]}")
    return cards


def initial_conditions(case, source, flat=False):
    lines = [f"* generated by measure/cases.py from {source}: every written latch starts opposite to its first write"]
    for word, pairs in sorted(first_writes(case).items()):
        opposite = [(1 - d1, 1 - d0) for d1, d0 in pairs]
        cards = latch_cards(f"xdut.xr{word}", opposite, flat)
        lines.append(".ic " + cards[0])
        lines += ["+ " + card for card in cards[1:]]
    return "\n".join(lines) + "\n"


def latch_probes(flat):
    """The saved latch nodes, and row_flat for the bench's read-back loop, which builds the same names."""
    lines = [f"* latch nodes of the {'drawn' if flat else 'schematic'} row", f".param row_flat={int(flat)}", ".csparam row_flat=row_flat"]
    for word in range(WORDS):
        nodes = [f"v({latch_node(word, bit, name, flat)})" for bit in range(WIDTH - 1, -1, -1) for name in ("d1", "d0")]
        lines.append(".save " + " ".join(nodes))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the command memory and latch presets of a search case")
    parser.add_argument("table", help="case file, for example tests/cases/search_table.txt")
    parser.add_argument("outdir", help="folder for search_commands.hex and search_ic.sp")
    parser.add_argument("--row", choices=("drawn", "schematic"), default="drawn",
                        help="name the latches as in the flat extracted row (drawn) or in the schematic row")
    args = parser.parse_args(argv)
    flat = args.row == "drawn"
    try:
        case = read(args.table)
        outdir = Path(args.outdir)
        outdir.mkdir(parents=True, exist_ok=True)
        (outdir / "search_commands.hex").write_text(command_memory(case, args.table))
        (outdir / "search_ic.sp").write_text(initial_conditions(case, args.table, flat) + latch_probes(flat))
        (outdir / "table.txt").write_text(Path(args.table).read_text())
    except (CaseError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
