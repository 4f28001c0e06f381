from dataclasses import dataclass

from pumpgen.layout import devices
from pumpgen.layout.technology import RuleError


@dataclass
class Placed:
    name: str
    plan: devices.MosPlan
    column: int  # track of its origin
    nets: dict  # terminal: net


def draw_buses(design, grid, buses, reach, ports, name, edge=None):
    """Each net's Metal2 bus from the first to the last column that reaches it, labelled where it is a port.

    With an edge column, every port's bus runs on to it, so that the block reaches each port at the cell's right side.
    """
    for net, row_index in buses.items():
        if not reach[net]:
            raise RuleError(f"{name}: nothing reaches the {net} bus")
        low, high = min(reach[net]), max(reach[net])
        if edge is not None and net in ports:
            high = edge
        if low == high:
            high = low + 1
        design.append(grid.route(mn=[[low, row_index], [high, row_index]]))
        if net in ports:
            design.append(grid.pin(name=net, mn=[[low, row_index], [high, row_index]], netname=net))
