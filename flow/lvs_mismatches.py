# usage: $PYTHON_EXE flow/lvs_mismatches.py FILE.lvsdb
# The kit's LVS runner exits 0 on a mismatch too, so the cross-reference is counted here:
# every circuit, net, device, pin or subcircuit pair that is not a match.
import sys

import klayout.db as db

if len(sys.argv) != 2:
    sys.exit("usage: flow/lvs_mismatches.py FILE.lvsdb")

lvs = db.LayoutVsSchematic()
try:
    lvs.read(sys.argv[1])
except RuntimeError as error:
    sys.exit(f"flow/lvs_mismatches.py: {sys.argv[1]}: {error}")
xref = lvs.xref()
if xref is None or xref.circuit_count() == 0:
    sys.exit(f"flow/lvs_mismatches.py: {sys.argv[1]} holds no cross-reference")

matched = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
kinds = (("net", xref.each_net_pair), ("device", xref.each_device_pair),
         ("pin", xref.each_pin_pair), ("subcircuit", xref.each_subcircuit_pair))


def label(item):
    if item is None:
        return "(none)"
    return getattr(item, "expanded_name", lambda: item.name)()


count = 0
for circuit in xref.each_circuit_pair():
    name = (circuit.first() or circuit.second()).name
    items = 0
    for kind, pairs in kinds:
        for pair in pairs(circuit):
            if pair.status() not in matched:
                items += 1
                print(f"{name}: {kind} {label(pair.first())} against {label(pair.second())}")
    # a circuit left unmatched with no item named still counts once
    if circuit.status() not in matched and items == 0:
        items = 1
        print(f"{name}: circuit unmatched")
    count += items
print(f"mismatches = {count}")
