# ---------------------------------------------------------------------------
# make_veslo_pair.py   Writes the switching pair and replica schematic
# ---------------------------------------------------------------------------
from schematic import Sheet, output_path

sheet = Sheet("make_veslo_pair.py")
sheet.ports([("tank_p", "iopin"), ("tank_n", "iopin"), ("g_p", "iopin"), ("g_n", "iopin"),
             ("vctrl", "ipin"), ("rep", "iopin"), ("vss", "iopin")])

# switching pair
sheet.text(-500, -760, "Switching pair", 0.4)
for name, x, drain, gate in (("M1", -460, "tank_p", "g_p"), ("M2", -60, "tank_n", "g_n")):
    sheet.mos(name, "sg13_hv_nmos", x, -620, drain, gate, "src", "vss", "192u", "0.45u", 24,
              "8 um fingers, alpha 0.64 at 3 mA, wider loses more to gate power")

# shared source degeneration, eight units of the replica's resistor
sheet.text(-500, -480, "Rs, eight 160 ohm units in parallel", 0.4)
for unit in range(8):
    sheet.resistor("rsil", f"RS{unit + 1}", -460 + 70 * unit, -380, "src", "vss", "2u", "45u",
                   why="20 ohm, m near 1" if unit == 0 else "")
sheet.mim("CS", 160, -380, "src", "vss", "73u", "73u", why="8 pF, keeps Rs out of the RF path")

# replica, one eighth of the pair on the same gates
sheet.text(-500, -240, "Replica 1:8", 0.4)
for name, x, gate in (("M3", -460, "g_p"), ("M4", -60, "g_n")):
    sheet.mos(name, "sg13_hv_nmos", x, -100, "rep", gate, "srcr", "vss", "24u", "0.45u", 3,
              "one eighth of M1, same 8 um fingers")
sheet.resistor("rsil", "RSR", 260, -100, "srcr", "vss", "2u", "45u", why="8 x Rs, one unit")
sheet.mim("CSR", 420, -100, "srcr", "vss", "26u", "26u", why="1 pF, CS over 8")

# cross coupling and gate bias
sheet.text(-500, 60, "Cc and Rb", 0.4)
sheet.mim("CC1", -460, 200, "g_p", "tank_n", "36.5u", "36.5u", why="2 pF, coupling ratio 0.8")
sheet.mim("CC2", -160, 200, "g_n", "tank_p", "36.5u", "36.5u", why="bottom plate on the tank")
sheet.resistor("rppd", "RB1", 140, 200, "vctrl", "g_p", "1u", "19u", why="5 kohm, gate node 12 ns")
sheet.resistor("rppd", "RB2", 440, 200, "vctrl", "g_n", "1u", "19u", why="2 % of the tank loss")

sheet.write(output_path(), left=["tank_p", "g_p", "vctrl", "vss"])
