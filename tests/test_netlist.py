# ----------------------------------------------------------------------------
# test_netlist.py  schematic generation and the xschem netlist step
# ----------------------------------------------------------------------------
import json
import os
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import pytest

from domgm import netlist, render, schematic

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "design" / "miller_ota"
SIZING = DESIGN / "sizing.json"
PORTS = ["INP", "INN", "OUT", "IBIAS", "VDD", "VSS"]
RENDERED = ["miller_ota.sch", "miller_ota.sym"] + [f"benches/{bench}.sp" for bench in render.BENCHES]

def sizing():
    return json.loads(SIZING.read_text())


def microns(value):
    return f"{round(value, 6):g}u"


def expected_lines(data):
    """Device lines a sizing must give, keyed by instance name."""
    lines = {}
    width = data["finger_width_um"]
    for device in data["devices"]:
        nets = " ".join(device[pin] for pin in ("d", "g", "s", "b"))
        lines[f"X{device['name']}"] = (
            f"{nets} {device['model']} w={microns(width * device['fingers'])} "
            f"l={microns(device['l_um'])} ng={device['fingers']} m=1")
    if "rz" not in data:
        return lines
    rz, cc = data["rz"], data["cc"]
    lines[f"X{rz['name']}"] = (
        f"{rz['plus']} {rz['minus']} {rz['bulk']} rppd w={microns(rz['w_um'])} "
        f"l={microns(rz['l_um'])} m=1 b={rz['bends']}")
    lines[f"X{cc['name']}"] = (
        f"{cc['top']} {cc['bottom']} cap_cmim w={microns(cc['w_um'])} "
        f"l={microns(cc['l_um'])} m=1")
    return lines


def devices_of(text):
    devices = {}
    for line in text.splitlines():
        if line and line[0] not in "*.+":
            name, rest = line.split(None, 1)
            devices[name] = rest
    return devices


def xschem_save(folder, source, kind):
    """Open a view in xschem and save it again; returns the saved text."""
    env = netlist.xschem_environment()
    env["HOME"] = str(folder / "home")
    (folder / "home" / ".xschem").mkdir(parents=True, exist_ok=True)
    rcfile = Path(env["PDK_ROOT"]) / netlist.KIT / "libs.tech" / "xschem" / "xschemrc"
    saved = folder / f"saved_{Path(source).name}"
    command = ["xschem", "-q", "-x", "--rcfile", str(rcfile),
               "--tcl", "set undo_type memory",
               "--command", f"xschem saveas {saved} {kind}",
               str(source)]
    result = subprocess.run(command, env=env, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return saved.read_text()


def run_netlist(source, output, env=None):
    command = [sys.executable, "-m", "domgm.netlist", str(source), str(output)]
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)


# ---- committed schematic ---------------------------------------------------
def test_committed_schematic_netlists(tmp_path):
    output = tmp_path / "miller_ota.spice"
    assert netlist.make_netlist(DESIGN / "miller_ota.sch", output) == 10

    text = output.read_text()
    subckt = [line for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert subckt == [".subckt miller_ota " + " ".join(PORTS)]
    assert text.rstrip().endswith(".ends")
    assert devices_of(text) == expected_lines(sizing())


def test_device_lines_carry_kit_models(tmp_path):
    output = tmp_path / "miller_ota.spice"
    netlist.make_netlist(DESIGN / "miller_ota.sch", output)
    models = {}
    for line in output.read_text().splitlines():
        words = line.split()
        if words and words[0][0] == "X":
            model = next(word for word in words[1:] if "=" not in word and
                         word in ("sg13_lv_pmos", "sg13_lv_nmos", "rppd", "cap_cmim"))
            models[model] = models.get(model, 0) + 1
    assert models == {"sg13_lv_pmos": 5, "sg13_lv_nmos": 3, "rppd": 1, "cap_cmim": 1}


def test_command_with_empty_home(tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    env = dict(os.environ, HOME=str(home))
    result = run_netlist(DESIGN / "miller_ota.sch", tmp_path / "out.spice", env)
    assert result.returncode == 0, result.stderr
    assert "(10 devices)" in result.stdout
    assert (home / ".xschem").is_dir()


def test_command_without_home(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "HOME"}
    result = run_netlist(DESIGN / "miller_ota.sch", tmp_path / "out.spice", env)
    assert result.returncode == 0, result.stderr


# ---- schematics that must fail ---------------------------------------------
def test_two_device_case_passes(tmp_path):
    assert netlist.make_netlist(CASES / "netlist_two_devices.sch", tmp_path / "n.spice") == 2


def test_misnamed_symbol_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="IS MISSING"):
        netlist.make_netlist(CASES / "netlist_misnamed_symbol.sch", tmp_path / "n.spice")


def test_misnamed_symbol_in_the_cell_fails(tmp_path):
    text = (DESIGN / "miller_ota.sch").read_text()
    broken = text.replace("sg13g2_pr/sg13_lv_nmos.sym", "sg13g2_pr/sg13_lv_nmoz.sym", 1)
    assert broken != text
    (tmp_path / "miller_ota.sch").write_text(broken)
    shutil.copy(DESIGN / "miller_ota.sym", tmp_path / "miller_ota.sym")
    output = tmp_path / "miller_ota.spice"
    output.write_text("stale\n")
    result = run_netlist(tmp_path / "miller_ota.sch", output)
    assert result.returncode != 0
    assert "sg13_lv_nmoz" in result.stderr and "IS MISSING" in result.stderr
    assert not output.exists()


def test_ignored_device_fails_on_count(tmp_path):
    with pytest.raises(netlist.NetlistError, match="netlist 1, schematic 2"):
        netlist.make_netlist(CASES / "netlist_ignored_device.sch", tmp_path / "n.spice")


def test_instance_without_coordinates_fails(tmp_path):
    # xschem drops such an instance and still exits 0
    with pytest.raises(netlist.NetlistError, match="netlist 1, schematic 2"):
        netlist.make_netlist(CASES / "netlist_garbled.sch", tmp_path / "n.spice")


def test_truncated_schematic_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="unbalanced"):
        netlist.make_netlist(CASES / "netlist_truncated.sch", tmp_path / "n.spice")


@pytest.mark.parametrize("text", ["C {a}}", "} {"])
def test_stray_closing_brace_is_named(text):
    with pytest.raises(netlist.NetlistError, match="unbalanced '}'"):
        netlist.records(text)


def test_missing_schematic_fails(tmp_path):
    result = run_netlist(tmp_path / "absent.sch", tmp_path / "n.spice")
    assert result.returncode != 0
    assert "does not exist" in result.stderr


def test_binary_schematic_fails(tmp_path):
    path = tmp_path / "junk.sch"
    path.write_bytes(b"\x00\xff\xfe garbage \x80")
    with pytest.raises(netlist.NetlistError):
        netlist.make_netlist(path, tmp_path / "n.spice")


# ---- xschem results that must fail -----------------------------------------
# A stand-in xschem writes a chosen netlist and message and exits with a
# chosen code, so each check of the step is met alone.
GOOD_NETLIST = """** sch_path: stand-in
.subckt netlist_two_devices IN OUT VSS
XM1 OUT IN VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XM2 OUT IN VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=1
.ends
"""


def stand_in_xschem(folder, netlist_text, message="", code=0):
    script = folder / "xschem"
    body = ["#!/bin/sh",
            'out=""; last=""',
            'while [ $# -gt 0 ]; do',
            '  if [ "$1" = "-o" ]; then out="$2"; shift; fi',
            '  last="$1"; shift',
            'done']
    if netlist_text is not None:
        (folder / "netlist.txt").write_text(netlist_text)
        body.append(f'cp "{folder}/netlist.txt" "$out/$(basename "$last" .sch).spice"')
    if message:
        body.append(f"echo '{message}' >&2")
    body.append(f"exit {code}")
    script.write_text("\n".join(body) + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return folder


def test_stand_in_with_good_netlist_passes(tmp_path, stand_in):
    stand_in_xschem(stand_in, GOOD_NETLIST)
    assert netlist.make_netlist(CASES / "netlist_two_devices.sch", tmp_path / "n.spice") == 2


def test_error_line_fails(tmp_path, stand_in):
    stand_in_xschem(stand_in, GOOD_NETLIST, message="ERROR: cannot load symbol")
    with pytest.raises(netlist.NetlistError, match="ERROR: cannot load symbol"):
        netlist.make_netlist(CASES / "netlist_two_devices.sch", tmp_path / "n.spice")


def test_missing_line_in_output_fails(tmp_path, stand_in):
    stand_in_xschem(stand_in, GOOD_NETLIST, message="*  M2 -  sg13_lv_nmoz  IS MISSING !!!!")
    with pytest.raises(netlist.NetlistError, match="IS MISSING"):
        netlist.make_netlist(CASES / "netlist_two_devices.sch", tmp_path / "n.spice")


def test_nonzero_exit_fails(tmp_path, stand_in):
    stand_in_xschem(stand_in, GOOD_NETLIST, code=10)
    with pytest.raises(netlist.NetlistError, match="exited with code 10"):
        netlist.make_netlist(CASES / "netlist_two_devices.sch", tmp_path / "n.spice")


def test_no_output_file_fails(tmp_path, stand_in):
    stand_in_xschem(stand_in, None)
    with pytest.raises(netlist.NetlistError, match="wrote no netlist"):
        netlist.make_netlist(CASES / "netlist_two_devices.sch", tmp_path / "n.spice")


def test_one_device_more_fails(tmp_path, stand_in):
    extra = GOOD_NETLIST.replace(".ends", "XM3 OUT IN VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=1\n.ends")
    stand_in_xschem(stand_in, extra)
    with pytest.raises(netlist.NetlistError, match="netlist 3, schematic 2"):
        netlist.make_netlist(CASES / "netlist_two_devices.sch", tmp_path / "n.spice")


def test_one_device_fewer_fails(tmp_path, stand_in):
    fewer = "".join(line for line in GOOD_NETLIST.splitlines(True) if not line.startswith("XM2"))
    stand_in_xschem(stand_in, fewer)
    with pytest.raises(netlist.NetlistError, match="netlist 1, schematic 2"):
        netlist.make_netlist(CASES / "netlist_two_devices.sch", tmp_path / "n.spice")


def test_missing_ends_fails(tmp_path, stand_in):
    stand_in_xschem(stand_in, GOOD_NETLIST.replace(".ends\n", ""))
    with pytest.raises(netlist.NetlistError, match="no .ends"):
        netlist.make_netlist(CASES / "netlist_two_devices.sch", tmp_path / "n.spice")


def test_other_subcircuit_name_fails(tmp_path, stand_in):
    stand_in_xschem(stand_in, GOOD_NETLIST.replace(".subckt netlist_two_devices", ".subckt other"))
    with pytest.raises(netlist.NetlistError, match="named other, not netlist_two_devices"):
        netlist.make_netlist(CASES / "netlist_two_devices.sch", tmp_path / "n.spice")


def test_port_order_other_than_symbol_fails(tmp_path, stand_in):
    shutil.copy(CASES / "netlist_two_devices.sch", tmp_path / "netlist_two_devices.sch")
    (tmp_path / "netlist_two_devices.sym").write_text(
        "v {xschem version=3.4.7 file_version=1.2\n}\nG {}\nK {type=subcircuit\n}\n"
        "B 5 -2.5 -2.5 2.5 2.5 {name=OUT dir=inout}\n"
        "B 5 -2.5 7.5 2.5 12.5 {name=IN dir=in}\n"
        "B 5 -2.5 17.5 2.5 22.5 {name=VSS dir=inout}\n")
    stand_in_xschem(stand_in, GOOD_NETLIST)
    with pytest.raises(netlist.NetlistError, match="differ from the symbol's OUT IN VSS"):
        netlist.make_netlist(tmp_path / "netlist_two_devices.sch", tmp_path / "n.spice")


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(netlist.NetlistError, match="not on PATH"):
        netlist.make_netlist(CASES / "netlist_two_devices.sch", tmp_path / "n.spice")


def test_missing_kit_fails(tmp_path, stand_in, monkeypatch):
    stand_in_xschem(stand_in, GOOD_NETLIST)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(netlist.NetlistError, match="xschemrc is missing"):
        netlist.make_netlist(CASES / "netlist_two_devices.sch", tmp_path / "n.spice")


# ---- rendered views and benches --------------------------------------------
def test_committed_files_equal_fresh_rendering(tmp_path):
    render.render(SIZING, tmp_path)
    for name in RENDERED:
        assert (tmp_path / name).read_text() == (DESIGN / name).read_text(), \
            f"{name} differs from a fresh rendering: run make render"


def test_views_name_their_generator():
    for name in ("miller_ota.sch", "miller_ota.sym"):
        lines = (DESIGN / name).read_text().splitlines()
        assert lines[0].startswith("v {xschem version=")
        assert "domgm.render" in lines[1]


def test_benches_name_cell_and_generator_in_title():
    for bench in render.BENCHES:
        title = (DESIGN / "benches" / f"{bench}.sp").read_text().splitlines()[0]
        assert title.startswith("miller_ota ") and title.endswith("(generated by domgm.render)")


def test_write_views_writes_schematic_and_symbol_only(tmp_path):
    paths = schematic.write_views(SIZING, tmp_path)
    assert paths == (tmp_path / "miller_ota.sch", tmp_path / "miller_ota.sym")
    assert sorted(path.name for path in tmp_path.iterdir()) == ["miller_ota.sch", "miller_ota.sym"]
    for path in paths:
        assert path.read_text() == (DESIGN / path.name).read_text()


@pytest.mark.parametrize("name, kind", [("miller_ota.sch", "schematic"), ("miller_ota.sym", "symbol")])
def test_xschem_save_keeps_views(tmp_path, name, kind):
    assert xschem_save(tmp_path, DESIGN / name, kind) == (DESIGN / name).read_text()


def test_symbol_pin_order():
    assert netlist.symbol_pins(DESIGN / "miller_ota.sym") == PORTS


def test_note_keys_are_ignored(tmp_path):
    data = sizing()
    data["note_extra"] = "ignored"
    data["devices"][0]["note"] = "ignored"
    (tmp_path / "sizing.json").write_text(json.dumps(data))
    render.render(tmp_path / "sizing.json", tmp_path / "out")
    assert (tmp_path / "out" / "miller_ota.sch").read_text() == (DESIGN / "miller_ota.sch").read_text()


def test_sizes_follow_sizing(tmp_path):
    data = sizing()
    data["devices"][0]["fingers"] += 1
    (tmp_path / "sizing.json").write_text(json.dumps(data))
    render.render(tmp_path / "sizing.json", tmp_path)
    width = microns(data["finger_width_um"] * data["devices"][0]["fingers"])
    text = (tmp_path / "miller_ota.sch").read_text()
    assert f"name={data['devices'][0]['name']}\nl={microns(data['devices'][0]['l_um'])}\nw={width}\n" in text


def test_one_finger_device_is_drawn(tmp_path):
    data = sizing()
    data["devices"][0]["fingers"] = 1
    (tmp_path / "sizing.json").write_text(json.dumps(data))
    render.render(tmp_path / "sizing.json", tmp_path)
    assert f"w={microns(data['finger_width_um'])}\nng=1\n" in (tmp_path / "miller_ota.sch").read_text()


@pytest.mark.parametrize("name, symbol", [("CC", "cap_cmim.sym"), ("RZ", "rppd.sym")])
def test_passives_take_rotation_and_flip_of_their_slot(monkeypatch, name, symbol):
    x, y, _, _ = render.MILLER_OTA.slots[name]
    monkeypatch.setitem(render.MILLER_OTA.slots, name, (x, y, 1, 0))
    text = render.texts(sizing(), benches=False)["miller_ota.sch"]
    line = next(line for line in text.splitlines() if line.startswith("C {") and symbol in line)
    assert line.split("}", 1)[1].split()[:4] == [str(x), str(y), "1", "0"]


def test_garbled_sizing_fails(tmp_path):
    with pytest.raises(render.SizingError, match="not valid JSON"):
        render.render(CASES / "sizing_garbled.json", tmp_path)


def test_missing_sizing_fails(tmp_path):
    with pytest.raises(render.SizingError, match="cannot read"):
        render.render(tmp_path / "absent.json", tmp_path)


def test_sizing_without_output_stage_fails(tmp_path):
    with pytest.raises(render.SizingError, match="differ from the drawing"):
        render.render(CASES / "sizing_without_m6.json", tmp_path)


def test_write_views_fails_on_bad_sizing(tmp_path):
    with pytest.raises(render.SizingError, match="differ from the drawing"):
        schematic.write_views(CASES / "sizing_without_m6.json", tmp_path)
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("change, message", [
    (lambda data: data["devices"][1].pop("g"), "key 'g' is missing"),
    (lambda data: data["devices"][1].update(fingers=0), "positive integer"),
    (lambda data: data["devices"][1].update(l_um="0.5"), "positive number"),
    (lambda data: data["devices"][1].update(model="nokit_nmos"), "not one of"),
    (lambda data: data["devices"].append("M9"), "is not an object"),
    (lambda data: data["rz"].update(model="rhigh"), "not rppd"),
    (lambda data: data["rz"].update(bends=-1), "'bends'"),
    (lambda data: data["cc"].pop("top"), "key 'top' is missing"),
    (lambda data: data.pop("rz"), "'rz' and 'cc' must both be objects"),
    (lambda data: data.pop("cc"), "'rz' and 'cc' must both be objects"),
    (lambda data: data.update(cell="nokit_ota"), "no drawing for cell 'nokit_ota'"),
    (lambda data: data.update(ports=["INP", "INN", "OUT", "VDD", "VSS"]), "'ports'"),
])
def test_bad_sizing_fails(tmp_path, change, message):
    data = sizing()
    change(data)
    (tmp_path / "sizing.json").write_text(json.dumps(data))
    with pytest.raises(render.SizingError, match=message):
        render.render(tmp_path / "sizing.json", tmp_path)
    assert not (tmp_path / "miller_ota.sch").exists()
    assert not (tmp_path / "benches").exists()


def test_generator_command_fails_on_bad_sizing(tmp_path):
    command = [sys.executable, "-m", "domgm.render", str(CASES / "sizing_garbled.json"), str(tmp_path)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "not valid JSON" in result.stderr
