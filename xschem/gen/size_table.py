"""Reads a two-column size table (name, value) shared by a schematic script and the layout script."""


def read(path, needed):
    sizes = {}
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if not rows or rows[0][:2] != ["name", "value"]:
        raise ValueError("%s: no header row 'name value'" % path)
    for row in rows[1:]:
        if len(row) < 2:
            raise ValueError("%s: row '%s' has no value" % (path, " ".join(row)))
        sizes[row[0]] = float(row[1])
    missing = [name for name in needed if name not in sizes]
    if missing:
        raise ValueError("%s: missing %s" % (path, ", ".join(missing)))
    return sizes
