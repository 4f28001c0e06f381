from pumpgen.layout.technology import RuleError

EXTRAS = ("lift", "hold", "cascode")  # devices a stage may add to the base set


def stage_ports(extras=()):
    """The stage's ports in the order of its subcircuit; the cascode's gate CG is a port only when it is drawn."""
    return ["IN", "OUT", "G", "PD", "PDS", "PU", *(["CG"] if "cascode" in extras else []), "WELL", "VSS"]


def stage_devices(diode, extras=()):
    """The stage's devices as (name, kind, {terminal: net}), in their placement order.

    The pull-up takes its gate from PU. A lift resets PU to OUT while the switch conducts, a hold pull-up gated from IN
    keeps the switch off once OUT has risen above IN, and a cascode splits the pull-down's drain voltage.
    """
    unknown = set(extras) - set(EXTRAS)
    if unknown:
        raise RuleError(f"a stage has no device {', '.join(sorted(unknown))}")
    pmos, nmos = "sg13_hv_pmos", "sg13_hv_nmos"
    found = [
        ("well_source", pmos, {"D": "WELL", "G": "G", "S": "IN", "B": "WELL"}),
        ("switch", pmos, {"D": "OUT", "G": "G", "S": "IN", "B": "WELL"}),
        ("well_cross", pmos, {"D": "WELL", "G": "IN", "S": "OUT", "B": "WELL"}),
        ("pull_up", pmos, {"D": "G", "G": "PU", "S": "OUT", "B": "WELL"}),
    ]
    if "lift" in extras:
        found.append(("lift", pmos, {"D": "PU", "G": "G", "S": "OUT", "B": "WELL"}))
    if "hold" in extras:
        found.append(("hold", pmos, {"D": "G", "G": "IN", "S": "OUT", "B": "WELL"}))
    if diode == pmos:
        found.append(("diode", pmos, {"D": "OUT", "G": "OUT", "S": "IN", "B": "WELL"}))
    if "cascode" in extras:
        found.append(("cascode", nmos, {"D": "G", "G": "CG", "S": "CAS", "B": "VSS"}))
    found.append(("pull_down", nmos, {"D": "CAS" if "cascode" in extras else "G", "G": "PD", "S": "PDS", "B": "VSS"}))
    if diode == nmos:
        found.append(("diode", diode, {"D": "IN", "G": "IN", "S": "OUT", "B": "VSS"}))
    elif diode != pmos:
        raise RuleError(f"a stage diode is sg13_hv_nmos or sg13_hv_pmos, not {diode}")
    return found


def stage_extras(sizes):
    """The extra devices that a stage's device sizes name, in their fixed order."""
    return tuple(name for name in EXTRAS if name in sizes)
