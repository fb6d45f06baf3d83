"""Layout of ascul_uvlo: the assembled core with the straps of one-cell use and its pins."""

from ascul_assembly import top


def draw(layout):
    return top(layout, "ascul_uvlo", cells=1)
