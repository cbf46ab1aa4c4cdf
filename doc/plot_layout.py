"""Render every drawn cell side by side to one PNG with the kit's layer colours.

Usage: plot_layout.py OUT.png CAPTION CELL.gds [CELL.gds ...]
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

GAP = 20.0
ROW_WIDTH = 900.0


def write(layout, cell, layer, text, x, y, size=10.0):
    """Text drawn as polygons, which the picture shows while the cells' own port labels are hidden."""
    shapes = db.TextGenerator.default_generator().text(text, layout.dbu, size)
    cell.shapes(layer).insert(shapes.moved(int(round(x / layout.dbu)), int(round(y / layout.dbu))))


def main():
    png, caption, sources = sys.argv[1], sys.argv[2], sys.argv[3:]
    if not sources:
        sys.exit("plot_layout: no layout given")
    layout = db.Layout()
    layout.dbu = 0.005
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
    top = layout.create_cell("drawn_cells")
    text_layer = layout.layer(235, 4)
    x = y = row_height = 0.0
    small = []
    for path in sources:
        before = {cell.cell_index() for cell in layout.each_cell()}
        layout.read(path, options)
        new = [cell for cell in layout.each_cell() if cell.cell_index() not in before]
        tops = [cell for cell in new if cell.is_top()]
        if len(tops) != 1:
            sys.exit(f"plot_layout: {path} has {len(tops)} top cells")
        cell = tops[0]
        box = cell.dbbox()
        if x > 0 and x + box.width() > ROW_WIDTH:
            x, y = 0.0, y - row_height - 3 * GAP
            row_height = 0.0
        shift = db.DTrans(x - box.left, y - box.top)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
        name = os.path.splitext(os.path.basename(path))[0]
        label = f"{name} {box.width():.0f} x {box.height():.0f} um"
        if box.width() < 20.0:
            # cells narrower than their label are named together, below them
            small.append((name, x, y - box.height()))
        else:
            write(layout, top, text_layer, label, x, y + GAP / 2)
        x += box.width() + GAP
        row_height = max(row_height, box.height())
    if small:
        left, low = small[0][1], min(entry[2] for entry in small)
        write(layout, top, text_layer, "left to right: " + ", ".join(entry[0] for entry in small), left, low - GAP)
    bottom = top.dbbox().bottom
    write(layout, top, text_layer, caption, 0.0, bottom - 2 * GAP)

    view = lay.LayoutView()
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell_name = "drawn_cells"
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.add_missing_layers()
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(png, 1600, int(1600 * box.height() / box.width()))


if __name__ == "__main__":
    main()
