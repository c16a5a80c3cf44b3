#!/usr/bin/env python3
"""trim_dac layout: python3 layout/trim_dac.py build/layout/trim_dac.gds"""
import os
import subprocess
import sys

import klayout.db as db

NWELL, DIFF, TAP, PSDM, NSDM = (64, 20), (65, 20), (65, 44), (94, 20), (93, 44)
LICON, LI, MCON, MET1, VIA1, MET2, VIA2, MET3 = (
    (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20))
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# group, unit count, code line
GROUPS = [('A', 6, None), ('B0', 1, 'd0'), ('B1', 2, 'd1'), ('B2', 4, 'd2'),
          ('B3', 8, 'd3'), ('B4', 16, 'd4'), ('B5', 32, 'd5'), ('H', 1, 'dh')]

# source array, 3 x 25 units inside a ring of dummies (um)
ROWS, COLS = 3, 25
PITCH_X, PITCH_Y = 2.4, 9.7
TRACKS = ['vdd', 'A', 'B0', 'B1', 'B2', 'B3', 'B4', 'B5', 'H', 'top_H']
TIE = 0.41
LINE = 0.4
LINE_OFFSET = 0.8     # code line and its complement either side of a slice centre
STRAP = 0.3

MAGIC_UNITS = '''
proc unit {name kind w l nf} {
    set p [sky130::sky130_fd_pr__${kind}_01v8_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    dict set p topc 1
    dict set p botc 0
    load $name
    sky130::sky130_fd_pr__${kind}_01v8_draw $p
    gds write $name.gds
}
unit trim_dac_source pfet 8 1 1
unit trim_dac_inv_p pfet 0.84 0.15 1
unit trim_dac_inv_n nfet 0.42 0.15 1
'''


def array_map():
    """Unit at each (row, column), point-symmetric about the centre unit of bit 0."""
    grid = {(1, 12): 'B0', (1, 11): 'H_top', (1, 13): 'H'}
    for corner in [(0, 0), (2, 24), (2, 0), (0, 24)]:
        grid[corner] = 'dummy'

    # deal each group's pairs evenly along one half, mirror them into the other
    half = [(0, c) for c in range(1, 24)] + [(1, c) for c in range(11)]
    pairs = [('A', 3), ('B1', 1), ('B2', 2), ('B3', 4), ('B4', 8), ('B5', 16)]
    order = sorted(((k + 0.5) / n, i, g) for i, (g, n) in enumerate(pairs) for k in range(n))
    for (r, c), (_, _, group) in zip(half, order):
        grid[(r, c)] = grid[(ROWS - 1 - r, COLS - 1 - c)] = group

    # every group's centroid on the centre, the half cell's two units taken together
    for group, count, _ in GROUPS:
        kinds = ('H', 'H_top') if group == 'H' else (group,)
        spots = [p for p, kind in grid.items() if kind in kinds]
        assert len(spots) == count * len(kinds), group
        assert sum(r for r, _ in spots) * 2 == (ROWS - 1) * len(spots), group
        assert sum(c for _, c in spots) * 2 == (COLS - 1) * len(spots), group
    return grid


class Unit:
    """A generated device, measured from its diffusion centre."""

    def __init__(self, layout, name):
        self.cell = layout.cell(name)
        boxes = lambda layer: [s.dbbox() for s in self.cell.shapes(layout.layer(*layer)).each()]
        diff = boxes(DIFF)[0]
        self.centre = diff.center()
        self.half_w, self.half_h = diff.width() / 2, diff.height() / 2
        moved = lambda layer: [b.moved(-self.centre.x, -self.centre.y) for b in boxes(layer)]
        metal = moved(MET1)
        self.stripes = sorted(b.center().x for b in metal
                              if b.bottom >= -self.half_h - 0.05 and b.top <= self.half_h + 0.05)
        self.top_pads = [b for b in metal if b.bottom > self.half_h]
        self.bottom_pads = [b for b in metal if b.top < -self.half_h]
        self.gate_y = (self.top_pads[0].bottom + self.top_pads[0].top) / 2
        psdm = moved(PSDM)
        self.psdm = (min(b.bottom for b in psdm), max(b.top for b in psdm)) if psdm else None


class Drawing:
    def __init__(self, layout, top):
        self.layout, self.top = layout, top

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*layer)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def place(self, unit, x, y):
        shift = db.DVector(x - unit.centre.x, y - unit.centre.y)
        self.top.insert(db.DCellInstArray(unit.cell.cell_index(), db.DTrans(shift)))

    def via1(self, x, y):
        self.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box(MET2, x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def via2(self, x, y):
        self.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box(MET2, x - 0.185, y - 0.14, x + 0.185, y + 0.14)
        self.box(MET3, x - LINE / 2, y - LINE / 2, x + LINE / 2, y + LINE / 2)

    def gate_via(self, x, y):
        # metal1 widened across the 0.23 um gate bar
        self.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box(MET1, x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        self.box(MET2, x - 0.185, y - 0.16, x + 0.185, y + 0.16)
        self.via2(x, y)

    def vline(self, x, y1, y2):
        self.box(MET3, x - LINE / 2, min(y1, y2) - LINE / 2, x + LINE / 2, max(y1, y2) + LINE / 2)

    def hline(self, y, x1, x2, width=0.28):
        self.box(MET2, min(x1, x2) - 0.16, y - width / 2, max(x1, x2) + 0.16, y + width / 2)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LABEL[layer])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def tie(self, x1, y1, x2, y2, kind):
        self.box(TAP, x1, y1, x2, y2)
        self.box(NSDM if kind == 'n' else PSDM, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        self.box(LI, x1, y1, x2, y2)
        self.box(MET1, x1, y1, x2, y2)
        horizontal = x2 - x1 > y2 - y1
        length = (x2 - x1) if horizontal else (y2 - y1)
        for layer, pitch in [(LICON, 0.34), (MCON, 0.36)]:
            count = int((length - 0.57) / pitch) + 1
            start = (length - 0.17 - (count - 1) * pitch) / 2
            for k in range(count):
                a = start + k * pitch
                x, y = (x1 + a, (y1 + y2 - 0.17) / 2) if horizontal else ((x1 + x2 - 0.17) / 2, y1 + a)
                self.box(layer, x, y, x + 0.17, y + 0.17)

    def ring(self, x1, y1, x2, y2, kind):
        self.tie(x1 - TIE, y2, x2 + TIE, y2 + TIE, kind)
        self.tie(x1 - TIE, y1 - TIE, x2 + TIE, y1, kind)
        self.tie(x1 - TIE, y1, x1, y2, kind)
        self.tie(x2, y1, x2 + TIE, y2, kind)

    def fingers(self, unit, x, y, dy, reach):
        """Place a multi-finger device and strap its even stripes at y + dy and its odd
        ones at y - dy, each strap reaching out to x = reach."""
        self.place(unit, x, y)
        for k, sx in enumerate(unit.stripes):
            self.via1(x + sx, y + (dy if k % 2 == 0 else -dy))
        for side, stripes in ((dy, unit.stripes[0::2]), (-dy, unit.stripes[1::2])):
            xs = [x + s for s in stripes] + [reach]
            self.hline(y + side, min(xs), max(xs))

    def switch_gates(self, unit, x, y, gate_x):
        """Join the staggered gate contacts with bars above and below and one on the left,
        and return the height of the upper bar, which reaches out to gate_x."""
        left = x + unit.stripes[0] - 0.545
        for pads in (unit.top_pads, unit.bottom_pads):
            if pads:
                xs = [x + p.left for p in pads] + [x + p.right for p in pads] + [gate_x - 0.16, gate_x + 0.16]
                if unit.bottom_pads:
                    xs.append(left)
                self.box(MET1, min(xs), y + pads[0].bottom, max(xs), y + pads[0].top)
        if unit.bottom_pads:
            self.box(MET1, left, y + unit.bottom_pads[0].bottom, left + 0.23, y + unit.top_pads[0].top)
        return y + unit.gate_y


def make_units(folder):
    script = MAGIC_UNITS
    for n in sorted({n for _, n, _ in GROUPS}):
        script += 'unit trim_dac_cascode%d pfet 8 0.5 %d\n' % (n, n)
        script += 'unit trim_dac_switch%d pfet 1 0.15 %d\n' % (n, n)
    script += 'quit -noprompt\n'
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, 'units.tcl'), 'w') as f:
        f.write(script)
    magicrc = os.path.join(os.environ['PDK_ROOT'], 'sky130A/libs.tech/magic/sky130A.magicrc')
    with open(os.path.join(folder, 'magic.log'), 'w') as log:
        subprocess.run(['magic', '-dnull', '-noconsole', '-rcfile', magicrc, 'units.tcl'],
                       cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=True)


def main(path):
    folder = os.path.join(os.path.dirname(os.path.abspath(path)), 'trim_dac_units')
    make_units(folder)
    layout = db.Layout()
    layout.dbu = 0.001
    names = ['trim_dac_source', 'trim_dac_inv_p', 'trim_dac_inv_n']
    names += ['trim_dac_%s%d' % (kind, n) for n in sorted({n for _, n, _ in GROUPS})
              for kind in ('cascode', 'switch')]
    for name in names:
        layout.read(os.path.join(folder, name + '.gds'))
    units = {name: Unit(layout, name) for name in names}
    top = layout.create_cell('trim_dac')
    draw = Drawing(layout, top)
    source, inv_p, inv_n = units['trim_dac_source'], units['trim_dac_inv_p'], units['trim_dac_inv_n']
    grid = array_map()

    # one slice a group below the array: cascodes, switches, inverter
    slices = []
    x = 0.0
    for name, n, line in GROUPS:
        cascode, switch = units['trim_dac_cascode%d' % n], units['trim_dac_switch%d' % n]
        width = max(2 * cascode.half_w + 0.6, 2 * switch.half_w + 1.4, 2 * LINE_OFFSET + LINE + 1.0)
        slices.append((name, line, x + width / 2, cascode, switch))
        x += width + 0.6
    slices_width = x - 0.6

    # heights, bottom up
    y_ptap = 0.0
    y_inv_n = y_ptap + TIE + 0.6 + inv_n.half_h
    y_nwell = y_inv_n + inv_n.half_h + 1.0
    y_ntap = y_nwell + 0.4
    y_inv_p = y_ntap + TIE + 0.6 + inv_p.half_h
    y_off = y_inv_p + 2.5
    y_on = y_off + 2.6
    cascode_half = slices[0][3].half_h
    y_cas = y_on + 2.1 + cascode_half
    y_mid = y_cas + cascode_half + 1.085
    y_array = y_mid + TIE + 0.73 + source.half_h
    y_top = y_array + (ROWS + 1) * PITCH_Y + source.half_h + 1.085

    array_width = (COLS + 1) * PITCH_X + 2 * source.half_w
    width = max(array_width, slices_width)
    x_array = (width - array_width) / 2 + source.half_w
    x_slices = (width - slices_width) / 2
    left, right = -0.6, width + 0.6
    trunk = {name: x_slices + centre for name, _, centre, _, _ in slices}

    # source array: each unit's drain on its group's track, sources on vdd
    rows = [y_array + (r + 1) * PITCH_Y for r in range(-1, ROWS + 1)]
    track = lambda r, net: rows[r + 1] - 3.6 + 0.8 * TRACKS.index(net)
    columns = [x_array + (c + 1) * PITCH_X for c in range(-1, COLS + 1)]
    terminals = {'dummy': ('vdd', 'vdd'), 'H_top': ('vdd', 'top_H'), 'H': ('top_H', 'H')}
    pad = source.top_pads[0]
    for r in range(-1, ROWS + 1):
        yc = rows[r + 1]
        kinds = [grid.get((r, c), 'dummy') for c in range(-1, COLS + 1)]
        nets = {'vdd'}
        for xc, kind in zip(columns, kinds):
            draw.place(source, xc, yc)
            for stripe, net in zip(source.stripes, terminals.get(kind, ('vdd', kind))):
                draw.via1(xc + stripe, track(r, net))
                nets.add(net)

        # gate line: vbp over the units, vdd from the ring to the dummies
        inside = [k for k, kind in enumerate(kinds) if kind != 'dummy']
        y1, y2 = yc + pad.bottom, yc + pad.top
        if inside:
            draw.box(MET1, columns[inside[0]] + pad.left, y1, columns[inside[-1]] + pad.right, y2)
            draw.box(MET1, left - 0.2, y1, columns[inside[0] - 1] + pad.right, y2)
            draw.box(MET1, columns[inside[-1] + 1] + pad.left, y1, right + 0.2, y2)
        else:
            draw.box(MET1, left - 0.2, y1, right + 0.2, y2)

        for net in [n for n in TRACKS if n in nets]:
            if net == 'vdd':
                draw.hline(track(r, net), left - 0.205, right + 0.205, STRAP)
                draw.via1(left - 0.205, track(r, net))
                draw.via1(right + 0.205, track(r, net))
            elif net == 'top_H':
                draw.hline(track(r, net), columns[12] - 1.0, columns[14] + 1.0, STRAP)
            else:
                draw.hline(track(r, net), min(columns[0], trunk[net]), max(columns[-1], trunk[net]), STRAP)
                draw.via2(trunk[net], track(r, net))

        # An n-tap strip between rows keeps every unit within the 15 um latch-up distance.
        x1, x2 = columns[0] - source.half_w - 0.3, columns[-1] + source.half_w + 0.3
        draw.box(PSDM, x1, yc - source.half_h - 0.125, x2, yc + source.half_h + 0.125)
        if r < ROWS:
            draw.tie(left, yc + source.half_h + 0.835, right, yc + source.half_h + 0.835 + TIE, 'n')

    # vbp joins the unit rows near the centre and leaves at the top
    centre = columns[COLS // 2 + 1]
    x_vbp = min((centre + k * 0.6 for k in range(-20, 21)
                 if all(abs(centre + k * 0.6 - t) > 1.2 for t in trunk.values())),
                key=lambda v: abs(v - centre))
    for r in range(ROWS):
        draw.gate_via(x_vbp, rows[r + 1] + source.gate_y)
    draw.vline(x_vbp, rows[1] + source.gate_y, y_top + 1.0)
    draw.label(MET3, 'vbp', x_vbp, y_top + 0.8)

    for name, line, centre, cascode, switch in slices:
        xc = x_slices + centre
        x_line, x_complement = xc - LINE_OFFSET, xc + LINE_OFFSET

        # group source trunk down from the array, cascode node down to the switches
        used = [r for r in range(ROWS) if name in [grid.get((r, c)) for c in range(COLS)]]
        draw.vline(xc, y_cas + 1.5, max(track(r, name) for r in used))
        draw.fingers(cascode, xc, y_cas, 1.5, xc)
        draw.via2(xc, y_cas + 1.5)
        draw.via2(xc, y_cas - 1.5)
        draw.vline(xc, y_cas - 1.5, (y_off if line else y_on) + STRAP)

        # steering switches, even stripes on the cascode node
        draw.fingers(switch, xc, y_on, STRAP, xc)
        draw.via2(xc, y_on + STRAP)
        gate_on = draw.switch_gates(switch, xc, y_on, x_complement if line else x_line)
        if not line:
            # base cells: on switches held on from vss
            draw.gate_via(x_line, gate_on)
            draw.via2(x_line, y_off - STRAP)
            draw.vline(x_line, gate_on, y_off - STRAP)
            continue
        draw.fingers(switch, xc, y_off, STRAP, xc)
        draw.via2(xc, y_off + STRAP)
        gate_off = draw.switch_gates(switch, xc, y_off, x_line)

        # inverter for the complement: sources down to the ties, drains and gates on metal3
        for unit, y, tie in ((inv_p, y_inv_p, y_ntap), (inv_n, y_inv_n, y_ptap)):
            draw.place(unit, xc, y)
            draw.box(MET1, x_line - 0.16, y + unit.top_pads[0].bottom, xc + unit.top_pads[0].right,
                     y + unit.top_pads[0].top)
            draw.gate_via(x_line, y + unit.gate_y)
            draw.via1(xc + unit.stripes[1], y)
            draw.hline(y, xc + unit.stripes[1], x_complement)
            draw.via2(x_complement, y)
            stripe = xc + unit.stripes[0]
            draw.box(MET1, stripe - 0.115, tie + 0.2, stripe + 0.115, y)
        draw.gate_via(x_complement, gate_on)
        draw.gate_via(x_line, gate_off)
        draw.vline(x_complement, y_inv_n, gate_on)
        draw.vline(x_line, y_ptap - 1.2, gate_off)
        draw.label(MET3, line, x_line, y_ptap - 1.0)

    # cascode gates, iout and the off switches' vss
    first, last = slices[0], slices[-1]
    pad = first[3].top_pads[0]
    x1, x2 = x_slices + first[2], x_slices + last[2]
    draw.box(MET1, x1 - first[3].half_w, y_cas + pad.bottom, x2 + last[3].half_w, y_cas + pad.top)
    draw.label(MET1, 'vbpc', x1, y_cas + first[3].gate_y)
    x_out = right + 2 * (TIE + 1.0)
    draw.hline(y_on - STRAP, x1, x_out)
    draw.label(MET2, 'iout', x_out, y_on - STRAP)
    x_vss = right + TIE + 1.0 + TIE / 2
    draw.hline(y_off - STRAP, x1 - LINE_OFFSET, x_vss)
    draw.via1(x_vss, y_off - STRAP)

    # p implant along each pfet row of the slices
    for y, unit in [(y_cas, first[3]), (y_on, first[4]), (y_off, first[4]), (y_inv_p, inv_p)]:
        draw.box(PSDM, x_slices - 0.1, y + unit.psdm[0], x_slices + slices_width + 0.1, y + unit.psdm[1])

    # n-tap ring round the pfets with a bar under the array, p-tap ring round all
    draw.ring(left, y_ntap + TIE, right, y_top, 'n')
    draw.tie(left, y_mid, right, y_mid + TIE, 'n')
    draw.box(NWELL, left - TIE - 0.4, y_nwell, right + TIE + 0.4, y_top + TIE + 0.4)
    draw.label(MET1, 'vdd', width / 2, y_top + 0.2)
    draw.ring(left - TIE - 1.0, y_ptap + TIE, right + TIE + 1.0, y_top + TIE + 1.0, 'p')
    draw.label(MET1, 'vss', width / 2, y_ptap + 0.2)

    layout.write(path)
    box = top.dbbox()
    print('wrote %s, %.1f x %.1f um' % (path, box.width(), box.height()))


if __name__ == '__main__':
    main(sys.argv[1])
