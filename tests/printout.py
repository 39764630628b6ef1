# ---------------------------------------------------------------------------
# printout.py  figures that a post script printed, for the tests
# ---------------------------------------------------------------------------


def figures(text):
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            found[name] = float(value)
    return found
