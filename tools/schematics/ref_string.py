from xschem import Sheet

sheet = Sheet(part_note=(20, -10, 0.15))
for index, net in enumerate([f"T{tap}" for tap in range(17)] + ["VSS"]):
    sheet.pin("iopin", -200, -2100 + 40 * index, net, f"p{index + 1}")
sheet.origin("tools/schematics/ref_string.py", -200, -2200)
for step in range(16):
    sheet.resistor(f"R{step + 1}", f"T{step + 1}", f"T{step}", 8, 3.5, "unit: 122 ohm sets the taps' Thevenin resistance",
                   at=(200, 60 - 120 * step))
for tap in range(17):
    sheet.wire_load(f"C{tap + 1}", f"T{tap}", 5, "tap wire to both trees", at=(500, 120 - 120 * tap))

sheet.text(20, -2080, "rppd 8 x 3.5 um, 122 ohm a unit and 2 kOhm in all (about 300 uA from the reference).\n"
           "the idle array's switch and parasitic charge reaches the taps that the active array\n"
           "shares, and the excursion it leaves there scales with the taps' Thevenin resistance\n"
           "(about 0.5 kOhm at mid-string). 245 ohm units held code 511 at 0.82 LSB at ff_hot.\n"
           "the 8 um width is for matching")
sheet.text(560, -2080, "tap wire to both trees,\n"
           "about 50 um of Metal2 at 0.1 fF/um")
sheet.write()
