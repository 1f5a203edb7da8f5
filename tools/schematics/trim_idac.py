from xschem import GRID_LAYOUT, Sheet, rppd_length

STEP = 60e3 / 64  # ohm, one 9.4 mV step of the 10 uA divider
TOP_STEPS = 3
UNIT_WIDTH = 1.6
UNIT_FINGERS = 4
HV_NMOS, HV_PMOS = "sg13_hv_nmos", "sg13_hv_pmos"

sheet = Sheet(**GRID_LAYOUT)
sheet.pins([("ipin", f"TR{bit}") for bit in range(5)] + [("ipin", f"TRN{bit}") for bit in range(5)] +
           [("ipin", "VREFH"), ("ipin", "VREFL"), ("iopin", "FP"), ("iopin", "FN"), ("ipin", "VBP"),
            ("iopin", "VDDH"), ("iopin", "VSS")], -400, 0)
sheet.origin("tools/schematics/trim_idac.py", -400, -260)
sheet.resistor("R1", "VREFH", "th", 4, rppd_length(TOP_STEPS * STEP, 4),
               f"{TOP_STEPS} steps of 9.4 mV, so the taps sit near 0.82 V")
sheet.resistor("R2", "th", "tm", 4, rppd_length(STEP / 2, 4),
               "half step, long and wide so the contacts stay a small part")
sheet.resistor("R3", "tm", "tl", 4, rppd_length(STEP / 2, 4), "same as R2")
sheet.resistor("R4", "tl", "VREFL", 1, rppd_length((63 - TOP_STEPS) * STEP, 1),
               f"the other {63 - TOP_STEPS} steps, 60 kOhm in all for 10 uA")
sheet.mos(HV_NMOS, "M1", "sa", "TR4", "tl", "VSS", 1, 0.5, "sign switches, hv NMOS pass 0.8 V with 2 V of overdrive")
sheet.mos(HV_NMOS, "M2", "sa", "TRN4", "th", "VSS", 1, 0.5, "same as M1")
sheet.mos(HV_NMOS, "M3", "sb", "TR4", "th", "VSS", 1, 0.5, "same as M1")
sheet.mos(HV_NMOS, "M4", "sb", "TRN4", "tl", "VSS", 1, 0.5, "same as M1")
sheet.text(600, -160,
           "TR4 high puts the lower tap on the gate a side, whose drains go to FN, so VOUT rises by 0.5 mV a step.")
count = 5
for bit in range(4):
    sheet.mos(HV_NMOS, f"M{count}", f"ga{bit}", f"TR{bit}", "sa", "VSS", 1, 0.5,
              f"bit {bit} on, gate a to the sign tap")
    sheet.mos(HV_NMOS, f"M{count + 1}", f"ga{bit}", f"TRN{bit}", "tm", "VSS", 1, 0.5,
              f"bit {bit} off, gate a to the middle tap")
    sheet.mos(HV_NMOS, f"M{count + 2}", f"gb{bit}", f"TR{bit}", "sb", "VSS", 1, 0.5,
              f"bit {bit} on, gate b to the other sign tap")
    sheet.mos(HV_NMOS, f"M{count + 3}", f"gb{bit}", f"TRN{bit}", "tm", "VSS", 1, 0.5,
              f"bit {bit} off, gate b to the middle tap")
    count += 4
unit = 0
for bit in range(4):
    for _ in range(2 ** bit):
        tail = f"ns{unit}"
        sheet.mos(HV_PMOS, f"M{count}", tail, "VBP", "VDDH", "VDDH", 2, 4, "unit tail, 2 uA, the input tail over 18.75",
                  fingers=UNIT_FINGERS)
        sheet.mos(HV_PMOS, f"M{count + 1}", "FN", f"ga{bit}", tail, tail, UNIT_WIDTH, 3,
                  f"unit of bit {bit}, input pair width over 18.75", fingers=UNIT_FINGERS)
        sheet.mos(HV_PMOS, f"M{count + 2}", "FP", f"gb{bit}", tail, tail, UNIT_WIDTH, 3, "same as the unit beside it",
                  fingers=UNIT_FINGERS)
        count += 3
        unit += 1
sheet.wire_load("C1", "sa", 5, "sign tap bus, 50 um of Metal2")
sheet.wire_load("C2", "sb", 5, "same as C1")
sheet.write()
