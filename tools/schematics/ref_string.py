from xschem import Sheet, rppd_length

UNIT = 500.0
WIDTH = 3.9

sheet = Sheet(part_note=(20, -10, 0.15))
for index, net in enumerate([f"T{tap}" for tap in range(17)] + ["VSS"]):
    sheet.pin("iopin", -200, -2100 + 40 * index, net, f"p{index + 1}")
sheet.origin("tools/schematics/ref_string.py", -200, -2200)
length = rppd_length(UNIT, WIDTH)
for step in range(16):
    sheet.resistor(f"R{step + 1}", f"T{step + 1}", f"T{step}", WIDTH, length,
                   "unit: 500 ohm, 75 uA for the whole string", at=(200, 60 - 120 * step))
for tap in range(17):
    sheet.wire_load(f"C{tap + 1}", f"T{tap}", 5, "tap wire to both trees", at=(500, 120 - 120 * tap))

sheet.text(20, -2080, f"rppd {WIDTH:g} x {length:g} um, 500 ohm a unit and 8 kOhm in all (75 uA from the reference).\n"
           "the idle array takes its charge from ref_coarse and only the residual from here, so the\n"
           "taps can be four times the resistance of the old 2 kOhm string. the unit keeps the\n"
           "28 um2 of the old 8 x 3.5 um unit for the INL")
sheet.text(560, -2080, "tap wire to both trees,\n"
           "about 50 um of Metal2 at 0.1 fF/um")
sheet.write()
