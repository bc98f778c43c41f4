"""Render a GDS to a small PNG with the kit's KLayout layer colours."""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# drawn layers worth seeing; implants, markers and cuts only clutter the picture
SHOWN = {
    (31, 0), (1, 0), (5, 0), (128, 0),
    (8, 0), (10, 0), (30, 0), (50, 0),
    (36, 0), (126, 0),
    (8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25),
}
# the MIM and its TopMetal1 plate would hide every device under them
HOLLOW = {(36, 0), (126, 0), (31, 0)}
HOLLOW_PATTERN = 1
# darker frames than the kit's for a white background
FRAMES = {(36, 0): 0x8000a0, (126, 0): 0xb07800}

LIMIT_BYTES = 150_000
WIDTHS = (1200, 1000, 800, 640)


def fail(message):
    sys.exit(f"plot_layout: {message}")


def git(*arguments):
    folder = Path(__file__).resolve().parent
    return subprocess.run(["git", *arguments], capture_output=True, text=True, cwd=folder)


def revision():
    """The commit, marked when layout/ differs from it; other folders don't count."""
    try:
        head = git("rev-parse", "--short", "HEAD")
        changed = git("status", "--porcelain", "--", ".")
    except OSError:
        return None
    if head.returncode != 0 or changed.returncode != 0:
        return None
    commit = head.stdout.strip()
    if changed.stdout.strip():
        commit += " with uncommitted layout changes"
    return commit


def style_layers(view):
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        key = (properties.source_layer, properties.source_datatype)
        properties.visible = key in SHOWN
        if key in HOLLOW:
            properties.dither_pattern = HOLLOW_PATTERN
            properties.width = 2
        if key in FRAMES:
            properties.frame_color = FRAMES[key]
        view.set_layer_properties(layer, properties)
        layer.next()


def annotate(view, box, title):
    outline = lay.Annotation()
    outline.p1 = box.p1
    outline.p2 = box.p2
    outline.style = lay.Annotation.StyleLine
    outline.outline = lay.Annotation.OutlineBox
    outline.fmt = ""
    outline.fmt_x = ""
    outline.fmt_y = ""
    view.insert_annotation(outline)

    heading = lay.Annotation()
    y = box.top + 0.05 * box.height()
    heading.p1 = db.DPoint(box.left, y)
    heading.p2 = db.DPoint(box.left, y)
    heading.style = lay.Annotation.StyleLine
    heading.outline = lay.Annotation.OutlineDiag
    heading.fmt = title
    heading.main_position = lay.Annotation.PositionP1
    heading.main_xalign = lay.Annotation.AlignLeft
    view.insert_annotation(heading)


def render(gds, png, title=None):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    properties = Path(pdk) / LAYER_PROPERTIES
    if not properties.is_file():
        fail(f"no layer properties at {properties}")
    if not Path(gds).is_file():
        fail(f"no such file: {gds}")

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        fail(f"cannot read {gds}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{gds} has {len(tops)} top cells, expected one")
    top = tops[0]
    box = top.dbbox()
    if box.empty():
        fail(f"{top.name} in {gds} is empty")

    if title is None:
        title = f"{top.name}, {box.width():.1f} x {box.height():.1f} um"
        commit = revision()
        if commit:
            title += f", layout at commit {commit}"

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.set_config("ruler-color", "#000000")
    view.load_layout(str(gds), False)
    view.load_layer_props(str(properties))
    view.max_hier()
    style_layers(view)
    annotate(view, box, title)

    margin = 0.04 * max(box.width(), box.height())
    frame = db.DBox(box.left - margin, box.bottom - margin, box.right + margin,
                    box.top + 0.1 * box.height() + margin)
    view.zoom_box(frame)

    for width in WIDTHS:
        height = max(200, round(width * frame.height() / frame.width()))
        view.save_image(str(png), width, height)
        size = Path(png).stat().st_size
        if size <= LIMIT_BYTES:
            return width, height, size
    fail(f"{png} is {size} bytes even at {width} px wide")


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit("usage: plot_layout.py GDS PNG [TITLE]")
    width, height, size = render(argv[1], argv[2], argv[3] if len(argv) == 4 else None)
    print(f"plot_layout: {argv[2]}, {width} x {height} px, {size} bytes")


if __name__ == "__main__":
    main(sys.argv)
