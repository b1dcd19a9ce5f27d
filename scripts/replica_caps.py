#!/usr/bin/env python3
"""Print the summing-path replicas of benches/ccca_charge.sp.

Each replica copies the reset switches and the four-stage bias element of one
side of the CCCA, and gives the element's inner nodes every coupling that the
extraction of the drawn CCCA gives them. Couplings to the other side's inner
nodes go to ground. Paste the output over the two summing_paths subcircuits of
the bench after the layout changes.

usage: replica_caps.py build/extracted/gostrel_ccca_named.spice
"""
import collections
import sys

SIDES = {
    "a": {"inner": "biasa", "name": "A",
          "ports": {"sump": "node", "gainp": "gain", "rawp": "raw",
                    "sumn": "other_sum", "gainn": "other_gain", "rawn": "other_raw"}},
    "b": {"inner": "biasb", "name": "B",
          "ports": {"sumn": "node", "gainn": "gain", "rawn": "raw",
                    "sump": "other_sum", "gainp": "other_gain", "rawp": "other_raw"}},
}
SHARED = ["demp", "demn", "phase0", "phase1", "resetb", "resetd", "vdd", "vss"]
PFET = "sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"


def read_couplings(path):
    """Sum the extracted capacitors between each pair of nets."""
    couplings = collections.defaultdict(float)
    with open(path) as netlist:
        for line in netlist:
            fields = line.split()
            if len(fields) < 4 or not fields[0].lower().startswith("c"):
                continue
            try:
                value = float(fields[3])
            except ValueError:
                continue
            couplings[tuple(sorted(fields[1:3]))] += value
    return couplings


def replica(side, couplings):
    """Return the subcircuit text of one side's replica."""
    spec = SIDES[side]
    nets = dict(spec["ports"])
    nets.update({net: net for net in SHARED})
    for stage in (1, 2, 3):
        nets[spec["inner"] + str(stage)] = "e%d" % stage
    lines = [".subckt summing_paths_%s node gain raw other_sum other_gain other_raw "
             "demp demn phase0 phase1 resetd resetb vdd vss" % side,
             "XZn node resetd raw vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 "
             "pd=4.58 ps=4.58 $ as XMZ%sn" % spec["name"],
             "XZp node resetb raw vdd sky130_fd_pr__pfet_01v8_hvt W=2 L=0.35 ad=0.58 as=0.58 "
             "pd=4.58 ps=4.58 $ as XMZ%sp" % spec["name"]]
    chain = ["node", "e1", "e2", "e3", "gain"]
    for stage in range(4):
        left, right = chain[stage], chain[stage + 1]
        lines.append("XE%d %s %s %s %s %s $ as XMR%s%d"
                     % (2 * stage + 1, left, right, right, right, PFET, spec["name"], 2 * stage + 1))
        lines.append("XE%d %s %s %s %s %s $ as XMR%s%d"
                     % (2 * stage + 2, right, left, left, left, PFET, spec["name"], 2 * stage + 2))
    count = 0
    for (first, second), value in sorted(couplings.items()):
        for here, there in ((first, second), (second, first)):
            if here.startswith(spec["inner"]):
                count += 1
                lines.append("C%d %s %s %.3gf" % (count, nets[here], nets.get(there, "vss"), value * 1e15))
                break
    if count == 0:
        sys.exit("replica_caps: no capacitor on %s1 to %s3 in the netlist" % (spec["inner"], spec["inner"]))
    lines.append(".ends summing_paths_%s" % side)
    return "\n".join(lines)


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__.strip().splitlines()[-1])
    couplings = read_couplings(sys.argv[1])
    print("\n\n".join(replica(side, couplings) for side in ("a", "b")))


if __name__ == "__main__":
    main()
