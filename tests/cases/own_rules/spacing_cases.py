from draw import own_rules

GRID = 0.005
MINIMUM_WIDTH = {"Metal1": 0.16, "TopMetal2": 2.0}


# PAIRS
def pair(layer, gap, width, run, y):
    """A line of the width and a minimum-width line above it, the gap apart, both the run long."""
    narrow = MINIMUM_WIDTH.get(layer, 0.2)
    return [
        (layer, (0.0, y, run, y + width)),
        (layer, (0.0, y + width + gap, run, y + width + gap + narrow)),
    ]


def rule(name):
    return next(entry for entry in own_rules.SPACING_RULES if entry[0] == name)


# BOUNDARIES
def case(kind):
    """Every spacing rule's pair in one layout, 100 um apart.

    gap_under: gap one grid step under the value, width and run one step above the limits.
    gap_at: gap at the value. width_at, width_under: gap under, width at or under the limit.
    run_at, run_under: gap under, run at or under the limit.
    """
    shapes = []
    for row, (name, layer, space, width, run) in enumerate(own_rules.SPACING_RULES):
        gap, line, length = space - GRID, width + GRID, run + GRID
        if kind == "gap_at":
            gap = space
        elif kind == "width_at":
            line = width
        elif kind == "width_under":
            line = width - GRID
        elif kind == "run_at":
            length = run
        elif kind == "run_under":
            length = run - GRID
        elif kind != "gap_under":
            raise ValueError(kind)
        shapes += pair(layer, round(gap, 3), round(line, 3), round(length, 3), 100.0 * row)
    return shapes


# ORDER AND NOTCH
def two_gaps(close_first):
    """Two M1.e violations, spaces 0.200 and 0.210 um, drawn in either order."""
    _, layer, _, width, run = rule("M1.e")
    close = pair(layer, 0.2, width + GRID, run + 1.0, 0.0)
    wider = pair(layer, 0.21, width + GRID, run + 1.0, 10.0)
    return close + wider if close_first else wider + close


def notch():
    """A U of two 0.4 um Metal1 arms 2.6 um long with a 0.215 um notch between them."""
    return [
        ("Metal1", (0.0, 0.0, 1.015, 0.4)),
        ("Metal1", (0.0, 0.4, 0.4, 3.0)),
        ("Metal1", (0.615, 0.4, 1.015, 3.0)),
    ]
