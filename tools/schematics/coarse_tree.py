from xschem import Sheet, select_tree

WIDTH = 6
LENGTH = 0.5

sheet = Sheet(body_strap=True, mos_note=(40, -40, 0.12), part_note=(20, -10, 0.12))
taps = [f"P{tap}" for tap in range(17)]
selects = [f"S{bit}{suffix}" for bit in range(4) for suffix in ("", "N")]
for index, net in enumerate(taps + selects + ["LO", "HI", "VDD", "VSS"]):
    sheet.pin("ipin" if net in selects else "iopin", -300, -200 + 40 * index, net, f"p{index + 1}")
sheet.origin("tools/schematics/coarse_tree.py", -300, -420)

reasons = [f"w {WIDTH} um sets the bus time constant, l 0.5 um conducts mid-rail cold"] * 4
loads = ((2, "local strap"), (3, "local strap"))
for column, (name, offset) in enumerate([("LO", 0), ("HI", 1)]):
    select_tree(sheet, taps[offset:offset + 16], name, name, [WIDTH] * 4, LENGTH, 200 + column * 2000, reasons, loads)

sheet.text(200, -240, "6 um at every level. both buses draw on adjacent P taps, so the string alone gives\n"
           "about 16 kOhm at mid-string, and a segment move settles at 48 ns at worst at ss_cold\n"
           "(P9 to P11). wider switches add channel capacitance along the path and charge on the\n"
           "taps for little gain")
sheet.text(2200, -240, "internal nodes 2 fF, about 20 um of Metal1 and Metal2.\n"
           "bus node 3 fF, local strap only, the route to both arrays' muxes is loaded at the top level")
sheet.write()
