import sys

import odb

source, target, mode = sys.argv[1:4]
db = odb.dbDatabase.create()
odb.read_db(db, source)
block = db.getChip().getBlock()

if mode == "kit_cell":
    master = db.findMaster("sky130_fd_sc_hd__fill_1")
    inst = odb.dbInst.create(block, master, "planted_kit_fill")
    inst.setLocation(block.getCoreArea().xMin(), block.getCoreArea().yMin())
    inst.setPlacementStatus("PLACED")
elif mode == "no_taps":
    for inst in list(block.getInsts()):
        if inst.getMaster().getName() == "axt_tap_1":
            odb.dbInst.destroy(inst)
elif mode == "vmid_pin_removed":
    odb.dbBTerm.destroy(block.findBTerm("VMID"))
elif mode == "vmid_open":
    block.findInst("u_nti_a0").findITerm("VMID").disconnect()
elif mode == "net_touchable":
    block.findNet("a2").setDoNotTouch(False)
else:
    sys.exit(f"plant.py: unknown mode {mode}")

odb.write_db(db, target)
