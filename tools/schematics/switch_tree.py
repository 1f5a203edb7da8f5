from xschem import Sheet

WIDTHS = [4, 6, 8, 12]
LENGTH = 0.5

sheet = Sheet(body_strap=True, mos_note=(40, -40, 0.12), part_note=(20, -10, 0.12))
taps = [f"T{tap}" for tap in range(17)]
selects = [f"S{bit}{suffix}" for bit in range(4) for suffix in ("", "N")]
for index, net in enumerate(taps + selects + ["LO", "HI", "VDD", "VSS"]):
    sheet.pin("ipin" if net in selects else "iopin", -300, -200 + 40 * index, net, f"p{index + 1}")
sheet.origin("tools/schematics/switch_tree.py", -300, -420)

for column, (tree, offset, output) in enumerate([("lo", 0, "LO"), ("hi", 1, "HI")]):
    x_tree = 200 + column * 2000
    sheet.text(x_tree, -320, f"{output} tree, T{offset} to T{15 + offset}", 0.5)
    inputs = taps[offset:offset + 16]
    count = 0
    for level in range(4):
        x = x_tree + level * 480
        sheet.text(x, -120, f"S{level} level, w {WIDTHS[level]} um")
        nodes = []
        for pair in range(len(inputs) // 2):
            node = output if level == 3 else f"{tree}_{level + 1}_{pair}"
            nodes.append(node)
            for state, tap in enumerate(inputs[2 * pair:2 * pair + 2]):
                gate_n = f"S{level}" if state else f"S{level}N"
                gate_p = f"S{level}N" if state else f"S{level}"
                y = (2 * pair + state) * 140 * 2 ** level
                width = WIDTHS[level]
                reason = f"w {width} um sets level {level} series R, l 0.5 um conducts mid-rail cold"
                sheet.mos("sg13_lv_nmos", f"M{count + 1}{output}", tap, gate_n, node, "VSS", width, LENGTH, reason,
                          at=(x, y))
                sheet.mos("sg13_lv_pmos", f"M{count + 2}{output}", node, gate_p, tap, "VDD", width, LENGTH, reason,
                          at=(x + 200, y))
                count += 2
            y_load = int((2 * pair + 0.5) * 140 * 2 ** level)
            sheet.wire_load(f"C{len(nodes)}{output}{level + 1}", node, 3 if level == 3 else 2, "local strap",
                            at=(x + 380, y_load))
        inputs = nodes

sheet.text(200, -240, "all TGs l 0.5 um, because a minimum-length TG passing 0.55 V is nearly off at 1.08 V and -40 C\n"
           "(halo threshold). widths taper 4, 6, 8 and 12 um from the taps to the bus, the least series\n"
           "resistance for the gate area. the worst tap sees 17 kOhm a tree at ss_cold, and the connect\n"
           "time constant stays near 15 ns against 50 ns")
sheet.text(2200, -240, "internal nodes 2 fF, about 20 um of Metal1 and Metal2.\n"
           "bus node 3 fF, local strap only, the bus itself is loaded in cdac_pair")
sheet.write()
