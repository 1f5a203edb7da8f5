from xschem import GRID_LAYOUT, Sheet, rppd_length

SINK = 4.5e3  # ohm, sink degeneration
INPUT_WIDTH = 30
FINGERS = 75
MILLER_SIDE = round((3000 / 1.5) ** 0.5, 2)  # um, 3 pF of cap_cmim at 1.5 fF/um2
HV_NMOS, HV_PMOS = "sg13_hv_nmos", "sg13_hv_pmos"

sheet = Sheet(**GRID_LAYOUT)
ports = [("ipin", "VIN"), ("opin", "VOUT"), ("iopin", "FP"), ("iopin", "FN"), ("ipin", "VBP"), ("ipin", "VBN"),
         ("ipin", "VCP"), ("ipin", "VCN"), ("iopin", "VDDH"), ("iopin", "VSS")]
for index, (kind, net) in enumerate(ports):
    sheet.pin(kind, -400, 40 * index, net, f"p{index + 1}")
    if net == "VOUT":
        sheet.pin("ipin", -400, 60, "VFB", "p11")
sheet.origin("tools/schematics/buffer.py", -400, -260)
sheet.mos(HV_PMOS, "M1", "ntail", "VBP", "VDDH", "VDDH", 37.5, 4,
          "37.5 uA tail, 75 fingers of the trim unit tail finger", fingers=FINGERS)
sheet.mos(HV_PMOS, "M2", "FP", "gate", "ntail", "ntail", INPUT_WIDTH, 3,
          "input, 75 fingers against 4 in a trim unit, so gm is 18.75 units, WL=90 um2 for matching", fingers=FINGERS)
sheet.mos(HV_PMOS, "M3", "FN", "VFB", "ntail", "ntail", INPUT_WIDTH, 3,
          "feedback side, same as M2; VFB is tied to VOUT at the top level and opened only by the loop-gain bench",
          fingers=FINGERS)
sheet.mos(HV_NMOS, "M4", "FP", "VBN", "n4", "VSS", 60, 6, "folding sink, 43.75 uA, long for matching")
sheet.resistor("R4", "n4", "VSS", 4, rppd_length(SINK, 4),
               "0.2 V degeneration halves the sink share of the offset, wide for rppd matching")
sheet.mos(HV_NMOS, "M5", "FN", "VBN", "n5", "VSS", 60, 6, "same as M4")
sheet.resistor("R5", "n5", "VSS", 4, rppd_length(SINK, 4), "same as R4")
sheet.mos(HV_NMOS, "M6", "na", "VCN", "FP", "VSS", 20, 1, "cascode, 10 uA left after input and trim currents")
sheet.mos(HV_NMOS, "M7", "nm", "VCN", "FN", "VSS", 20, 1, "same as M6")
sheet.mos(HV_PMOS, "M8", "np8", "nm", "VDDH", "VDDH", 12, 6,
          "wide-swing mirror top, size trades offset share against the mirror pole")
sheet.mos(HV_PMOS, "M9", "np9", "nm", "VDDH", "VDDH", 12, 6, "same as M8")
sheet.mos(HV_PMOS, "M10", "nm", "VCP", "np8", "np8", 10, 1, "PMOS cascode, own well")
sheet.mos(HV_PMOS, "M11", "na", "VCP", "np9", "np9", 10, 1, "same as M10")
sheet.mos(HV_NMOS, "M12", "VOUT", "na", "VSS", "VSS", 6, 1,
          "output stage, Vgs near 1 V keeps the cascode M6 in saturation")
sheet.mos(HV_PMOS, "M13", "VOUT", "VBP", "VDDH", "VDDH", 40, 4,
          "output source, 40 uA for 2 V/us into 2 pF plus Cc with margin", fingers=80)
sheet.capacitor("C1", "VOUT", "nz", MILLER_SIDE, MILLER_SIDE, "Miller capacitor, 3 pF puts unity gain near 5 MHz")
sheet.resistor("R1", "nz", "na", 1, rppd_length(8e3, 1),
               "moves the zero of Cc into the left half plane, above 1/gm of M12")
sheet.text(0, -160,
           "FP takes the drain of the VIN device and FN the feedback device, so current added at FN raises VOUT.")
sheet.resistor("R2", "VIN", "gate", 1, rppd_length(20e3, 1),
               "20 kOhm with the input gate filters the handover glitch, which the pair's Cgs would pass to VOUT; 40 kOhm cost about 12 degrees of margin")
sheet.wire_load("C2", "na", 10, "gate of M12 and Cc plate, 100 um of Metal2")
sheet.wire_load("C3", "nm", 5, "mirror gates, 50 um of Metal2")
sheet.wire_load("C4", "ntail", 5, "common source, 50 um of Metal2")
sheet.wire_load("C5", "FP", 15, "includes the run to the trim unit drains, 150 um of Metal2")
sheet.wire_load("C6", "FN", 15, "same as C5")
sheet.wire_load("C7", "VIN", 5, "pin to gate, 50 um of Metal2, inside the 36 fF input budget")
sheet.write()
