"""Layout of ascul_uvlo2: the assembled core with the straps of two-cell use and its pins."""

from ascul_assembly import top


def draw(layout):
    return top(layout, "ascul_uvlo2", cells=2)
