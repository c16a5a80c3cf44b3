#!/usr/bin/env python3
"""Draws a small PNG of a built layout: python3 layout/png.py build/layout/CELL.gds doc/CELL_layout.png"""
import os
import sys

import klayout.lay as lay

# layers shown, bottom to top, with their colours
LAYERS = [
    ((64, 20), 0x9fc5e8, 'nwell'),
    ((65, 20), 0x6aa84f, 'diff'),
    ((65, 44), 0x38761d, 'tap'),
    ((66, 20), 0xcc0000, 'poly'),
    ((66, 13), 0xe69138, 'poly resistor'),
    ((67, 20), 0x8e7cc3, 'li1'),
    ((68, 20), 0x3d85c6, 'met1'),
    ((69, 20), 0xc27ba0, 'met2'),
    ((70, 20), 0xf1c232, 'met3'),
]


def main(gds, png, size=900):
    view = lay.LayoutView()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.set_config('text-visible', 'false')
    view.load_layout(gds, False)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = '%d/%d@1' % (layer, datatype)
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    cell = view.cellview(0).layout().top_cell()
    box = cell.dbbox()
    scale = size / max(box.width(), box.height())
    width, height = max(1, int(box.width() * scale)), max(1, int(box.height() * scale))
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image(png, width, height)
    print('wrote %s (%d x %d px) from %s' % (png, width, height, os.path.basename(gds)))


if __name__ == '__main__':
    main(sys.argv[1], sys.argv[2])
