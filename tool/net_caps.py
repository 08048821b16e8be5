import re
import sys

# Magic's RC netlists split a net into nodes named NET__suffix; the part
# before the first double underscore names the net.
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def net_of(node):
    return node.split("__", 1)[0]


def read_caps(path):
    totals = {}
    with open(path) as netlist:
        for number, line in enumerate(netlist, 1):
            words = line.split()
            if not words or not words[0][0] in "Cc":
                continue
            if len(words) < 4 or not NUMBER.match(words[3]):
                raise ValueError(f"{path}:{number}: capacitor line not read: {line.strip()}")
            first, second = net_of(words[1]), net_of(words[2])
            if first == second:
                continue
            value = float(words[3])
            for net in (first, second):
                totals[net] = totals.get(net, 0.0) + value
    if not totals:
        raise ValueError(f"{path}: no capacitor between two nets")
    return totals


def main(arguments):
    if len(arguments) not in (2, 3):
        print("usage: net_caps.py NETS NETLIST [NETLIST_WITH_SHIELD]", file=sys.stderr)
        return 2
    nets = arguments[0].split(",")
    try:
        tables = [read_caps(path) for path in arguments[1:]]
    except (OSError, ValueError) as error:
        print(f"net_caps: {error}", file=sys.stderr)
        return 1

    for net in nets:
        if any(net not in table for table in tables):
            print(f"net_caps: net {net} has no capacitor in every netlist", file=sys.stderr)
            return 1

    # wiring capacitance of each net to every other net, fF
    for net in nets:
        values = [table[net] * 1e15 for table in tables]
        words = " ".join(f"{value:.2f}" for value in values)
        if len(values) == 2:
            words += f" {values[1] - values[0]:+.2f}"
        print(f"{net} {words}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
