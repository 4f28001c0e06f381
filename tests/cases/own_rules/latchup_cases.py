import math

from draw import ring

NPLUS = "Activ"


def tie(left, bottom, right, top):
    return [("Activ", (left, bottom, right, top)), ("pSD", (left - 0.3, bottom - 0.3, right + 0.3, top + 0.3))]


# FAR CORNER
def far_corner(distance):
    """A 10 x 2 um N+ area with a tie to its left; both far corners lie the distance from the tie."""
    gap = round(distance - 10.0, 3)
    return [(NPLUS, (0.0, 0.0, 10.0, 2.0))] + tie(-gap - 2.0, 0.0, -gap, 2.0)


# HAND CALCULATION
DIAGONAL = math.hypot(12.0 + 3.0, 9.0 + 7.0)


def diagonal():
    """A 12 x 9 um N+ area; its far corner (12, 9) is nearest to the tie's corner (-3, -7)."""
    return [(NPLUS, (0.0, 0.0, 12.0, 9.0))] + tie(-5.0, -9.0, -3.0, -7.0)


# FARTHEST POINT OFF THE VERTICES
RING_WORST = 25.0
BETWEEN_WORST = (47.0 ** 2 + 10.0 ** 2) / (2 * 47.0)


def ring_hole():
    """A 48 x 48 um N+ area 1 um inside a tie ring; every vertex is 1.4 um from it, the centre 25 um."""
    shapes = [(NPLUS, (1.0, 1.0, 49.0, 49.0))]
    return shapes + ring("Activ", -2.0, -2.0, 52.0, 52.0, 2.0) + ring("pSD", -2.3, -2.3, 52.3, 52.3, 2.6)


def between_ties():
    """A 39 x 10 um N+ area between a tie along its left side and a tie corner at (47, 0) to its right.

    The farthest point lies on the top edge where x = hypot(47 - x, 10), at x = (47^2 + 10^2) / 94;
    the farthest vertex is only 12.2 um from a tie.
    """
    return [(NPLUS, (1.0, 0.0, 40.0, 10.0))] + tie(-2.0, -5.0, 0.0, 20.0) + tie(47.0, -3.0, 52.0, 0.0)


# TWO AREAS
NEAR_WORST, FAR_WORST = 25.0, 30.0


def two_areas(far_first):
    """Two N+ areas 1 um right of one tie, 25 and 30 um from it at their far ends."""
    near = (NPLUS, (0.0, 0.0, 24.0, 2.0))
    far = (NPLUS, (0.0, 10.0, 29.0, 12.0))
    areas = [far, near] if far_first else [near, far]
    return areas + tie(-3.0, 0.0, -1.0, 12.0)


# DR5 STAGE
NEIGHBOUR_WORST = math.hypot(40.0 + 4.0, 6.0 + 8.0)


def stage(own_ring=True, neighbour=False, distant_tie=True):
    """An NMOS N+ area with its p+ ring, beside an NWell with its n+ ring and a PMOS.

    The neighbour is another stage's ring below left, whose top right corner (-4, -8) is within
    20 um of the NMOS's lower left corner only.
    """
    shapes = [(NPLUS, (0.0, 0.0, 40.0, 6.0))]
    if own_ring:
        shapes += ring("Activ", -3.0, -3.0, 43.0, 9.0, 2.0) + ring("pSD", -3.3, -3.3, 43.3, 9.3, 2.6)
    shapes += [("NWell", (46.0, -4.0, 70.0, 10.0))] + ring("Activ", 47.0, -3.0, 69.0, 9.0, 1.0)
    shapes += [("Activ", (50.0, 0.0, 66.0, 6.0)), ("pSD", (49.7, -0.3, 66.3, 6.3))]
    if neighbour:
        shapes += [(NPLUS, (-27.0, -37.0, -7.0, -11.0))]
        shapes += ring("Activ", -30.0, -40.0, -4.0, -8.0, 2.0) + ring("pSD", -30.3, -40.3, -3.7, -7.7, 2.6)
    if distant_tie:
        shapes += tie(-32.0, 0.0, -30.0, 6.0)
    return shapes
