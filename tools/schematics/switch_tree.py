from xschem import Sheet, select_tree, transmission_gate

TREE_WIDTHS = [4, 6, 8, 12]
LENGTH = 0.5
FINE_WIDTH = 1.0
DUMMY_WIDTH = FINE_WIDTH / 2
COARSE_WIDTH = 0.8

sheet = Sheet(body_strap=True, mos_note=(40, -40, 0.12), part_note=(20, -10, 0.12))
taps = [f"T{tap}" for tap in range(17)]
selects = [f"S{bit}{suffix}" for bit in range(4) for suffix in ("", "N")] + ["PRE", "PREN"]
for index, net in enumerate(taps + selects + ["LO_C", "HI_C", "LO", "HI", "VDD", "VSS"]):
    sheet.pin("ipin" if net in selects else "iopin", -300, -200 + 40 * index, net, f"p{index + 1}")
sheet.origin("tools/schematics/switch_tree.py", -300, -420)

reasons = [f"w {width} um sets level {level} series R, l 0.5 um conducts mid-rail cold"
           for level, width in enumerate(TREE_WIDTHS)]
loads = ((2, "local strap"), (3, "strap to the mux"))
for column, (name, offset) in enumerate([("LO", 0), ("HI", 1)]):
    select_tree(sheet, taps[offset:offset + 16], f"{name.lower()}_f", name, TREE_WIDTHS, LENGTH, 200 + column * 2000,
                reasons, loads)

# bus mux
x_mux = 4400
sheet.text(x_mux, -320, "bus mux, PRE high puts the bus on the coarse tree", 0.5)
for row, name in enumerate(["LO", "HI"]):
    y = row * 600
    tree_side, coarse = f"{name.lower()}_f", f"{name}_C"
    transmission_gate(sheet, (f"MF1{name}", f"MF2{name}"), tree_side, name, "PREN", "PRE", FINE_WIDTH, LENGTH,
                      "fine side, 1 um, supplies only the residual after s11", (x_mux, y))
    transmission_gate(sheet, (f"MD1{name}", f"MD2{name}"), tree_side, tree_side, "PRE", "PREN", DUMMY_WIDTH, LENGTH,
                      "half-size dummy, takes the tree side's share at s1", (x_mux, y + 140))
    transmission_gate(sheet, (f"MC1{name}", f"MC2{name}"), coarse, name, "PRE", "PREN", COARSE_WIDTH, LENGTH,
                      "coarse side, 0.8 um balances the fine side at s11", (x_mux, y + 280))
    sheet.wire_load(f"C{row + 1}MUX", name, 3, "local strap", at=(x_mux + 380, y + 140))

sheet.text(200, -240, "all TGs l 0.5 um, because a minimum-length TG passing 0.55 V is nearly off at 1.08 V and -40 C\n"
           "(halo threshold). widths taper 4, 6, 8 and 12 um from the taps to the bus, the least series\n"
           "resistance for the gate area. tree and fine side settle 1 pF at 36 ns at worst at ss_cold\n"
           "(T10 and T11), against 80 ns")
sheet.text(2200, -240, "internal nodes 2 fF, about 20 um of Metal1 and Metal2.\n"
           "bus node 3 fF, local strap only, the bus itself is loaded in cdac_pair")
sheet.text(x_mux, -240, "at s11 the fine side's channel forms from the fine taps while the dummy and the coarse side\n"
           "release theirs into the bus. how much of the coarse side's charge reaches the bus follows the\n"
           "bus capacitance, which moves with the code (about 0.2 pF at array code 0, 1 pF at mid-code),\n"
           "so every mux device is kept small: the s11 excursion at VOUT fell from 0.13 LSB (fine 2 um,\n"
           "coarse 2.2 um) to under 0.01 LSB at ff_hot and 0.04 LSB at ss_cold with these sizes")
sheet.write()
