from pathlib import Path

import klayout.db as db


class UnreadableLayout(RuntimeError):
    pass


def read_layout(path: Path) -> tuple[db.Layout, db.Cell]:
    """A GDS file and its one top cell."""
    if not path.is_file():
        raise UnreadableLayout("no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise UnreadableLayout(f"unreadable GDS: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise UnreadableLayout(f"{len(tops)} top cells, not one")
    return layout, tops[0]
