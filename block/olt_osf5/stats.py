# counts and sizes of the routed olt_osf5 from its final database, one line each for oltap's report;
# run as `openroad -python -exit stats.py` with RESULTS set to the flow's results folder
import os

import odb
from openroad import Design, Tech

tech = Tech()
design = Design(tech)
design.readDb(os.path.join(os.environ["RESULTS"], "6_final.odb"))
block = design.getBlock()
dbu = block.getDbUnitsPerMicron()

masters = {}
for inst in block.getInsts():
    master = inst.getMaster()
    entry = masters.setdefault(master.getName(), [master.getType(), 0, master.getWidth() * master.getHeight() / dbu / dbu])
    entry[1] += 1
for name, (kind, count, area) in masters.items():
    print(f"oltap-stat master {name} {kind} {count} {area:.6f}")

for what, box in (("die", block.getDieArea()), ("core", block.getCoreArea())):
    print(f"oltap-stat {what} {box.xMin() / dbu:.3f} {box.yMin() / dbu:.3f} {box.xMax() / dbu:.3f} {box.yMax() / dbu:.3f}")

# a supply pin left off its net (a dont_touch instance skipped by the global connection) is an open in the database
loose = 0
for inst in block.getInsts():
    for iterm in inst.getITerms():
        if iterm.getSigType() in ("POWER", "GROUND") and iterm.getNet() is None:
            loose += 1
print(f"oltap-stat loose_supply {loose}")

length = 0
unrouted = 0
for net in block.getNets():
    if net.getSigType() in ("POWER", "GROUND"):
        continue
    wire = net.getWire()
    if wire is None:
        unrouted += len(net.getITerms()) + len(net.getBTerms()) > 1
        continue
    length += wire.getLength()
print(f"oltap-stat wire {length / dbu:.3f}")
print(f"oltap-stat unrouted {unrouted}")
