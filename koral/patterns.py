# ----------------------------------------------------------------------
# patterns.py: placement pattern parser
# ----------------------------------------------------------------------

DUMMY = "D"


class PatternError(ValueError):
    """A pattern the tiler can't place. The message names the pattern and the fault."""


# Rows split on '/', one letter a slot, D a dummy, spaces ignored. DABBAD/DBAABD
# is a two-row common-centroid grid with a dummy at each row end. Symmetry is not
# judged here, because the proof checks it on the GDS.
def parse(pattern, groups):
    # groups: the letters that have a leaf, D excepted
    if not isinstance(pattern, str):
        raise PatternError(f"pattern {pattern!r}: a pattern is a string such as 'DABBAD/DBAABD'")
    text = "".join(pattern.split())
    if not text.replace("/", ""):
        raise PatternError(f"pattern {pattern!r} is empty")
    rows = [list(row) for row in text.split("/")]
    for number, row in enumerate(rows):
        if not row:
            raise PatternError(f"pattern {pattern!r}: row {number} is empty")
    lengths = sorted({len(row) for row in rows})
    if len(lengths) > 1:
        raise PatternError(f"pattern {pattern!r}: rows of unequal length {[len(row) for row in rows]}")

    # Letters against the groups
    groups = set(groups)
    if DUMMY in groups:
        raise PatternError(f"pattern {pattern!r}: {DUMMY} is the dummy and can't name a group")
    unknown = sorted({letter for row in rows for letter in row} - groups - {DUMMY})
    if unknown:
        raise PatternError(f"pattern {pattern!r}: unknown letter {', '.join(unknown)} (groups with leaves: "
                           f"{', '.join(sorted(groups)) or 'none'}; {DUMMY} for a dummy)")
    used = {letter for row in rows for letter in row}
    empty = sorted(groups - used)
    if empty:
        raise PatternError(f"pattern {pattern!r}: group {', '.join(empty)} has a leaf but no slot in the pattern")
    return rows
