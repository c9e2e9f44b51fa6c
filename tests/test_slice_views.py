# ----------------------------------------------------------------------------
# test_slice_views.py  schematic, symbol, bench and netlist of the slice
# ----------------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from domgm import netlist, render

ROOT     = Path(__file__).resolve().parents[1]
DESIGN   = ROOT / "design" / "tia_slice"
SIZING   = DESIGN / "sizing.json"
RENDERED = ["tia_slice.sch", "tia_slice.sym", "benches/slice.sp"]
PHASES   = (0, 90, 180, 270)


def sizing():
    return json.loads(SIZING.read_text())


def test_committed_files_equal_fresh_rendering(tmp_path):
    render.render(SIZING, tmp_path)
    for name in RENDERED:
        assert (tmp_path / name).read_text() == (DESIGN / name).read_text(), \
            f"{name} differs from a fresh rendering: run make render"


def test_slice_netlists_with_the_opamp_inside(tmp_path):
    output = tmp_path / "tia_slice.spice"
    assert netlist.make_netlist(DESIGN / "tia_slice.sch", output) == 24
    text = output.read_text()
    heads = [line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert heads == ["tia_slice", "miller_ota"]
    ports, lines = netlist.parse_subckt(text, "tia_slice")
    assert ports == sizing()["ports"]
    switch = sizing()["switch"]
    for phase in PHASES:
        switches = [line.split() for line in lines if line.startswith(f"XS{phase} ")]
        assert switches == [[f"XS{phase}", "RF", f"LO{phase}", f"BB{phase}", "VSS", "sg13_lv_nmos",
                             f"w={switch['w_um']:g}u", f"l={switch['l_um']:g}u",
                             f"ng={switch['fingers']}", "m=1"]]
        opamp = [line.split() for line in lines if line.startswith(f"X{phase} ")]
        assert opamp == [[f"X{phase}", "VCM", f"IN{phase}", f"OUT{phase}", f"IB{phase}", "VDD", "VSS",
                          "miller_ota"]]


def test_bench_drives_phases_in_order_and_writes_both_outputs():
    bench = (DESIGN / "benches" / "slice.sp").read_text()
    delays = [line.split("pulse(0 {vdd} ")[1].split("}")[0] for line in bench.splitlines()
              if line.startswith("Vlo")]
    assert delays == [f"{{{index} * tlo / 4" for index in range(4)]
    assert "wrdata slice.dat v(rf) i(vsense) v(out0) v(out180)" in bench


def test_other_subcircuits_are_skipped():
    text = (".subckt inner A B\nR1 A B 1k\n.ends\n"
            ".subckt top X Y\nX1 X Y inner\nR2 X Y 2k\n.ends\n")
    ports, lines = netlist.parse_subckt(text, "top")
    assert ports == ["X", "Y"] and lines == ["X1 X Y inner", "R2 X Y 2k"]


def test_cell_missing_among_subcircuits_fails():
    with pytest.raises(netlist.NetlistError, match="named inner, not top"):
        netlist.parse_subckt(".subckt inner A B\nR1 A B 1k\n.ends\n", "top")


def test_cell_twice_fails():
    text = ".subckt top A\nR1 A 0 1k\n.ends\n.subckt top A\nR1 A 0 1k\n.ends\n"
    with pytest.raises(netlist.NetlistError, match="more than one .subckt top"):
        netlist.parse_subckt(text, "top")


def test_slice_sizing_without_phases_fails(tmp_path):
    broken = sizing()
    broken.pop("phases")
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(broken))
    with pytest.raises(render.SizingError, match="'phases' must be a list"):
        render.render(path, tmp_path / "out")


def test_slice_sizing_with_a_pmos_switch_fails(tmp_path):
    broken = sizing()
    broken["switch"]["model"] = "sg13_lv_pmos"
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(broken))
    with pytest.raises(render.SizingError, match="not sg13_lv_nmos"):
        render.render(path, tmp_path / "out")
