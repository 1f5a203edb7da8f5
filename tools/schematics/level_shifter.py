from xschem import SIDE_LAYOUT, Sheet

PULL_DOWN_WIDTH, PULL_DOWN_LENGTH = 2.0, 0.45
PULL_UP_WIDTH, PULL_UP_LENGTH = 0.3, 1.5

sheet = Sheet(**SIDE_LAYOUT)
for index, (kind, net) in enumerate([("ipin", "IN"), ("opin", "OUT"), ("opin", "OUTN"),
                                     ("iopin", "VDD"), ("iopin", "VDDH"), ("iopin", "VSS")]):
    sheet.pin(kind, -1000, -300 + 40 * index, net, f"p_{net.lower()}")
sheet.origin("tools/schematics/level_shifter.py", -1000, -440)

sheet.text(-400, -340, "input inverter on VDD")
sheet.mos("sg13_lv_pmos", "MIP", "INB", "IN", "VDD", "VDD", 0.6, 0.13,
          "twice the NMOS width for a balanced edge, drives only one hv gate", at=(-400, -200))
sheet.mos("sg13_lv_nmos", "MIN", "INB", "IN", "VSS", "VSS", 0.3, 0.13, "minimum width", at=(-400, -60))

sheet.text(600, -340, "cross-coupled latch on VDDH")
sheet.mos("sg13_hv_pmos", "MP1", "OUTN", "OUT", "VDDH", "VDDH", PULL_UP_WIDTH, PULL_UP_LENGTH,
          "long and narrow so that the pull-down wins at VDD 1.08 V, VDDH 3.6 V, sf, -40 C. "
          "With L = 1 um it no longer flipped at VDD 0.85 V", at=(600, -200))
sheet.mos("sg13_hv_pmos", "MP2", "OUT", "OUTN", "VDDH", "VDDH", PULL_UP_WIDTH, PULL_UP_LENGTH,
          "same as MP1", at=(1400, -200))
sheet.mos("sg13_hv_nmos", "MN1", "OUTN", "IN", "VSS", "VSS", PULL_DOWN_WIDTH, PULL_DOWN_LENGTH,
          "wide because its gate sees only VDD: 2.5 times the pull-up current at that crossing, "
          "still flips within 10 ns at VDD 0.9 V", at=(600, 0))
sheet.mos("sg13_hv_nmos", "MN2", "OUT", "INB", "VSS", "VSS", PULL_DOWN_WIDTH, PULL_DOWN_LENGTH,
          "same as MN1", at=(1400, 0))

sheet.text(-400, 120, "wire loads")
sheet.wire_load("CINB", "INB", 1, "INB, 10 um of Metal1 at 0.1 fF/um", at=(-400, 200))
sheet.wire_load("COUT", "OUT", 2, "latch node, 20 um of Metal2 at 0.1 fF/um", at=(600, 200))
sheet.wire_load("COUTN", "OUTN", 2, "as OUT", at=(1400, 200))
sheet.write()
