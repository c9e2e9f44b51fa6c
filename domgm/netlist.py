# ----------------------------------------------------------------------------
# netlist.py  xschem netlist of a cell as a subcircuit
# ----------------------------------------------------------------------------
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

KIT            = "ihp-sg13g2"
XSCHEM_TIMEOUT = 300

# instances that only name nets, annotate or carry text
NON_DEVICES = {
    "ipin", "opin", "iopin", "lab_pin", "lab_wire", "lab_show", "lab_generic",
    "gnd", "vdd", "noconn", "title", "code", "code_shown", "launcher",
    "netlist", "netlist_at_end", "netlist_not_shown", "netlist_not_shown_at_end",
    "simulator_commands", "simulator_commands_shown", "param", "spice_probe",
    "ngspice_probe", "ngspice_get_value", "ngspice_get_expr", "annotate_fet_params",
    "architecture", "arch_declarations", "package", "package_not_shown", "use",
}

FAILURE_LINE = re.compile(r"IS MISSING|\berror\b", re.IGNORECASE)


class NetlistError(Exception):
    pass


# ---- xschem file records ---------------------------------------------------
def records(text):
    """Split an xschem file into records, keeping braced fields whole."""
    result = []
    current = []
    depth = 0
    index = 0
    while index < len(text):
        char = text[index]
        if char == "\\" and index + 1 < len(text):
            current.append(text[index:index + 2])
            index += 2
            continue
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth < 0:
                raise NetlistError("unbalanced '}' in the file")
        if char == "\n" and depth == 0:
            record = "".join(current).strip()
            if record:
                result.append(record)
            current = []
        else:
            current.append(char)
        index += 1
    if depth != 0:
        raise NetlistError("unbalanced '{' in the file")
    record = "".join(current).strip()
    if record:
        result.append(record)
    return result


def schematic_devices(path):
    """Instance names and symbols of the schematic's real devices."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read schematic {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise NetlistError(f"schematic {path} is not a text file") from None
    try:
        found = records(text)
    except NetlistError as error:
        raise NetlistError(f"schematic {path}: {error}") from None
    if not found or not found[0].startswith("v {xschem version="):
        raise NetlistError(f"schematic {path} does not start with an xschem version record")

    devices = []
    for record in found:
        if not record.startswith("C "):
            continue
        match = re.match(r"C \{([^}]*)\}", record)
        if not match:
            raise NetlistError(f"schematic {path}: unreadable instance record: {record[:60]}")
        symbol = match.group(1).strip()
        stem = Path(symbol).name
        if stem.endswith(".sym"):
            stem = stem[:-4]
        if stem in NON_DEVICES:
            continue
        name = re.search(r"\bname=(\S+)", record)
        devices.append((name.group(1) if name else "?", symbol))
    return devices


def symbol_pins(path):
    """Pin names of a symbol in file order, or None if there is no symbol."""
    path = Path(path)
    if not path.exists():
        return None
    try:
        found = records(path.read_text())
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        raise NetlistError(f"symbol {path} cannot be read: {error}") from None
    pins = []
    for record in found:
        if record.startswith("B 5 "):
            name = re.search(r"\bname=([^\s}]+)", record)
            if name:
                pins.append(name.group(1))
    return pins


# ---- netlist ---------------------------------------------------------------
def parse_subckt(text, cell):
    """Ports and device lines of the cell's subcircuit. A hierarchical cell's
    netlist also holds the subcircuits of its own symbols, which are skipped."""
    header = None
    body = []
    inside = False
    ended = False
    names = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise NetlistError(f"subcircuit {words[1] if len(words) > 1 else '?'} starts inside another")
            inside = True
            names.append(words[1] if len(words) > 1 else "")
            if names[-1] == cell:
                if header is not None:
                    raise NetlistError(f"the netlist holds more than one .subckt {cell}")
                header = words[1:]
            continue
        if keyword == ".ends":
            if inside and names[-1] == cell:
                ended = True
            inside = False
            continue
        if inside and names[-1] == cell:
            body.append(line)
    if not names:
        raise NetlistError("the netlist holds no .subckt line")
    if header is None:
        raise NetlistError(f"the netlist's subcircuit is named {names[0] or 'nothing'}, not {cell}")
    if not ended:
        raise NetlistError("the netlist's .subckt has no .ends")
    devices = [line for line in body if line.lstrip()[0] not in "*.+"]
    return header[1:], devices


def xschem_environment():
    environment = dict(os.environ)
    environment["PDK"] = KIT
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    return environment


def run_xschem(schematic, out_dir, environment):
    xschem = shutil.which("xschem")
    if xschem is None:
        raise NetlistError("xschem is not on PATH")
    rcfile = Path(environment["PDK_ROOT"]) / KIT / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        raise NetlistError(f"the kit's xschemrc is missing: {rcfile}")

    # Runs that start together can exit 1 without a netlist when .xschem is
    # absent, and a disk undo buffer is shared between them.
    home = Path(environment["HOME"])
    try:
        (home / ".xschem").mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise NetlistError(f"cannot create {home / '.xschem'}: {error.strerror}") from None

    # The design folder is on the symbol path, so a cell can place another
    # cell's symbol as CELL/CELL.sym.
    design = Path(schematic).resolve().parent.parent
    command = [xschem, "-n", "-s", "-q", "-x",
               "--rcfile", str(rcfile),
               "--tcl", f"set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :{design}",
               "-o", str(out_dir),
               str(schematic)]
    try:
        result = subprocess.run(command, cwd=out_dir, env=environment,
                                stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, errors="replace", timeout=XSCHEM_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise NetlistError(f"xschem did not finish within {XSCHEM_TIMEOUT} s") from None
    return result


def make_netlist(schematic, output):
    schematic = Path(schematic).resolve()
    output = Path(output)
    cell = schematic.stem
    if not schematic.is_file():
        raise NetlistError(f"schematic {schematic} does not exist")
    devices = schematic_devices(schematic)

    environment = xschem_environment()
    with tempfile.TemporaryDirectory(prefix="domgm-netlist-") as scratch:
        scratch = Path(scratch)
        if not environment.get("HOME"):
            environment["HOME"] = str(scratch / "home")
        out_dir = scratch / "out"
        out_dir.mkdir()
        result = run_xschem(schematic, out_dir, environment)

        messages = (result.stdout + result.stderr).splitlines()
        bad = [line.strip() for line in messages if FAILURE_LINE.search(line)]
        if bad:
            raise NetlistError("xschem reported: " + " | ".join(bad[:5]))
        if result.returncode != 0:
            raise NetlistError(f"xschem exited with code {result.returncode}")
        produced = out_dir / f"{cell}.spice"
        if not produced.is_file():
            raise NetlistError(f"xschem wrote no netlist ({produced.name} is missing)")
        text = produced.read_text(errors="replace")

    missing = [line.strip() for line in text.splitlines() if "IS MISSING" in line]
    if missing:
        raise NetlistError("netlist has missing symbols: " + " | ".join(missing[:5]))
    ports, lines = parse_subckt(text, cell)
    pins = symbol_pins(schematic.with_suffix(".sym"))
    if pins is not None and ports != pins:
        raise NetlistError(f"subcircuit ports {' '.join(ports)} differ from the symbol's "
                           f"{' '.join(pins)}")
    if len(lines) != len(devices):
        names = " ".join(name for name, _ in devices)
        raise NetlistError(f"device count differs: netlist {len(lines)}, "
                           f"schematic {len(devices)} ({names})")

    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".part")
    partial.write_text(text)
    partial.replace(output)
    return len(lines)


# ---- entry point -----------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m domgm.netlist",
                                     description="Netlist an xschem schematic as a subcircuit.")
    parser.add_argument("schematic", help="CELL.sch")
    parser.add_argument("output", help="SPICE netlist to write")
    args = parser.parse_args(argv)
    try:
        count = make_netlist(args.schematic, args.output)
    except NetlistError as error:
        # a stale netlist must not outlive a failed run
        Path(args.output).unlink(missing_ok=True)
        print(f"netlist: FAIL {error}", file=sys.stderr)
        return 1
    print(f"netlist: wrote {args.output} ({count} devices)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
