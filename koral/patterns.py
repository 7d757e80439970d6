"""The placement pattern: rows separated by '/', one letter per slot, D for a dummy, spaces ignored.

"DABBAD/DBAABD" is a two-row centroid grid with a dummy at each row end. The pattern says only
where each group sits; whether the result is symmetric is the proof's to judge, on the GDS.
"""

DUMMY = "D"


class PatternError(ValueError):
    """A pattern the tiler can't place; the message names the pattern and the fault."""


def parse(pattern, groups):
    """Rows of letters. groups: the letters that have a leaf (D excepted)."""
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
