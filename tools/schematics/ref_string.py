from xschem import Sheet

sheet = Sheet(part_note=(20, -10, 0.15))
for index, net in enumerate([f"T{tap}" for tap in range(17)] + ["VSS"]):
    sheet.pin("iopin", -200, -2100 + 40 * index, net, f"p{index + 1}")
sheet.origin("tools/schematics/ref_string.py", -200, -2200)
for step in range(16):
    sheet.resistor(f"R{step + 1}", f"T{step + 1}", f"T{step}", 4, 3.5, "unit: 245 ohm keeps R times 4 pF under 1 ns",
                   at=(200, 60 - 120 * step))
for tap in range(17):
    sheet.wire_load(f"C{tap + 1}", f"T{tap}", 5, "tap wire to both trees", at=(500, 120 - 120 * tap))

sheet.text(20, -2080, "rppd 4 x 3.5 um, 245 ohm a unit and 3.9 kOhm in all.\n"
           "r_unit times the 4 pF array stays under 1 ns, so a kick from\n"
           "the idle array dies long before the buffer follows.\n"
           "the 4 um width is for matching")
sheet.text(560, -2080, "tap wire to both trees,\n"
           "about 50 um of Metal2 at 0.1 fF/um")
sheet.write()
