import klayout.db as db


def read(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return layout


def rewrite(gds, out, edit):
    """A copy of a GDS with edit(layout, top) applied."""
    layout = read(gds)
    edit(layout, layout.top_cell())
    layout.write(str(out))
    return out


def messages(failures):
    return " | ".join(str(failure) for failure in failures)
