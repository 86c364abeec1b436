import re
import sys

UNITS = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "": 1e15}

# ports, and the inner nets that the layout names with text for Magic
NETS = ("wl", "sl_0", "slb_0", "bl1_0", "bl1b_0", "pch_pre_b", "pch_main", "lp", "match",
        "mlp", "mlm", "mlp_miss", "mlm_miss")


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


def net_wiring(found, net):
    """Every capacitor that touches the net, to ground and to other nets."""
    return sum(value for a, b, value in found if net in (a, b))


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

    # a net that lost its label would read as zero, so it stops the run instead
    nodes = {node for a, b, _ in found for node in (a, b)}
    missing = [net for net in NETS if net not in nodes]
    if missing:
        print(f"Error: {argv[1]} names no {', '.join(missing)}", file=sys.stderr)
        return 1
    print(f"row_wiring_ff = {sum(value for _, _, value in found):.1f}")
    for net in NETS:
        print(f"row_wiring_{net}_ff = {net_wiring(found, net):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
