from pathlib import Path

import yaml

from pumpgen.layout import technology as tech

LENGTHS = {"w", "l", "unit", "gap"}  # keys read as lengths in um and kept in nm
KINDS = {"stage", "cap_array", "row", "block"}
REQUIRED = {"stage": ("diode", "devices"), "cap_array": ("unit", "gap", "columns", "rows"), "row": ("ports", "devices"), "block": ("ports", "instances")}
ROW_KEYS = ("kind", "nets", "w", "l", "nf")
DEVICE_KEYS = ("w", "l", "nf")


class SizingError(Exception):
    """A sizing file that is missing, garbled or incomplete."""


def _lengths(value, where):
    if isinstance(value, dict):
        found = {}
        for key, item in value.items():
            if key in LENGTHS or where.endswith(".rules"):
                if isinstance(item, bool) or not isinstance(item, (int, float)):
                    raise SizingError(f"{where}: {key} must be a number of um, not {item!r}")
                nm = round(item * 1000)
                if abs(nm - item * 1000) > 1e-6 or nm % tech.grid_nm():
                    raise SizingError(f"{where}: {key} = {item} um is off the {tech.grid_nm()} nm grid")
                found[key] = nm
            else:
                found[key] = _lengths(item, f"{where}.{key}")
        return found
    return value


def read(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no such sizing file")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise SizingError(f"{path}: can't parse YAML: {error}") from None
    if not isinstance(data, dict):
        raise SizingError(f"{path}: a sizing file holds a mapping, not {type(data).__name__}")
    for key in ("cell", "kind"):
        if key not in data:
            raise SizingError(f"{path}: no '{key}'")
    if data["cell"] != path.stem:
        raise SizingError(f"{path}: cell {data['cell']!r} differs from the file's name")
    if data["kind"] not in KINDS:
        raise SizingError(f"{path}: unknown kind {data['kind']!r}")
    found = _lengths(data, path.stem)
    for key in REQUIRED[found["kind"]]:
        if key not in found:
            raise SizingError(f"{path}: a {found['kind']} needs '{key}'")
    if found["kind"] == "stage":
        _complete_stage(found, path)
    if found["kind"] == "row":
        _complete_row(found, path)
    if found["kind"] == "block":
        _complete_block(found, path)
    return found


def _complete_block(data, path):
    if not isinstance(data["ports"], list) or not all(isinstance(port, str) for port in data["ports"]):
        raise SizingError(f"{path}: ports must be a list of net names")
    if not isinstance(data["instances"], dict) or not data["instances"]:
        raise SizingError(f"{path}: instances must be a mapping of instance names to cells and nets")
    for name, entry in data["instances"].items():
        if not isinstance(entry, dict) or not isinstance(entry.get("cell"), str) or not isinstance(entry.get("nets"), list):
            raise SizingError(f"{path}: instance {name} needs a cell and a list of nets")
        cell = Path(path).parent / f"{entry['cell']}.yaml"
        if not cell.is_file():
            raise SizingError(f"{path}: instance {name} is of cell {entry['cell']}, which has no sizing file")
        ports = ports_of(read(cell))
        if len(entry["nets"]) != len(ports):
            raise SizingError(f"{path}: instance {name} gives {len(entry['nets'])} nets to the {len(ports)} ports "
                              f"of {entry['cell']} ({' '.join(ports)})")
    from pumpgen.layout.devices import ALL_KINDS

    for name, size in (data.get("devices") or {}).items():
        if not isinstance(size, dict) or size.get("kind") not in ("cap_cmim", *ALL_KINDS):
            raise SizingError(f"{path}: device {name} of a block is a cap_cmim or a MOS")
        count = 2 if size["kind"] == "cap_cmim" else 4
        keys = ("nets", "w", "l") if count == 2 else ROW_KEYS
        if any(key not in size for key in keys):
            raise SizingError(f"{path}: device {name} needs {', '.join(keys)}")
        if not isinstance(size["nets"], list) or len(size["nets"]) != count:
            raise SizingError(f"{path}: device {name} needs {count} nets" +
                              (", top plate first" if count == 2 else ", drain gate source body"))
        if count == 4:
            from pumpgen.layout.devices import mos_plan

            # A block's own transistors sit on pump nodes, so they keep the rated lengths
            mos_plan(size["kind"], size["w"], size["l"], size["nf"], rated=True)


def _complete_row(data, path):
    from pumpgen.layout.devices import ALL_KINDS

    if not isinstance(data["ports"], list) or not data["ports"] or not all(isinstance(port, str) for port in data["ports"]):
        raise SizingError(f"{path}: ports must be a list of net names")
    if not isinstance(data["devices"], dict) or not data["devices"]:
        raise SizingError(f"{path}: devices must be a mapping of device names to sizes")
    used = set()
    for name, size in data["devices"].items():
        if not isinstance(size, dict) or any(key not in size for key in ROW_KEYS):
            raise SizingError(f"{path}: device {name} needs {', '.join(ROW_KEYS)}")
        if size["kind"] not in ALL_KINDS:
            raise SizingError(f"{path}: device {name} has unknown kind {size['kind']!r}")
        nets = size["nets"]
        if not isinstance(nets, list) or len(nets) != 4 or not all(isinstance(net, str) for net in nets):
            raise SizingError(f"{path}: device {name} needs four nets, drain gate source body")
        if size["kind"].endswith("nmos") and nets[3] != "VSS":
            raise SizingError(f"{path}: device {name} is an NMOS on the substrate, so its body is VSS")
        used.update(nets)
    unused = set(data["ports"]) - used
    if unused:
        raise SizingError(f"{path}: no device uses port {', '.join(sorted(unused))}")


def _complete_stage(data, path):
    from pumpgen.netlist.circuits import stage_devices, stage_extras

    if not isinstance(data["devices"], dict):
        raise SizingError(f"{path}: devices must be a mapping of device names to sizes")
    try:
        names = [name for name, _, _ in stage_devices(data["diode"], stage_extras(data["devices"]))]
    except tech.RuleError as error:
        raise SizingError(f"{path}: {error}") from None
    for name in names:
        size = data["devices"].get(name)
        if not isinstance(size, dict) or any(key not in size for key in DEVICE_KEYS):
            raise SizingError(f"{path}: device {name} needs {', '.join(DEVICE_KEYS)}")
    extra = set(data["devices"]) - set(names)
    if extra:
        raise SizingError(f"{path}: a stage has no device {', '.join(sorted(extra))}")


def cells(folder="design"):
    return sorted(Path(folder).glob("*.yaml"))


def ports_of(found):
    """A cell's ports in the order of its subcircuit."""
    from pumpgen.netlist.circuits import stage_extras, stage_ports

    if found["kind"] == "stage":
        return stage_ports(stage_extras(found["devices"]))
    if found["kind"] == "cap_array":
        return ["TOP", "BOT"]
    return list(found["ports"])
