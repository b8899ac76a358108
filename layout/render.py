"""Render a GDS cell to PNG with KLayout (run with the Python that has the klayout module):

    $PYTHON_EXE layout/render.py build/layout/kg_core.gds build/layout/kg_core.png [width]
        [--box x0,y0,x1,y1]

Drawn layers only, one colour each; the whole cell, or the box (um) when given.
"""
import argparse

import klayout.db as db
import klayout.lay as lay

COLORS = {(64, 20): 0xa0a0a0, (65, 20): 0x00b000, (65, 44): 0x009999, (66, 20): 0xe00000,
          (75, 20): 0xc8c800, (67, 20): 0x9966ff, (68, 20): 0x2040ff, (69, 20): 0xff40c0,
          (70, 20): 0x00b8c8, (71, 20): 0xa06000, (89, 44): 0xff9900, (69, 44): 0x602060,
          (70, 44): 0x206060}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("png")
    ap.add_argument("width", nargs="?", type=int, default=1400)
    ap.add_argument("--box", help="x0,y0,x1,y1 in um")
    a = ap.parse_args()
    v = lay.LayoutView()
    v.load_layout(a.gds, 0)
    v.max_hier()
    it = v.begin_layers()
    while not it.at_end():
        p = it.current()
        key = (p.source_layer, p.source_datatype)
        if key in COLORS:
            p.fill_color = p.frame_color = COLORS[key]
            p.visible = True
            p.dither_pattern = 5 if key[0] in (64, 75) else 1
            p.transparent = True
        else:
            p.visible = False
        v.set_layer_properties(it, p)
        it.next()
    v.set_config("background-color", "#ffffff")
    v.set_config("grid-visible", "false")
    if a.box:
        x0, y0, x1, y1 = map(float, a.box.split(","))
        v.zoom_box(db.DBox(x0, y0, x1, y1))
    else:
        v.zoom_fit()
        bb = v.active_cellview().cell.dbbox()
        x0, y0, x1, y1 = bb.left, bb.bottom, bb.right, bb.top
    h = int(a.width * (y1 - y0) / max(1e-9, x1 - x0))
    v.save_image(a.png, a.width, max(200, h))


if __name__ == "__main__":
    main()
