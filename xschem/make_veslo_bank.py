# ---------------------------------------------------------------------------
# make_veslo_bank.py   Writes the 5-bit switched MIM bank schematic
# ---------------------------------------------------------------------------
from schematic import Sheet, output_path

CU, W0, WT, WF, RL, CF = "6.7u", 85.0, 7.5, 2.5, "70u", "18.4u"


def fmt(value):
    return f"{value:g}"


sheet = Sheet("make_veslo_bank.py")

ports = [("tank_p", "iopin"), ("tank_n", "iopin")] + [(f"code{k}", "ipin") for k in range(5)] + [("vdd", "iopin"), ("vss", "iopin")]
sheet.ports(ports, x=-920, y=-440)

# fixed tank MIM, two halves in antiparallel so each tank side sees one bottom plate
sheet.text(-640, -580, "Fixed tank MIM", 0.4)
for j, (top, bottom) in enumerate([("tank_n", "tank_p"), ("tank_p", "tank_n")]):
    x, y = -600 + 120 * j, -380
    name = "CF" + ("p" if j == 0 else "n")
    sheet.inst("sg13g2_pr/cap_cmim.sym", x, y, 0, 0, f"name={name}\nmodel=cap_cmim\nw={CF}\nl={CF}\nm=1\nspiceprefix=X")
    sheet.stub(x, y - 30, top, "up")
    sheet.stub(x, y + 30, bottom, "down")
sheet.text(-640, -300, "2 x 511 fF, 1.02 pF across the tank", 0.25)

# switched bits
for k in range(5):
    m = 2 ** k
    w = W0 * m - WT
    ng = round(w / WF)
    ox = -200 + 560 * k
    sheet.text(ox - 60, -580, f"Bit {k}, {m} unit{'s' if m > 1 else ''}", 0.4)
    # tank_p side MIM: bottom plate (c1, MINUS) on the tank
    sheet.inst("sg13g2_pr/cap_cmim.sym", ox, -420, 2, 0, f"name=CP{k}\nmodel=cap_cmim\nw={CU}\nl={CU}\nm={m}\nspiceprefix=X")
    sheet.stub(ox, -450, "tank_p", "up")
    sheet.wire(ox, -390, ox, -330, f"a{k}")
    sheet.stub(ox, -360, f"a{k}", "left", 40)
    # switch between a and b
    sheet.inst("sg13g2_pr/sg13_hv_nmos.sym", ox - 20, -300, 0, 0, f"name=MS{k}\nl=0.45u\nw={fmt(w)}u\nng={ng}\nm=1\nmodel=sg13_hv_nmos\nspiceprefix=X")
    sheet.stub(ox - 40, -300, f"gate{k}", "left", 60)
    sheet.stub(ox, -300, "vss", "right", 40)
    sheet.wire(ox, -270, ox, -210, f"b{k}")
    sheet.stub(ox, -240, f"b{k}", "left", 40)
    # tank_n side MIM
    sheet.inst("sg13g2_pr/cap_cmim.sym", ox, -180, 0, 0, f"name=CN{k}\nmodel=cap_cmim\nw={CU}\nl={CU}\nm={m}\nspiceprefix=X")
    sheet.stub(ox, -150, "tank_n", "down")
    # bias resistors from the complement of the bit
    for j, (node, rx) in enumerate([(f"a{k}", ox + 200), (f"b{k}", ox + 320)]):
        sheet.inst("sg13g2_pr/rppd.sym", rx, -300, 0, 0, f"name=R{'P' if j == 0 else 'N'}{k}\nw=0.5u\nl={RL}\nmodel=rppd\nbody=vss\nspiceprefix=X\nb=0\nm=1")
        sheet.stub(rx, -330, node, "up")
        sheet.stub(rx, -270, f"bias{k}", "down")
    # lv driver chain: code -> bias (complement) -> gate (true)
    for j, (inp, outp, dx) in enumerate([(f"code{k}", f"bias{k}", 0), (f"bias{k}", f"gate{k}", 240)]):
        x = ox - 20 + dx
        sheet.inst("sg13g2_pr/sg13_lv_pmos.sym", x, -20, 0, 0, f"name=MP{j + 1}{k}\nl=0.13u\nw=2u\nng=1\nm=1\nmodel=sg13_lv_pmos\nspiceprefix=X")
        sheet.inst("sg13g2_pr/sg13_lv_nmos.sym", x, 80, 0, 0, f"name=MN{j + 1}{k}\nl=0.13u\nw=1u\nng=1\nm=1\nmodel=sg13_lv_nmos\nspiceprefix=X")
        sheet.stub(x + 20, -50, "vdd", "up")
        sheet.stub(x + 20, -20, "vdd", "right")
        sheet.stub(x + 20, 110, "vss", "down")
        sheet.stub(x + 20, 80, "vss", "right")
        sheet.wire(x + 20, 10, x + 20, 50, outp)
        sheet.wire(x - 20, -20, x - 20, 80, inp)
        sheet.stub(x - 20, 30, inp, "left")
        sheet.stub(x + 20, 30, outp, "right", 40)

for x, y, words in [

    (-760, 200, "Sizing"),
    (-760, 240, "Unit MIM 6.7 x 6.7 um, 68 fF per side, repeated 2^k times so the steps stay binary."),
    (-760, 270, "Unit switch 85 um in 2.5 um fingers at 0.45 um, the best Ron x Coff at ss_cold."),
    (-760, 300, "Each switch is 7.5 um short of its units to offset the bias resistor ends on a and b."),
    (-760, 330, "Bias rppd 0.5 x 70 um, about 30 kOhm, so the code-0 loss is far below the tank's."),
    (-760, 360, "Fixed MIM is two antiparallel halves so each tank side carries one bottom plate. It takes what the pair leaves of 2.17 pF at code 16."),
    (-760, 390, "MIM bottom plates face the tanks, keeping their parasitic off a and b."),
    (-760, 440, "Polarity"),
    (-760, 480, "An off bit holds a and b at vdd with the gate at vss. An on bit holds them at vss with the gate at vdd."),
    (-760, 510, "MP1 and MN1 drive bias, the complement of the code. MP2 and MN2 drive the gate from bias."),
    (-760, 540, "The drivers are minimum size because gate and bias are differential virtual grounds."),
]:
    sheet.text(x, y, words)

sheet.write(output_path(), left=["tank_p", "code0", "code1", "code2", "code3", "code4"])
