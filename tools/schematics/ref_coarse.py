from xschem import Sheet, rppd_length

UNIT = 2000.0
WIDTH = 1.0

sheet = Sheet(part_note=(20, -10, 0.15))
for index, net in enumerate([f"P{tap}" for tap in range(17)] + ["VSS"]):
    sheet.pin("iopin", -200, -2100 + 40 * index, net, f"p{index + 1}")
sheet.origin("tools/schematics/ref_coarse.py", -200, -2200)
length = rppd_length(UNIT, WIDTH)
for step in range(16):
    sheet.resistor(f"R{step + 1}", f"P{step + 1}", f"P{step}", WIDTH, length,
                   "unit: 2 kOhm, 19 uA for the whole string", at=(200, 60 - 120 * step))
for tap in range(17):
    sheet.wire_load(f"C{tap + 1}", f"P{tap}", 3, "tap wire to the coarse tree", at=(500, 120 - 120 * tap))

sheet.text(20, -2080, f"rppd {WIDTH:g} x {length:g} um, 2 kOhm a unit and 32 kOhm in all.\n"
           "only the idle array's bus is charged from these taps and the fine string finishes the\n"
           "residual, so the unit is small. its mismatch (0.48 mV sigma at P8) is part of that\n"
           "residual, which the fine taps supply at s11")
sheet.text(560, -2080, "tap wire to the coarse tree beside the string,\n"
           "about 30 um of Metal2 at 0.1 fF/um")
sheet.write()
