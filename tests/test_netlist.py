# ---------------------------------------------------------------------------
# test_netlist.py   Deck flattening into kit MOS devices
# ---------------------------------------------------------------------------

import pytest

from veslo import MeasurementError
from veslo.netlist import mos_devices

CELLS = """\
* cells
.subckt leaf d g s
XM1 d g s s sg13_lv_nmos w=1u l=0.13u
.ends
"""


def flatten(tmp_path, deck, cells=CELLS):
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "deck.sp").write_text("* title line\n.include cells.spice\n" + deck)
    return {device.name: device for device in mos_devices(tmp_path / "deck.sp")}


def test_case_deck_flattens_as_ngspice_names_it(cases):
    devices = {device.name: (device.model, device.nodes)
               for device in mos_devices(cases / "netlist" / "deck.sp")}
    assert devices == {
        "xdut.xcore.xpair.xm2": ("sg13_hv_pmos",
                                 {"d": "xdut.tank", "g": "en", "s": "xdut.xcore.xpair.src",
                                  "b": "0"}),
        "xdut.xcore.xpair.xm3": ("sg13_lv_nmos",
                                 {"d": "xdut.xcore.xpair.src", "g": "en", "s": "0", "b": "0"}),
        "xdut.xcore.xm1":       ("sg13_hv_nmos",
                                 {"d": "xdut.tank", "g": "vbias", "s": "0", "b": "0"}),
        "xdut.xm9":             ("sg13_lv_pmos",
                                 {"d": "out", "g": "xdut.tank", "s": "0", "b": "0"}),
    }


def test_device_classes(cases):
    kinds = {device.name: device.kind for device in mos_devices(cases / "netlist" / "deck.sp")}
    assert kinds == {"xdut.xcore.xpair.xm2": "hv", "xdut.xcore.xpair.xm3": "lv",
                     "xdut.xcore.xm1": "hv", "xdut.xm9": "lv"}


def test_title_line_is_not_a_device(tmp_path):
    (tmp_path / "deck.sp").write_text("XM1 a b c d sg13_lv_nmos\nXM2 a b c d sg13_hv_nmos\n")
    assert [device.name for device in mos_devices(tmp_path / "deck.sp")] == ["xm2"]


def test_ports_map_to_the_parent_nodes(tmp_path):
    devices = flatten(tmp_path, "Xa OUT In 0 leaf\nXb mid in vss leaf\n")
    assert devices["xa.xm1"].nodes == {"d": "out", "g": "in", "s": "0", "b": "0"}
    assert devices["xb.xm1"].nodes == {"d": "mid", "g": "in", "s": "vss", "b": "vss"}


def test_control_block_is_skipped(tmp_path):
    deck = ".control\nXbad a b c nowhere\n.endc\nXa d g s leaf\n"
    assert list(flatten(tmp_path, deck)) == ["xa.xm1"]


def test_kit_includes_and_libraries_are_skipped(tmp_path):
    deck = (".lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
            ".include '/pdk/ihp-sg13g2/libs.tech/ngspice/models/absent.lib'\n"
            "Xa d g s leaf\n")
    assert list(flatten(tmp_path, deck)) == ["xa.xm1"]


def test_undefined_subcircuit_fails(tmp_path):
    with pytest.raises(MeasurementError, match="neither defined nor a kit device"):
        flatten(tmp_path, "Xa d g s lief\n")


def test_wrong_port_count_fails(tmp_path):
    with pytest.raises(MeasurementError, match="ports"):
        flatten(tmp_path, "Xa d g leaf\n")


def test_kit_mos_with_three_nodes_fails(tmp_path):
    with pytest.raises(MeasurementError, match="4 nodes"):
        flatten(tmp_path, "XM5 d g s sg13_hv_nmos w=1u l=0.45u\n")


def test_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("* title\n.include \"absent.spice\"\n")
    with pytest.raises(MeasurementError, match="cannot read"):
        mos_devices(tmp_path / "deck.sp")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        mos_devices(tmp_path / "run.sp")


def test_self_include_fails(tmp_path):
    (tmp_path / "loop.spice").write_text(".include loop.spice\n")
    (tmp_path / "deck.sp").write_text("* title\n.include loop.spice\n")
    with pytest.raises(MeasurementError, match="includes itself"):
        mos_devices(tmp_path / "deck.sp")


def test_recursive_subcircuit_fails(tmp_path):
    cells = ".subckt ring a\nXr a ring\n.ends\n"
    with pytest.raises(MeasurementError, match="contains itself"):
        flatten(tmp_path, "Xa n ring\n", cells=cells)


def test_unclosed_subcircuit_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no .ends"):
        flatten(tmp_path, "Xa d g s leaf\n", cells=CELLS.replace(".ends", ""))


def test_bare_mos_line_fails(tmp_path):
    with pytest.raises(MeasurementError, match="bare MOS line"):
        flatten(tmp_path, "M1 d g s b sg13_lv_nmos w=1u l=0.13u\n")
