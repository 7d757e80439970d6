# ----------------------------------------------------------------------
# edits.py: edited copies of a block's schematic for tests
# ----------------------------------------------------------------------

import re


def edited(schematic, tmp_path, prefix, old, new):
    """The schematic with old replaced by new on every device line whose name matches prefix."""
    lines, hits = [], 0
    for line in schematic.read_text().splitlines():
        if re.match(f"(?:{prefix})\\s", line):
            assert old in line, line
            line = line.replace(old, new)
            hits += 1
        lines.append(line)
    assert hits, prefix
    path = tmp_path / schematic.name
    path.write_text("\n".join(lines) + "\n")
    return path


def without(schematic, tmp_path, name):
    """The schematic without the device line of name."""
    lines = [line for line in schematic.read_text().splitlines() if not line.startswith(name + " ")]
    path = tmp_path / schematic.name
    path.write_text("\n".join(lines) + "\n")
    return path
