"""PNG pictures of built layouts for the documents."""

from pathlib import Path

from . import SikraError
from .files import write_together
from .kit import LAYERS


def render(gds, png, width=900, height=650):
    """Draws every layer of the GDS's top cell but the outline, fitted to a width x height PNG."""
    import klayout.lay as lay
    gds = Path(gds)
    if not gds.is_file() or gds.stat().st_size == 0:
        raise SikraError(f"{gds}: no GDS to draw")
    view = lay.LayoutView()
    try:
        view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise SikraError(f"{gds}: not a readable GDS ({error})") from None
    view.max_hier()

    # the outline on the boundary layer would hatch the whole picture
    boundary = "%d/%d" % LAYERS["boundary"]
    for node in view.each_layer():
        if node.source.startswith(boundary + "@"):
            node.visible = False
    view.zoom_fit()
    png = Path(png)
    write_together({png: lambda path: view.save_image(str(path), width, height)})
    return png
