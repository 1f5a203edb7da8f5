from xschem import GRID_LAYOUT, Sheet, rppd_length

SINK = 2.25e3  # ohm, sink degeneration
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
sheet.mos(HV_NMOS, "M4", "FP", "VBN", "n4", "VSS", 160, 4,
          "folding sink, 43.75 uA, W/L 40 for a 0.21 V Vdsat at ff_hot, area for matching", fingers=16)
sheet.resistor("R4", "n4", "VSS", 6, rppd_length(SINK, 6),
               "0.1 V degeneration for headroom; with the sink area the offset sigma stays near 1.3 mV, wide for rppd matching")
sheet.mos(HV_NMOS, "M5", "FN", "VBN", "n5", "VSS", 160, 4, "same as M4", fingers=16)
sheet.resistor("R5", "n5", "VSS", 6, rppd_length(SINK, 6), "same as R4")
sheet.mos(HV_NMOS, "M6", "na", "VCN", "FP", "VSS", 60, 1,
          "cascode, 9 uA left after input and trim currents, wide to fit under the Vgs of M12", fingers=6)
sheet.mos(HV_NMOS, "M7", "nm", "VCN", "FN", "VSS", 60, 1, "same as M6", fingers=6)
sheet.mos(HV_PMOS, "M8", "np8", "nm", "VDDH", "VDDH", 12, 6,
          "wide-swing mirror top, size trades offset share against the mirror pole")
sheet.mos(HV_PMOS, "M9", "np9", "nm", "VDDH", "VDDH", 12, 6, "same as M8")
sheet.mos(HV_PMOS, "M10", "nm", "VCP", "np8", "np8", 10, 1, "PMOS cascode, own well")
sheet.mos(HV_PMOS, "M11", "na", "VCP", "np9", "np9", 10, 1, "same as M10")
sheet.mos(HV_NMOS, "M12", "VOUT", "na", "VSS", "VSS", 48, 1,
          "output stage, Vdsat 0.19 V at ff_hot under the 0.25 V of code 0", fingers=8)
sheet.mos(HV_PMOS, "M13", "VOUT", "VBP", "VDDH", "VDDH", 40, 4,
          "output source, 40 uA for 2 V/us into 2 pF plus Cc with margin", fingers=80)
sheet.capacitor("C1", "VOUT", "nz", MILLER_SIDE, MILLER_SIDE, "Miller capacitor, 3 pF puts unity gain near 5 MHz")
sheet.resistor("R1", "nz", "na", 1, rppd_length(4.3e3, 1),
               "about twice 1/gm of M12, puts the zero of Cc in the left half plane, 68 degrees at ff_hot")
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
