# ----------------------------------------------------------------------
# tiler.py: pattern and leaves to placed slots
# ----------------------------------------------------------------------

import dataclasses

from . import kit
from .patterns import DUMMY


class TilerError(ValueError):
    """Leaves that can't be centred in their slots on the grid."""


@dataclasses.dataclass(frozen=True)
class Placement:
    row: int
    col: int
    letter: str
    x: int        # slot centre
    y: int
    ox: int       # leaf origin that puts the core centre on the slot centre
    oy: int


def pitch(leaves, gap_x):
    # Slots are sized by the widest and the tallest core, and every leaf is
    # centred in its slot, so groups of unequal leaves keep coincident centroids.
    width = max(leaf.core.width() for leaf in leaves)
    height = max(leaf.core.height() for leaf in leaves)
    return width + gap_x, height


def tile(rows, leaf_of, gap_x, row_pitch):
    # rows: parsed pattern, its first row on top. leaf_of: letter to leaf, D included.
    leaves = [leaf_of[letter] for row in rows for letter in row]
    pitch_x, height = pitch(leaves, gap_x)
    if row_pitch < height:
        raise TilerError(f"row pitch {row_pitch} nm is under the tallest leaf's {height} nm")
    placed = []
    for r, row in enumerate(rows):
        centre_y = (len(rows) - 1 - r) * row_pitch + height // 2
        for c, letter in enumerate(row):
            leaf = leaf_of[letter]
            core = leaf.core
            centre_x = c * pitch_x + pitch_x // 2
            # The core centre lands on the slot centre only if both spare widths are even grid steps.
            for spare, what in ((pitch_x - core.width(), "width"), (height - core.height(), "height")):
                if spare % (2 * kit.GRID):
                    raise TilerError(f"a {leaf.kind} leaf's {what} leaves {spare} nm spare in its slot: "
                                     f"it can't be centred on the {kit.GRID} nm grid")
            ox = centre_x - (core.left + core.right) // 2
            oy = centre_y - (core.bottom + core.top) // 2
            if (core.left + core.right) % 2 or (core.bottom + core.top) % 2 or ox % kit.GRID or oy % kit.GRID:
                raise TilerError(f"a {leaf.kind} leaf's core centre is off the {kit.GRID} nm grid")
            placed.append(Placement(r, c, letter, centre_x, centre_y, ox, oy))
    return placed


__all__ = ["DUMMY", "Placement", "TilerError", "pitch", "tile"]
