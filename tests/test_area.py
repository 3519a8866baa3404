import pytest

from nanotest import area


def write(folder, cell, lines):
    (folder / f"{cell}.spice").write_text("\n".join([f".subckt {cell} a b"] + lines + [".ends"]))


def test_footprints_known_values():
    assert area.footprint("sky130_fd_pr__cap_mim_m3_1", {"w": 9.0, "l": 4.0}) == pytest.approx(50.0)
    assert area.footprint("sky130_fd_pr__res_high_po", {"w": 1.2, "l": 9.0, "m": 2}) == pytest.approx(40.0)
    assert area.footprint("sky130_fd_pr__nfet_01v8", {"w": 4.4, "l": 0.5, "nf": 2}) == pytest.approx(3.0 * 2.6)


def test_other_cells_scale_with_the_drawn_ratio(tmp_path):
    write(tmp_path, "ota", ["XC1 a b sky130_fd_pr__cap_mim_m3_1 W=9 L=4 MF=1 m=1"])
    write(tmp_path, "switches1", ["XC1 a b sky130_fd_pr__cap_mim_m3_1 W=9 L=4 MF=1 m=1"])
    for cell in ("bias", "comparator", "clockgen"):
        write(tmp_path, cell, ["XC1 a b sky130_fd_pr__cap_mim_m3_1 W=9 L=4 MF=1 m=1"])
    write(tmp_path, "switches2", ["XC1 a b sky130_fd_pr__cap_mim_m3_1 W=19 L=9 MF=1 m=1"])
    ratio, areas = area.estimate(400.0, tmp_path)
    assert ratio == pytest.approx(4.0)
    assert areas["switches2"] == pytest.approx(800.0)
    assert areas["ota2"] == pytest.approx(200.0)


def test_garbled_netlists_fail(tmp_path):
    write(tmp_path, "ota", ["XM1 a b a b sky130_fd_pr__nfet_01v8 L=0.5 nf=2"])
    with pytest.raises(area.NetlistError):
        area.cell_footprint(tmp_path / "ota.spice")
    write(tmp_path, "bias", ["R1 a b 1k"])
    with pytest.raises(area.NetlistError):
        area.cell_footprint(tmp_path / "bias.spice")
    with pytest.raises(OSError):
        area.cell_footprint(tmp_path / "missing.spice")
