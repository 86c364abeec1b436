import re
import sys

UNITS = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "": 1e15}
PORTS = ("wl", "sl_0", "slb_0", "bl1_0", "pch_main", "match")


def capacitors(text):
    """(node, node, fF) for every capacitor of a Magic ext2spice netlist."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) < 4 or not words[0][0] in "cC":
            continue
        match = re.fullmatch(r"([0-9.]+(?:[eE][-+]?[0-9]+)?)([afpn]?)", words[3])
        if not match:
            raise ValueError(f"unreadable capacitor: {line.strip()}")
        found.append((words[1], words[2], float(match[1]) * UNITS[match[2]]))
    return found


def main(argv):
    if len(argv) != 2:
        print("usage: wiring.py NETLIST", file=sys.stderr)
        return 2
    try:
        found = capacitors(open(argv[1]).read())
    except (OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    if not found:
        print(f"Error: {argv[1]} holds no capacitor", file=sys.stderr)
        return 1
    print(f"row_wiring_ff = {sum(value for _, _, value in found):.1f}")
    for port in PORTS:
        print(f"row_wiring_{port}_ff = {sum(value for a, b, value in found if port in (a, b)):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
