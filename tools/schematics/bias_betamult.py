from xschem import GRID_LAYOUT, Sheet, rppd_length

SINK = 19.6875e3  # ohm, degeneration of a VBN sink replica, 8.75 times the buffer sink resistor
HV_NMOS, HV_PMOS = "sg13_hv_nmos", "sg13_hv_pmos"

sheet = Sheet(**GRID_LAYOUT)
sheet.pins([("opin", "VBP"), ("opin", "VBN"), ("opin", "VCP"), ("opin", "VCN"), ("iopin", "VDDH"), ("iopin", "VSS")],
           -400, 0)
sheet.origin("tools/schematics/bias_betamult.py", -400, -260)
sheet.mos(HV_PMOS, "M1", "VBP", "VBP", "VDDH", "VDDH", 5, 4,
          "mirror reference, 5 uA, 0.5 um fingers and L=4u like every VBP source", fingers=10)
sheet.mos(HV_PMOS, "M2", "VBN", "VBP", "nbias", "nbias", 20, 4,
          "K=4 against M1, in its own well to avoid body effect", fingers=40)
sheet.resistor("R1", "VDDH", "nbias", 1, rppd_length(54e3, 1),
               "sets gm of M1 to about 1/R1, so the input pair gm tracks rppd")
sheet.mos(HV_NMOS, "M3", "VBP", "VBN", "n3", "VSS", 18.29, 4, "replica of a buffer sink at 1/8.75 of its current",
          fingers=2)
sheet.resistor("R3", "n3", "VSS", 0.5, rppd_length(SINK, 0.5), "degeneration, 8.75 times the sink resistor")
sheet.mos(HV_NMOS, "M4", "VBN", "VBN", "n4", "VSS", 18.29, 4, "diode of the NMOS mirror, same as M3", fingers=2)
sheet.resistor("R4", "n4", "VSS", 0.5, rppd_length(SINK, 0.5), "same as R3")
sheet.mos(HV_PMOS, "M5", "VCN", "VBP", "VDDH", "VDDH", 2.5, 4, "2.5 uA into the VCN diode", fingers=5)
sheet.mos(HV_NMOS, "M6", "VCN", "VCN", "n6", "VSS", 2.4, 6,
          "VCN diode, sized so that the sinks at ss_cold and the cascodes at ff_hot keep about 70 mV over Vdsat")
sheet.resistor("R6", "n6", "VSS", 0.5, rppd_length(SINK * 2, 0.5), "tracks the drop across the sink resistors")
sheet.mos(HV_NMOS, "M7", "VCP", "VBN", "n7", "VSS", 9.14, 4, "2.5 uA out of the VCP diode, half of M4")
sheet.resistor("R7", "n7", "VSS", 0.5, rppd_length(SINK * 2, 0.5), "twice R4 for half the current")
sheet.mos(HV_PMOS, "M8", "VCP", "VCP", "VDDH", "VDDH", 1.6, 6,
          "weak diode, keeps the top sources of the buffer out of triode")
sheet.mos(HV_NMOS, "M9", "VBP", "nstart", "VSS", "VSS", 1, 8,
          "start-up pull on the PMOS gates, long so that the kick stays near 3 times the running current")
sheet.mos(HV_NMOS, "M10", "nstart", "VBN", "VSS", "VSS", 2, 1,
          "senses VBN, trips near its threshold, 0.15 V or more under the running VBN")
sheet.mos(HV_PMOS, "M11", "nstart", "VSS", "VDDH", "VDDH", 0.5, 100,
          "sensing leg, 0.5 uA, all that the start-up draws once the bias runs")
sheet.text(0, -160, "While VBN is below the threshold of M10, M11 holds nstart high and M9 pulls VBP down, "
           "on a ramp and on a steady VDDH alike. Once the bias runs, M10 holds nstart near ground.")
sheet.wire_load("C2", "VBP", 20, "gate routing to about 40 source gates, 200 um of Metal2")
sheet.wire_load("C3", "VBN", 10, "routing to the buffer sinks, 100 um of Metal2")
sheet.wire_load("C4", "nbias", 2, "short Metal1 strap")
sheet.write()
