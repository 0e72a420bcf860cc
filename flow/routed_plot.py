"""Routed logic picture"""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import matplotlib
from PIL import Image, ImageDraw, ImageFont

RESULTS = Path("results/asap7/hacklet/base")
PANEL = 800
ZOOM_UM = 4
LIMIT_BYTES = 400_000
LEGEND_HEIGHT = 56
FONT = Path(matplotlib.get_data_path()) / "fonts/ttf/DejaVuSans.ttf"

# routing metals with their GDS layer in the ASAP7 map, lowest first
METALS = [
    ("M2", 20, "#4a86ff"),
    ("M3", 30, "#ff5a47"),
    ("M4", 40, "#4cdb5a"),
    ("M5", 50, "#ffd23f"),
    ("M6", 60, "#ff5ce1"),
    ("M7", 70, "#40e0ff"),
]
BOUNDARY_LAYER = 100
CELL_FILL = "#3a3a3a"
CELL_FRAME = "#e6e6e6"
SOLID = 0
HOLLOW = 1

# cells that carry no logic
PHYSICAL_ONLY = ("FILLER", "DECAP", "TAPCELL")


def colour(text):
    return int(text[1:], 16)


def load_logic(gds):
    """The routed block without its fill, decap and tap cells, which would hide the logic cells."""
    layout = db.Layout()
    layout.read(str(gds))
    physical = [cell for cell in layout.each_cell() if cell.name.startswith(PHYSICAL_ONLY)]
    count = sum(1 for cell in physical for _ in cell.each_parent_inst())
    for cell in physical:
        layout.delete_cell(cell.cell_index())
    print(f"  {count} fill, decap and tap cells left out", flush=True)

    # every drawn layer must be there, or the picture would silently lack it
    for name, number in [(name, number) for name, number, _ in METALS] + [("cell boundary", BOUNDARY_LAYER)]:
        if layout.find_layer(number, 0) is None:
            raise ValueError(f"{gds} has no {name} layer ({number}/0)")
    return layout


def make_view(layout):
    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.clear_layers()

    # Each layer is drawn over the ones before it, so the cells' area comes first, the metals
    # from the lowest up, and the cells' frames again over the wires.
    layers = [(BOUNDARY_LAYER, CELL_FILL, CELL_FILL, SOLID)]
    layers += [(number, hex_colour, hex_colour, SOLID) for _, number, hex_colour in METALS]
    layers.append((BOUNDARY_LAYER, CELL_FRAME, CELL_FRAME, HOLLOW))
    for number, fill, frame, pattern in layers:
        properties = lay.LayerProperties()
        properties.source = f"{number}/0@1"
        properties.fill_color = colour(fill)
        properties.frame_color = colour(frame)
        properties.dither_pattern = pattern
        properties.width = 2 if pattern == HOLLOW else 1
        view.insert_layer(view.end_layers(), properties)

    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    return view


def render(view, box, path, frames):
    """One panel of the picture, with or without the cells' frames."""
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if node.source_layer == BOUNDARY_LAYER and node.dither_pattern == HOLLOW:
            node.visible = frames
        layers.next()
    view.save_image_with_options(str(path), PANEL, PANEL, 1, 1, 0, box, False)
    return Image.open(path).convert("RGB")


def scale_bar(draw, font, panel_left, length_um, um_per_pixel):
    """A white bar with its length at the bottom left of a panel."""
    length = round(length_um / um_per_pixel)
    left, bottom = panel_left + 16, PANEL - 16
    draw.rectangle([left - 6, bottom - 40, left + length + 6, bottom + 6], fill="black")
    draw.rectangle([left, bottom - 6, left + length, bottom], fill="white")
    draw.text((left, bottom - 36), f"{length_um:g} µm", fill="white", font=font)


def legend(draw, font, top):
    x = 16
    keys = [(name, hex_colour, hex_colour) for name, _, hex_colour in METALS]
    keys.append(("cell outline", CELL_FILL, CELL_FRAME))
    for name, fill, frame in keys:
        draw.rectangle([x, top, x + 22, top + 22], fill=fill, outline=frame, width=2)
        draw.text((x + 30, top - 2), name, fill="white", font=font)
        x += 30 + round(draw.textlength(name, font=font)) + 28


def draw_picture(gds, output):
    layout = load_logic(gds)
    view = make_view(layout)
    die = layout.top_cell().dbbox()
    if die.empty() or die.width() <= 0:
        raise ValueError(f"{gds} holds an empty block")
    side = max(die.width(), die.height())
    whole = db.DBox(die.left, die.bottom, die.left + side, die.bottom + side)
    centre = die.center()
    zoom = db.DBox(centre.x - ZOOM_UM / 2, centre.y - ZOOM_UM / 2, centre.x + ZOOM_UM / 2, centre.y + ZOOM_UM / 2)
    print(f"  die {die.width():.1f} x {die.height():.1f} um, zoom {ZOOM_UM} um about its centre", flush=True)

    # Draw the whole block on the left, and the middle of it on the right. Rows are two pixels
    # high on the left, so the cells are shown there as filled area without frames.
    scratch = output.with_suffix(".panel.png")
    try:
        left = render(view, whole, scratch, False)
        right = render(view, zoom, scratch, True)
    finally:
        scratch.unlink(missing_ok=True)
    picture = Image.new("RGB", (2 * PANEL, PANEL + LEGEND_HEIGHT), "black")
    picture.paste(left, (0, 0))
    picture.paste(right, (PANEL, 0))
    draw = ImageDraw.Draw(picture)
    font = ImageFont.truetype(str(FONT), 22)

    # frame the zoomed window on the whole block
    pixel = side / PANEL
    corner = [(zoom.left - whole.left) / pixel, PANEL - (zoom.top - whole.bottom) / pixel,
              (zoom.right - whole.left) / pixel, PANEL - (zoom.bottom - whole.bottom) / pixel]
    draw.rectangle(corner, outline="white", width=2)
    draw.line([PANEL, 0, PANEL, PANEL], fill="white", width=2)

    scale_bar(draw, font, 0, 20, pixel)
    scale_bar(draw, font, PANEL, 1, ZOOM_UM / PANEL)
    legend(draw, font, PANEL + 16)

    # Few colours are drawn, so a palette image keeps the file small without losing any.
    picture.quantize(colors=64, dither=Image.Dither.NONE).save(output, optimize=True)


def main(argv):
    if len(argv) != 3:
        print("usage: routed_plot.py RUN_FOLDER OUTPUT.png")
        return 2
    run, output = Path(argv[1]), Path(argv[2])
    gds = run / RESULTS / "6_final.gds"
    if not gds.is_file():
        print(f"error: {gds} is missing")
        return 1

    print(f"drawing {gds}", flush=True)
    output.parent.mkdir(parents=True, exist_ok=True)
    try:
        draw_picture(gds, output)
    except (RuntimeError, ValueError) as error:
        print(f"error: {error}")
        return 1

    size = output.stat().st_size
    print(f"wrote {output}, {Image.open(output).width} px wide, {size // 1000} kB", flush=True)
    if size > LIMIT_BYTES:
        print(f"error: {output} is over {LIMIT_BYTES // 1000} kB")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
