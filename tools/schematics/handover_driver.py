from xschem import SIDE_LAYOUT, Sheet

NOR_NMOS_WIDTH, NOR_PMOS_WIDTH = 0.5, 6.0
FIRST_WIDTH, SECOND_WIDTH, DUMMY_WIDTH = 3.0, 5.0, 1.5
NMOS_LENGTH, PMOS_LENGTH = 0.45, 0.4
HV_NMOS, HV_PMOS = "sg13_hv_nmos", "sg13_hv_pmos"

sheet = Sheet(**SIDE_LAYOUT)
for index, (kind, net) in enumerate([("ipin", "SEL"), ("ipin", "SELN"), ("opin", "HO_A"), ("opin", "HON_A"),
                                     ("opin", "HO_B"), ("opin", "HON_B"), ("iopin", "VDDH"), ("iopin", "VSS")]):
    sheet.pin(kind, -1400, -400 + 40 * index, net, f"p_{net.lower()}")
sheet.origin("tools/schematics/handover_driver.py", -1400, -620)

sheet.text(-600, -520, "A side, on while SEL is low. GA = NOR(SEL, HO_B)")
sheet.text(-600, 480, "B side, on while SEL is high. GB = NOR(SELN, HO_A)")
sheet.text(-600, -490,
           "Each gate line stays low until the other switch gate has fallen, so the switches break before they make.")

for side, y, select, other in (("A", -300, "SEL", "HO_B"), ("B", 300, "SELN", "HO_A")):
    middle, gate, inner, on, on_bar = f"MID_{side}", f"G{side}", f"GN_{side}", f"HO_{side}", f"HON_{side}"
    sheet.text(-600, y - 140, f"cross-coupled NOR, side {side}")
    sheet.mos(HV_PMOS, f"MPS{side}", middle, select, "VDDH", "VDDH", NOR_PMOS_WIDTH, PMOS_LENGTH,
              "select input at the rail end because it settles first, as wide as MPF", at=(-600, y - 60))
    sheet.mos(HV_PMOS, f"MPF{side}", gate, other, middle, "VDDH", NOR_PMOS_WIDTH, PMOS_LENGTH,
              "feedback input at the output end, 6 um to keep the float near 0.2 ns at ss_cold", at=(-600, y + 60))
    sheet.mos(HV_NMOS, f"MNS{side}", gate, select, "VSS", "VSS", NOR_NMOS_WIDTH, NMOS_LENGTH,
              "small, the gate line only drives MP1/MN1", at=(400, y - 60))
    sheet.mos(HV_NMOS, f"MNF{side}", gate, other, "VSS", "VSS", NOR_NMOS_WIDTH, NMOS_LENGTH,
              f"as MNS{side}", at=(400, y + 60))

    sheet.text(1400, y - 140, f"switch driver, then dummy driver, side {side}")
    sheet.mos(HV_PMOS, f"MP1{side}", inner, gate, "VDDH", "VDDH", FIRST_WIDTH, PMOS_LENGTH,
              "buffers the NOR, which only drives this pair", at=(1400, y - 60))
    sheet.mos(HV_NMOS, f"MN1{side}", inner, gate, "VSS", "VSS", FIRST_WIDTH, NMOS_LENGTH, "as MP1", at=(1400, y + 60))
    sheet.mos(HV_PMOS, f"MP2{side}", on, inner, "VDDH", "VDDH", SECOND_WIDTH, PMOS_LENGTH,
              "5 um with MN2 drives the switch, the dummy inverter and the other NOR", at=(2400, y - 60))
    sheet.mos(HV_NMOS, f"MN2{side}", on, inner, "VSS", "VSS", SECOND_WIDTH, NMOS_LENGTH, "as MP2", at=(2400, y + 60))
    sheet.mos(HV_PMOS, f"MP3{side}", on_bar, on, "VDDH", "VDDH", DUMMY_WIDTH, PMOS_LENGTH,
              "the dummies follow their own switch gate, one stage later: an opening switch's charge "
              "is taken back within that stage, and a closing switch meets its dummies' charge with "
              "the array already on VIN, so nothing lands on VIN alone while it floats", at=(3000, y - 60))
    sheet.mos(HV_NMOS, f"MN3{side}", on_bar, on, "VSS", "VSS", DUMMY_WIDTH, NMOS_LENGTH,
              "as MP3, small since the two dummies are 0.3 um each", at=(3000, y + 60))

    sheet.wire_load(f"CG{side}", gate, 1, "local Metal1, about 10 um", at=(3800, y - 60))
    sheet.wire_load(f"CM{side}", middle, 0.5, "stack node, diffusion and 5 um of Metal1", at=(3800, y + 60))
    sheet.wire_load(f"CN{side}", inner, 1, "local Metal1 to MP2 and MN2, about 10 um", at=(4200, y - 60))
    sheet.wire_load(f"CH{side}", on_bar, 2, "HON to the two dummies in cdac_pair, about 20 um", at=(4200, y + 60))
    sheet.wire_load(f"CS{side}", on, 2, "HO to the switch in cdac_pair and the other NOR, about 20 um", at=(4600, y - 60))
sheet.write()
