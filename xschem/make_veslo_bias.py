# ---------------------------------------------------------------------------
# make_veslo_bias.py   Writes the bias loop schematic
# ---------------------------------------------------------------------------
from schematic import Sheet, output_path

LV_N, LV_P, HV_N = "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos"

sheet = Sheet("make_veslo_bias.py")
sheet.ports([("vdd", "iopin"), ("vss", "iopin"), ("en", "ipin"), ("iref", "iopin"), ("vctrl", "iopin"),
             ("rep", "iopin"), ("g_p", "iopin"), ("g_n", "iopin"), ("ibias", "opin")])

# enable
sheet.text(-500, -760, "Enable", 0.4)
sheet.mos("MEP", LV_P, -460, -640, "enb", "en", "vdd", "vdd", "2u", "0.13u", why="drives gate loads only")
sheet.mos("MEN", LV_N, -460, -520, "enb", "en", "vss", "vss", "1u", "0.13u")

# reference diode and its gate switch
sheet.text(-100, -760, "Iref diode", 0.4)
sheet.mos("MR", LV_P, -60, -640, "iref", "nref", "vdd", "vdd", "320u", "0.5u", 32,
          "wide and long, so the copy keeps Vctrl headroom at 1.08 V")
sheet.mos("MTP", LV_P, 340, -640, "nref", "enb", "iref", "vdd", "2u", "0.13u",
          why="transmission gate, so nref leaves the pin")
sheet.mos("MTN", LV_N, 340, -520, "nref", "en", "iref", "vss", "2u", "0.13u", why="passes the low nref of ss_cold")
sheet.mos("MPU", LV_P, 740, -640, "nref", "en", "vdd", "vdd", "2u", "0.13u", why="holds every mirror off while disabled")

# copy into Vctrl
sheet.text(-500, -380, "Iref copy into Vctrl", 0.4)
sheet.mos("MC", LV_P, -460, -260, "vctrl", "nref", "vdd", "vdd", "368u", "0.5u", 32,
          "1.15 x MR, the amplitude falls short at 1:1")

# replica fold, which also holds the replica drains
sheet.text(-100, -380, "Replica fold", 0.4)
sheet.mos("MF1", LV_P, -60, -260, "rep", "rep", "vdd", "vdd", "320u", "0.3u", 32,
          "holds the replica drains near vdd - 0.45 V")
sheet.mos("MF2", LV_P, 340, -260, "fold", "rep", "vdd", "vdd", "320u", "0.3u", 32, "1:1 with MF1")
sheet.mim("CREP", 740, -260, "vdd", "rep", "26u", "26u", why="1 pF, filters the 2f0 replica pulses")
sheet.mos("MF3", LV_N, -60, -120, "fold", "fold", "vss", "vss", "20u", "0.5u", 4, "0.5 um for matching with MF4")
sheet.mos("MF4", LV_N, 340, -120, "vctrl", "fold", "vss", "vss", "20u", "0.5u", 4, "1:1 with MF3, sinks the replica current")

# loop filter
sheet.text(-500, 20, "Cb with its zero", 0.4)
sheet.resistor("rppd", "RZ", -460, 140, "vctrl", "cbt", "1u", "30u", why="8 kohm, step overshoot 11 %")
sheet.mim("CB", -160, 140, "cbt", "vss", "81.6u", "81.6u", why="10 pF")

# clamps while disabled
sheet.text(160, 20, "Clamps", 0.4)
sheet.mos("MCP", HV_N, 200, 140, "g_p", "enb", "vss", "vss", "1u", "0.45u", why="hv, the gates swing past 1.6 V")
sheet.mos("MCN", HV_N, 560, 140, "g_n", "enb", "vss", "vss", "1u", "0.45u")
sheet.mos("MCV", LV_N, 900, 140, "vctrl", "enb", "vss", "vss", "2u", "0.13u", why="empties Cb through RZ")

# start-up charge, on while the replica carries less than a quarter of Iref
sheet.text(-500, 300, "Start-up charge", 0.4)
sheet.mos("MD1", LV_N, -460, 420, "det", "fold", "vss", "vss", "5u", "0.5u", why="MF3 / 4")
sheet.mos("MD2", LV_P, -60, 420, "det", "nref", "vdd", "vdd", "20u", "0.5u", 2, "MR / 16")
sheet.mos("MS1", LV_P, 340, 420, "stg", "det", "vdd", "vdd", "1u", "0.13u", why="NAND of det and en")
sheet.mos("MS2", LV_P, 740, 420, "stg", "en", "vdd", "vdd", "1u", "0.13u")
sheet.mos("MS3", LV_N, 340, 560, "stg", "det", "mid", "vss", "1u", "0.13u")
sheet.mos("MS4", LV_N, 740, 560, "mid", "en", "vss", "vss", "1u", "0.13u")
sheet.mos("MST", LV_P, 1140, 420, "vctrl", "stg", "vdd", "vdd", "10u", "0.13u", why="lifts Vctrl to the diode level within 20 ns at tt")

# buffer bias
sheet.text(-500, 700, "Buffer bias", 0.4)
sheet.mos("MB", LV_P, -460, 820, "ibias", "nref", "vdd", "vdd", "85.3u", "0.5u", 8, "MR x 0.267, 100 uA for the buffer")

sheet.write(output_path(), left=["vdd", "vss", "en", "iref", "ibias"])
