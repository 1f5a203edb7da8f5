#!/usr/bin/env python3
"""Write cells/cdac_pair.sch, the two 6-bit cap_cmim arrays and their switches."""

UNIT = 6.4          # um, cap_cmim side of one 62.5 fF unit
TERMINATION = 3.4  # um, 17.9 fF, one unit less the extracted top-plate parasitic
BITS = 6
SWITCH_WIDTH = 0.15  # um, bottom-plate TG width of one unit
SWITCH_LENGTH = 0.5

MOS_FORMAT = ('format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m '
              'as=@as ad=@ad ps=@ps pd=@pd"')


def number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def label(self, x, y, net, flip=1):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def pin(self, kind, index, net):
        self.lines.append(f"C {{{kind}.sym}} -400 {40 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    def text(self, x, y, body):
        self.lines.append(f"T {{{body}}} {x} {y} 0 0 0.3 0.3 {{}}")

    def two_pin(self, symbol, props, x, y, top, bottom):
        self.lines.append(f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 {{{props}}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)

    def cap(self, name, x, y, side, top, bottom):
        size = number(side)
        self.two_pin("cap_cmim", f"name={name} model=cap_cmim w={size}e-6 l={size}e-6 m=1 spiceprefix=X",
                     x, y, top, bottom)

    def mos(self, model, name, x, y, w, l, drain, gate, source, body):
        area = number(w * 0.34)
        perimeter = number(2 * (w + 0.34))
        self.lines.append(
            f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} l={number(l)}u w={number(w)}u ng=1 m=1 "
            f"model={model} spiceprefix=X {MOS_FORMAT} as={area}p ad={area}p ps={perimeter}u pd={perimeter}u}}")
        self.label(x + 20, y - 30, drain)
        self.label(x - 20, y, gate, 0)
        self.label(x + 20, y + 30, source)
        self.lines.append(f"N {x + 20} {y} {x + 40} {y} {{lab={body}}}")
        self.label(x + 40, y, body)

    def transmission_gate(self, name, x, y, width, plate, bus, gate, gate_bar):
        self.mos("sg13_lv_nmos", f"{name}N", x, y, width, SWITCH_LENGTH, plate, gate, bus, "VSS")
        self.mos("sg13_lv_pmos", f"{name}P", x + 160, y, width, SWITCH_LENGTH, plate, gate_bar, bus, "VDD")


def ports():
    names = ["VIN", "LO_A", "HI_A", "LO_B", "HI_B", "RST_A", "RST_B", "RSTN_A", "RSTN_B", "HO_A", "HON_A", "HO_B", "HON_B"]
    for array in "AB":
        for group in ("BL", "BLN", "BH", "BHN"):
            names += [f"{group}_{array}{bit}" for bit in range(BITS)]
    return names + ["VDD", "VSS"]


def array(sheet, name, y0):
    top, lo, hi = f"TOP_{name}", f"LO_{name}", f"HI_{name}"

    # unit capacitors, one instance each
    for bit in range(BITS):
        for unit in range(2 ** bit):
            sheet.cap(f"C{name}{bit}_{unit}", 60 * unit, y0 + 140 * bit, UNIT, top, f"BOT_{name}{bit}")
    sheet.cap(f"C{name}T", 0, y0 + 140 * BITS, TERMINATION, top, f"TERM_{name}")
    sheet.text(0, y0 - 120, f"array {name}, 32, 16, 8, 4, 2 and 1 units and the termination, top plates on {top}.\n"
               "6.4 um units of 62.5 fF, 4 pF in all, keep the carry mismatch near 0.04 LSB (3 sigma)")
    sheet.text(0, y0 + 140 * BITS + 40, "termination 3.4 um (17.9 fF), one unit less the top-plate parasitic of 44.6 fF extracted from the drawn core\n"
               "from straps, shields, C_XY and switch junctions, so only the spread of that parasitic compresses the code")

    # bottom-plate switches
    x = 2200
    for bit in range(BITS):
        y = y0 + 140 * bit
        width = SWITCH_WIDTH * 2 ** bit
        plate = f"BOT_{name}{bit}"
        sheet.transmission_gate(f"ML{name}{bit}", x, y, width, plate, lo, f"BL_{name}{bit}", f"BLN_{name}{bit}")
        sheet.transmission_gate(f"MH{name}{bit}", x + 400, y, width, plate, hi, f"BH_{name}{bit}", f"BHN_{name}{bit}")
    sheet.transmission_gate(f"MT{name}", x, y0 + 140 * BITS, SWITCH_WIDTH, f"TERM_{name}", lo, "VDD", "VSS")
    sheet.text(x, y0 - 120, "lv TGs, l 0.5 um to conduct mid-rail at ss_cold, 0.15 um of width a unit (the kit's least)\n"
               "so every bit settles with the same time constant, about 7 ns at ss_cold under the tree's 50 ns.\n"
               "wider TGs only put more channel charge on the taps that the active array shares.\n"
               "the termination TG is held on and matches bit 0")

    # top-plate reset and handover
    x = 3100
    sheet.mos("sg13_hv_nmos", f"MR{name}", x, y0, 0.6, 0.6, top, f"RST_{name}", lo, "VSS")
    sheet.mos("sg13_hv_nmos", f"MRD{name}", x + 200, y0, 0.3, 0.6, lo, f"RSTN_{name}", lo, "VSS")
    sheet.text(x + 100, y0 - 40, "hv reset w 0.6 um, l 0.6 um. the gate swings to VDDH, so the overdrive and the captured\n"
               "charge change little over the 0.6 V span (under 0.02 LSB a segment). about 4 kOhm into 4 pF at ss_cold.\n"
               "the half-size dummy on LO takes back the bus-side half of its channel charge, since LO carries the tap\n"
               "under the active array; RSTN comes from the same level shifter")
    sheet.mos("sg13_hv_nmos", f"MS{name}", x, y0 + 280, 0.6, 0.6, "VIN", f"HO_{name}", top, "VSS")
    sheet.mos("sg13_hv_nmos", f"MD{name}1", x + 200, y0 + 280, 0.3, 0.6, top, f"HON_{name}", top, "VSS")
    sheet.mos("sg13_hv_nmos", f"MD{name}2", x + 400, y0 + 280, 0.3, 0.6, "VIN", f"HON_{name}", "VIN", "VSS")
    sheet.text(x + 100, y0 + 340, "handover switch w 0.6 um, l 0.6 um, with half-size dummies on its two sides.\n"
               "HON comes from the same hv inverter, so the dummies take back the channel charge as it forms")

sheet = Sheet()
for index, net in enumerate(ports()):
    kind = "iopin" if net in ("VIN", "VDD", "VSS") or net[:3] in ("LO_", "HI_") else "ipin"
    sheet.pin(kind, index, net)
sheet.text(-400, -200, "generated by tools/gen_cdac_pair.py, edit the script and not this file")

array(sheet, "A", 0)
array(sheet, "B", 1600)

print("\n".join(sheet.lines))
