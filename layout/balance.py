# Coupling balance of the fold nodes

import argparse
import sys
from collections import defaultdict

LIMIT_FF = 2.0
INPUTS = ("inp", "inn")
FOLDS = (("bl", "br", "xin_ps"), ("tl", "tr", "xin_ns"))
SUPPLY_SIDE = ("vbp", "vdd", "xsum_kd", "vbpc", "xsum_ztl", "xsum_ztr", "xsum_zkl", "xsum_zkr", "xsum_zkd")


def read_coupling(path):
    coupling = defaultdict(float)
    with open(path) as netlist:
        for line in netlist:
            fields = line.split()
            if len(fields) < 4 or not fields[0].upper().startswith("CW"):
                continue
            value = float(fields[3]) * 1e15
            coupling[frozenset(fields[1:3])] += value
    return coupling


def between(coupling, net, others):
    return sum(coupling.get(frozenset((net, other)), 0.0) for other in others)


def main():
    parser = argparse.ArgumentParser(description="Coupling from the inputs and the supply onto the fold nodes")
    parser.add_argument("netlist", nargs="?", default="build/extracted/putrail.spice")
    args = parser.parse_args()

    # Read the extracted netlist
    try:
        coupling = read_coupling(args.netlist)
    except OSError as error:
        print(f"balance: cannot read {args.netlist}: {error}", file=sys.stderr)
        return 2
    if not coupling:
        print(f"balance: no Cw lines in {args.netlist}", file=sys.stderr)
        return 2
    print(f"balance: {len(coupling)} coupled pairs in {args.netlist}")

    # Compare the common-mode coupling onto each pair of fold nodes
    # The tail node of the pair follows the input common mode, so it is listed beside the inputs.
    failed = False
    for left, right, tail in FOLDS:
        terms = {net: {source: between(coupling, net, [source]) for source in INPUTS} for net in (left, right)}
        for net in (left, right):
            parts = "  ".join(f"{source} {value:6.2f}" for source, value in terms[net].items())
            print(f"  {net:3s} {parts}  sum {sum(terms[net].values()):6.2f} fF")
        difference = sum(terms[left].values()) - sum(terms[right].values())
        verdict = "ok" if abs(difference) <= LIMIT_FF else "over"
        failed |= verdict == "over"
        print(f"  {left} - {right}: {difference:+.2f} fF ({verdict}, limit {LIMIT_FF} fF)")
        tails = [between(coupling, net, [tail]) for net in (left, right)]
        print(f"  {tail} onto {left} {tails[0]:.2f}, onto {right} {tails[1]:.2f}, "
              f"difference {tails[0] - tails[1]:+.2f} fF")

    # List the top fold nodes against the nets that follow vdd
    print("  supply side of tl and tr (fF)")
    for other in SUPPLY_SIDE:
        left, right = (between(coupling, net, [other]) for net in ("tl", "tr"))
        print(f"    {other:8s} tl {left:6.2f}  tr {right:6.2f}  difference {left - right:+6.2f}")
    left, right = (between(coupling, net, SUPPLY_SIDE) for net in ("tl", "tr"))
    print(f"    {'all':8s} tl {left:6.2f}  tr {right:6.2f}  difference {left - right:+6.2f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
