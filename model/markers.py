"""A generated block inside a hand-written document: the text between one pair of marker lines.

    replace_between(path, begin, end, text) -> bool

The report builders (results_table.py, wire_table.py, datasheet.py) each keep their own markers and
their own error for a document without them.
"""

import pathlib


def replace_between(path, begin, end, text):
    """Write `text` between the document's marker lines `begin` and `end`, keeping everything outside
    them; False, writing nothing, where the document has not exactly one of each with `begin` first."""
    path = pathlib.Path(path)
    body = path.read_text()
    if body.count(begin) != 1 or body.count(end) != 1 or body.index(begin) > body.index(end):
        return False
    head, rest = body.split(begin)
    _, tail = rest.split(end)
    path.write_text(f"{head}{begin}\n{text}\n{end}{tail}")
    return True
