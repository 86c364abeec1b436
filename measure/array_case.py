"""Stimulus of the drawn array's own bench: two words written over their opposite values, then
searched in fast and in low-power mode. Writes build/cases/array_sources.sp and array_ic.sp."""
import argparse
from pathlib import Path

WORDS = 16
BITS = 12
PRE_BITS = 3
PHASE_NS = 2.5
EDGE_NS = 0.05

KEY_A = "101101101001"
KEY_B = "010010010111"
# word 0 is nearest the searchline drivers and farthest from the write drivers, word 15 the
# other way round; word 15's two lowest bits are don't-care, written over the empty code
WRITES = {0: ("101101101001", "111111111111"), 15: ("010010010110", "111111111100")}
SEARCHES = [("fast", KEY_A), ("fast", KEY_B), ("lp", KEY_A), ("lp", KEY_B)]

# phase times in ns: the writes, then two fast searches, an idle phase, the mode change and
# two low-power searches, each as the controller sequences it
WRITE_START = 2.5
SEARCH_START = 17.5
LP_SWITCH = 30.0
SEARCH_STARTS = [17.5, 22.5, 32.5, 42.5]
STOP_NS = 54.0


def flip(bits, index):
    """bits is written most significant first; index counts from bit 0."""
    position = BITS - 1 - index
    return bits[:position] + ("1" if bits[position] == "0" else "0") + bits[position + 1:]


def stored(value, care):
    """(d1, d0) of each bit, bit 11 first."""
    return [(int(c == "1" and v == "1"), int(c == "1" and v == "0")) for v, c in zip(value, care)]


def table():
    """Every word's stored bits after the writes. The other words hold a single-bit miss in the main
    segment behind a matching pre-search segment for one key, so low-power mode precharges their
    main segments, and miss the other key in their pre-search segment."""
    words = {}
    for word in range(1, WORDS - 1):
        key = KEY_A if word % 2 else KEY_B
        words[word] = stored(flip(key, (word // 2) % (BITS - PRE_BITS)), "1" * BITS)
    for word, (value, care) in WRITES.items():
        words[word] = stored(value, care)
    return words


def preset():
    """Latch states at the start: the written words hold the opposite of their writes, an empty
    code where a don't-care will be written, and the other words their own contents."""
    words = table()
    for word in WRITES:
        words[word] = [(1, 1) if bits == (0, 0) else (bits[1], bits[0]) for bits in words[word]]
    return words


def matches(words, key):
    """Match vector, word 15 first, as the macro's match outputs read."""
    out = []
    for word in reversed(range(WORDS)):
        hit = all(not (d1 and k == "0") and not (d0 and k == "1") for (d1, d0), k in zip(words[word], key))
        out.append("1" if hit else "0")
    return "".join(out)


def pwl(points, vdd="{vdd}"):
    """points: (time in ns, level 0 or 1) from the start; every change takes one edge."""
    level = points[0][1]
    text = [f"0 {vdd if level else 0}"]
    for time, new in points[1:]:
        if new != level:
            text.append(f"{time:g}n {vdd if level else 0} {time + EDGE_NS:g}n {vdd if new else 0}")
            level = new
    return "pwl(" + " ".join(text) + ")"


def controls():
    """Levels of the macro's control inputs over the run."""
    we = [(0, 0), (WRITE_START, 1), (WRITE_START + 6 * PHASE_NS, 0)]
    wordlines = {}
    for order, word in enumerate(WRITES):
        start = WRITE_START + 3 * order * PHASE_NS
        wordlines[word] = [(0, 0), (start + PHASE_NS, 1), (start + 2 * PHASE_NS, 0)]

    pch_pre_b = [(0, 0)]
    pch_main = [(0, 0)]
    sl_en_pre = [(0, 0)]
    sl_en_main = [(0, 0)]
    keys = {bit: [(0, 0)] for bit in range(BITS)}
    for (mode, key), start in zip(SEARCHES, SEARCH_STARTS):
        for bit in range(BITS):
            keys[bit].append((start, int(key[BITS - 1 - bit])))
        if mode == "fast":
            pch_pre_b += [(start + PHASE_NS / 2, 0), (start + PHASE_NS, 1), (start + 2 * PHASE_NS + PHASE_NS / 2, 0)]
            pch_main += [(start + PHASE_NS / 2, 1), (start + PHASE_NS, 0)]
            for line in (sl_en_pre, sl_en_main):
                line += [(start + PHASE_NS, 1), (start + 2 * PHASE_NS, 0)]
        else:
            pch_pre_b += [(start + PHASE_NS, 1), (start + 4 * PHASE_NS + PHASE_NS / 2, 0)]
            sl_en_pre += [(start + PHASE_NS, 1), (start + 2 * PHASE_NS, 0)]
            pch_main += [(start + 2 * PHASE_NS + PHASE_NS / 2, 1), (start + 3 * PHASE_NS, 0)]
            sl_en_main += [(start + 3 * PHASE_NS, 1), (start + 4 * PHASE_NS, 0)]
    written = table()
    lines = {"we": we, "pch_pre_b": pch_pre_b, "pch_main": pch_main, "sl_en_pre": sl_en_pre,
             "sl_en_main": sl_en_main, "lp": [(0, 0), (LP_SWITCH, 1)]}
    for word in range(WORDS):
        lines[f"wl_in_{word}"] = wordlines.get(word, [(0, 0)])
    for bit in range(BITS):
        lines[f"key_{bit}"] = keys[bit]
        for name, index in (("wd1", 0), ("wd0", 1)):
            points = [(0, 0)]
            for order, word in enumerate(WRITES):
                points.append((WRITE_START + 3 * order * PHASE_NS, written[word][BITS - 1 - bit][index]))
            lines[f"{name}_{bit}"] = points
    return lines


def latch(word, bit, node):
    return f"xdut.xr{word}_xc{bit}_{node}"


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = "* generated by measure/array_case.py"
    sources = [header]
    for name, points in controls().items():
        sources.append(f"v{name} {name} 0 {pwl(points)}")
    (folder / "array_sources.sp").write_text("\n".join(sources) + "\n")

    levels = []
    for word, bits in preset().items():
        for index, (d1, d0) in enumerate(bits):
            bit = BITS - 1 - index
            for node, level in (("d1", d1), ("d1b", 1 - d1), ("d0", d0), ("d0b", 1 - d0)):
                levels.append(f"v({latch(word, bit, node)})={'{vdd}' if level else 0}")
    lines = [header, ".ic " + levels[0]] + [f"+ {level}" for level in levels[1:]]
    saved = [f"v({latch(word, bit, node)})" for word in WRITES for bit in range(BITS) for node in ("d1", "d0")]
    lines += [".save " + " ".join(saved[k:k + 8]) for k in range(0, len(saved), 8)]
    (folder / "array_ic.sp").write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    write(parser.parse_args().folder)


if __name__ == "__main__":
    main()
