#!/usr/bin/env python3
"""Draws the replica cell: python3 layout/replica.py build/layout/replica.gds"""
import os
import subprocess
import sys

import klayout.db as db

MAGICRC = os.path.expandvars('$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc')

# unit devices from the kit's Magic generators: name, generator, settings
UNITS = [
    ('load_row', 'res_high_po_5p73', {'l': 5.1, 'nx': 48, 'guard': 1}),
    ('sense_row', 'res_high_po_5p73', {'l': 5.1, 'nx': 32, 'guard': 1}),
    ('pair_unit', 'nfet_01v8', {'w': 2, 'l': 1, 'guard': 0, 'topc': 1, 'botc': 0}),
    ('nswitch', 'nfet_01v8', {'w': 0.5, 'l': 0.15, 'guard': 0, 'topc': 0, 'botc': 1}),
    ('pswitch', 'pfet_01v8', {'w': 1, 'l': 0.15, 'guard': 0, 'topc': 1, 'botc': 0}),
    ('kick_cap', 'nfet_01v8', {'w': 8, 'l': 8, 'guard': 0, 'topc': 1, 'botc': 0}),
]

PITCH = 0.8      # routing track pitch
TRACK = 0.32     # met2 track width
LINE = 0.4       # met3 and met4 line width
GRID = 0.005

MET1, MET2, MET3, MET4 = (68, 20), (69, 20), (70, 20), (71, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}


def snap(value):
    return round(value / GRID) * GRID


def make_units(folder):
    os.makedirs(folder, exist_ok=True)
    lines = []
    for name, device, settings in UNITS:
        lines.append('set p [sky130::sky130_fd_pr__%s_defaults]' % device)
        lines += ['dict set p %s %s' % item for item in settings.items()]
        lines += ['load %s' % name, 'sky130::sky130_fd_pr__%s_draw $p' % device,
                  'gds write %s.gds' % name]
    lines.append('quit -noprompt')
    with open(os.path.join(folder, 'units.tcl'), 'w') as script:
        script.write('\n'.join(lines) + '\n')
    with open(os.path.join(folder, 'units.log'), 'w') as log:
        subprocess.run(['magic', '-dnull', '-noconsole', '-rcfile', MAGICRC, 'units.tcl'],
                       cwd=folder, check=True, stdout=log, stderr=log, stdin=subprocess.DEVNULL)
    for name, _, _ in UNITS:
        if not os.path.exists(os.path.join(folder, name + '.gds')):
            sys.exit('magic wrote no %s.gds, see %s/units.log' % (name, folder))


class Drawing:
    def __init__(self, folder):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell('replica')
        for name, _, _ in UNITS:
            self.layout.read(os.path.join(folder, name + '.gds'))

    def layer(self, pair):
        return self.layout.layer(*pair)

    def box(self, pair, x1, y1, x2, y2):
        x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
        self.top.shapes(self.layer(pair)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def place(self, name, x, y, mirror=False):
        cell = self.layout.cell(name)
        trans = db.DCplxTrans(1, 0, mirror, x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        region = db.Region(cell.begin_shapes_rec(self.layer(MET1)))
        boxes = [polygon.bbox().to_dtype(self.layout.dbu).transformed(trans) for polygon in region.merged().each()]
        return sorted(boxes, key=lambda b: (b.center().x, b.center().y))

    def label(self, pair, text, x, y):
        self.top.shapes(self.layer(LABEL[pair])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    # wires and vias
    def hline(self, pair, x1, x2, y, width=TRACK):
        y = snap(y)
        self.box(pair, x1 - width / 2, y - width / 2, x2 + width / 2, y + width / 2)

    def vline(self, pair, x, y1, y2, width=LINE):
        x = snap(x)
        self.box(pair, x - width / 2, y1 - width / 2, x + width / 2, y2 + width / 2)

    def via1(self, x, y):
        x, y = snap(x), snap(y)
        self.box((68, 44), x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        for pair in (MET1, MET2):
            self.box(pair, x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def via2(self, x, y):
        x, y = snap(x), snap(y)
        self.box((69, 44), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box(MET2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def via3(self, x, y):
        x, y = snap(x), snap(y)
        self.box((70, 44), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        for pair in (MET3, MET4):
            self.box(pair, x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def head_vias(self, x, y):
        for dx in (-1.5, -0.75, 0, 0.75, 1.5):
            self.box((68, 44), x + dx - 0.075, y - 0.075, x + dx + 0.075, y + 0.075)

    def mcon(self, x, y):
        x, y = snap(x), snap(y)
        self.box((67, 44), x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box(MET1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def tie(self, x1, y1, x2, y2, well='p', contacts=True):
        """Substrate or well tie strip along its long side, licons and mcons at 0.34 um."""
        self.box((65, 44), x1, y1, x2, y2)
        self.box((67, 20), x1, y1, x2, y2)
        self.box((94, 20) if well == 'p' else (93, 44), x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        horizontal = x2 - x1 > y2 - y1
        length = (x2 - x1) if horizontal else (y2 - y1)
        count = int((length - 0.4) / 0.34) + 1
        start = ((x1 + x2) if horizontal else (y1 + y2)) / 2 - (count - 1) * 0.17
        for i in range(count):
            position = start + 0.34 * i
            x, y = (position, (y1 + y2) / 2) if horizontal else ((x1 + x2) / 2, position)
            self.box((66, 44), x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            if contacts and i % 2 == 0:
                self.mcon(x, y)
        if contacts:
            inset = 0.2
            if horizontal:
                self.box(MET1, x1 + inset, y1 - 0.06, x2 - inset, y2 + 0.06)
            else:
                self.box(MET1, x1 - 0.06, y1 + inset, x2 + 0.06, y2 - inset)


def heads(boxes, row_y):
    """Resistor heads of a generated row, bottom and top for each unit, left to right."""
    bottom = [b for b in boxes if b.center().y < row_y]
    top = [b for b in boxes if b.center().y > row_y]
    return list(zip(sorted(bottom, key=lambda b: b.left), sorted(top, key=lambda b: b.left)))


def string_columns(count):
    """Columns of the a and b strings, interdigitated AB BA so both centroids stay together."""
    columns_a, columns_b = [], []
    for unit in range(1, count + 1):
        first, second = 2 * unit - 1, 2 * unit
        if unit % 2:
            columns_a.append(first)
            columns_b.append(second)
        else:
            columns_b.append(first)
            columns_a.append(second)
    return columns_a, columns_b


def draw_string(drawing, row, columns, start_side, row_y):
    """Serpentine through the listed units of a row; returns the two end heads."""
    side = start_side
    for column, following in zip(columns, columns[1:]):
        side = 1 - side
        long_jump = abs(following - column) > 1
        # long jumpers on the outer track, short ones on the inner track
        offset = (4.0 if long_jump else 3.1) * (1 if side else -1)
        y = snap(row_y + offset)
        x1, x2 = row[column][side].center().x, row[following][side].center().x
        drawing.hline(MET2, x1 - 1.8, x2 + 1.8, y, 0.4)
        drawing.head_vias(x1, y)
        drawing.head_vias(x2, y)
    return row[columns[0]][start_side], row[columns[-1]][1 - side]


def head_stack(drawing, head):
    """Vias from a resistor head up to met4 at the head centre."""
    x, y = snap(head.center().x), snap(head.center().y)
    drawing.hline(MET2, x - 1.8, x + 1.8, y, 0.4)
    drawing.head_vias(x, y)
    drawing.via2(x, y)
    drawing.via3(x, y)
    return x, y


def tie_dummy(drawing, unit, ring_x):
    """Both heads of an end dummy to the guard ring."""
    for head in unit:
        y = snap(head.center().y)
        y1, y2 = y - 0.6, y + 0.6
        inner = head.right if ring_x > head.center().x else head.left
        drawing.box(MET1, inner, y1, ring_x + (0.145 if ring_x > inner else -0.145), y2)
        for contact_y in (y1 + 0.2, y, y2 - 0.2):
            drawing.box((67, 44), ring_x - 0.085, contact_y - 0.085, ring_x + 0.085, contact_y + 0.085)


def main(path):
    folder = os.path.join(os.path.dirname(os.path.abspath(path)), 'replica_units')
    make_units(folder)
    d = Drawing(folder)

    # load strings, 23 units each plus an end dummy on each side
    load = heads(d.place('load_row', 0, 0), 0)
    load_a, load_b = string_columns(23)
    vdd_a, drain_a = draw_string(d, load, load_a, 0, 0)
    vdd_b, drain_b = draw_string(d, load, load_b, 0, 0)
    pitch = load[1][0].center().x - load[0][0].center().x

    # sense legs start under the taps, which sit between units 8 and 9
    tap_column_a, tap_column_b = load_a[8], load_b[8]
    sense_y = -11.2
    sense_x = load[tap_column_a][0].center().x + 14.5 * pitch
    sense = heads(d.place('sense_row', sense_x, sense_y), sense_y)
    sense_a, sense_b = string_columns(15)
    tap_a, tap_a_s = draw_string(d, sense, sense_a, 1, sense_y)
    tap_b, tap_b_s = draw_string(d, sense, sense_b, 1, sense_y)

    # Taps drop from the bottom head of unit 9, which is the tap node. Its top head is the
    # node after unit 9.
    for upper, lower in ((load[tap_column_a][0], tap_a), (load[tap_column_b][0], tap_b)):
        x = upper.center().x
        d.box(MET1, x - 1.0, lower.top - 0.5, x + 1.0, upper.bottom + 0.5)

    # end dummies tied to the guard rings, and the two rings joined on the right
    for row, row_x, name in ((load, 0, 'load_row'), (sense, sense_x, 'sense_row')):
        ring = d.layout.cell(name).dbbox_per_layer(d.layer((65, 44))).right - 0.085
        tie_dummy(d, row[0], row_x - ring)
        tie_dummy(d, row[-1], row_x + ring)
    ring_x = snap(ring + sense_x)
    d.vline(MET1, ring_x, sense[-1][1].center().y, load[-1][0].center().y, 0.29)

    # vdd at the start of both strings
    vdd_x, vdd_y = snap((vdd_a.center().x + vdd_b.center().x) / 2), snap(vdd_a.center().y)
    d.hline(MET2, vdd_a.center().x - 1.8, vdd_b.center().x + 1.8, vdd_y, 0.4)
    d.head_vias(snap(vdd_a.center().x), vdd_y)
    d.head_vias(snap(vdd_b.center().x), vdd_y)
    d.via2(vdd_x, vdd_y)

    # switch block: nfet row, routing tracks, pfet row in its well
    x0 = ring_x + 8.1
    y_n = -13.0
    level = [y_n + 0.905 + PITCH * k for k in range(9)]
    y_p = level[-1] + 0.5 + 0.68
    columns = [x0 + 2.0 * c for c in range(9)]
    gate_n = {'swap': y_n - 1.0, 'swap_b': y_n - 1.8}
    gate_p = {'swap': y_p + 1.3, 'swap_b': y_p + 2.1}
    strap_left = {'swap': x0 - 2.0, 'swap_b': x0 - 2.8}
    strap_right = {'vdd': columns[-1] + 2.0, 'vss': columns[-1] + 2.8}

    # track level of each net in the switch block
    track = {'vss': 0, 'swap_b': 1, 'inn': 2, 'inp': 3, 'tap_b_s': 4, 'vcaln': 4, 'drain_b': 5,
             'vcalp': 5, 'drain_a': 6, 'gate_b': 6, 'tap_a_s': 7, 'gate_a': 7, 'vdd': 8}
    # switch columns: left and right terminals, nfet gate, pfet gate
    switches = [
        ('tap_a_s', 'inp', 'swap_b', 'swap'),
        ('inp', 'drain_a', 'swap', 'swap_b'),
        ('drain_b', 'inn', 'swap_b', 'swap'),
        ('inn', 'tap_b_s', 'swap', 'swap_b'),
        (None, 'swap_b', 'swap', 'swap'),
        ('vcalp', 'gate_a', 'swap_b', 'swap'),
        ('gate_a', 'vcaln', 'swap', 'swap_b'),
        ('vcaln', 'gate_b', 'swap_b', 'swap'),
        ('gate_b', 'vcalp', 'swap', 'swap_b'),
    ]
    reach = {}

    def touch(net, x):
        low, high = reach.get(net, (x, x))
        reach[net] = (min(low, x), max(high, x))

    for x, (left, right, n_gate, p_gate) in zip(columns, switches):
        n_source, n_pad, n_drain = d.place('nswitch', x, y_n)
        p_source, p_pad, p_drain = d.place('pswitch', x, y_p)
        for strip_n, strip_p, net in ((n_source, p_source, left), (n_drain, p_drain, right)):
            if net is None:
                # inverter sources: vss from the nfet, vdd from the pfet
                d.box(MET1, strip_n.left, strip_n.top, strip_n.right, level[0])
                d.box(MET1, strip_p.left, level[8], strip_p.right, strip_p.bottom)
                for name in ('vss', 'vdd'):
                    d.via1(strip_n.center().x, level[track[name]])
                    touch(name, strip_n.center().x)
                continue
            d.box(MET1, strip_n.left, strip_n.top, strip_n.right, strip_p.bottom)
            d.via1(strip_n.center().x, level[track[net]])
            touch(net, strip_n.center().x)
        gate_x = n_pad.center().x
        d.box(MET1, gate_x - 0.145, gate_n[n_gate], gate_x + 0.145, n_pad.bottom)
        d.via1(gate_x, gate_n[n_gate])
        d.box(MET1, gate_x - 0.145, p_pad.top, gate_x + 0.145, gate_p[p_gate])
        d.via1(gate_x, gate_p[p_gate])

    # gate lines to the straps on the left
    for name, x in strap_left.items():
        d.hline(MET2, x, columns[-1], gate_n[name])
        d.hline(MET2, x, columns[-1], gate_p[name])
        d.via1(x, gate_n[name])
        d.via1(x, gate_p[name])
    d.vline(MET1, strap_left['swap'], gate_n['swap'], gate_p['swap'], 0.3)
    d.vline(MET1, strap_left['swap_b'], gate_n['swap_b'], gate_p['swap_b'], 0.3)
    d.via1(strap_left['swap_b'], level[track['swap_b']])
    touch('swap_b', strap_left['swap_b'])
    d.label(MET1, 'swap', strap_left['swap'], gate_n['swap'] + 1.0)

    # ties: substrate strip under the nfets, well strip over the pfets
    y_ptap = y_n - 2.6
    y_ntap = y_p + 2.9
    d.tie(x0 - 1.0, y_ptap - 0.085, strap_right['vss'] - 0.4, y_ptap + 0.085)
    d.tie(x0 - 1.0, y_ntap - 0.085, columns[-1] + 1.0, y_ntap + 0.085, well='n')
    d.box((64, 20), x0 - 1.4, y_p - 1.2, columns[-1] + 1.4, y_ntap + 0.5)
    d.hline(MET1, strap_right['vss'] - 0.6, strap_right['vss'], y_ptap, 0.3)
    d.hline(MET1, columns[-1] + 0.6, strap_right['vdd'], y_ntap, 0.3)
    d.vline(MET1, strap_right['vss'], y_ptap, level[0], 0.3)
    d.vline(MET1, strap_right['vdd'], level[8], y_ntap, 0.3)
    for name in ('vss', 'vdd'):
        d.via1(strap_right[name], level[track[name]])
        touch(name, strap_right[name])
    d.label(MET1, 'vss', strap_right['vss'], y_ptap + 1.0)
    d.hline(MET1, ring_x, x0 - 0.7, y_ptap, 0.29)
    d.vline(MET1, ring_x, y_ptap, sense[-1][0].center().y, 0.29)

    # vdd from the string tops, over the strings on met3
    d.hline(MET3, vdd_x, strap_right['vdd'], vdd_y, LINE)
    d.via2(strap_right['vdd'], vdd_y)
    d.via1(strap_right['vdd'], vdd_y)
    d.label(MET3, 'vdd', vdd_x + 2.0, vdd_y)

    # exits of the switch block
    exit_left = {'tap_a_s': x0 - 4.0, 'drain_a': x0 - 4.8, 'drain_b': x0 - 5.6, 'tap_b_s': x0 - 6.4}
    exit_right = columns[-1] + 4.0

    # pair quad: ABBA over BAAB with dummies at both ends, gates up
    xq0 = columns[-1] + 8.0
    quad = [xq0 + 3.0 * j for j in range(6)]
    y_top, y_bottom = 0.8, -6.6
    above = [y_top + 1.75 + PITCH * k for k in range(3)]
    middle = [y_top - 1.65 - PITCH * k for k in range(6)]
    below = [y_bottom - 1.65 - PITCH * k for k in range(4)]
    quad_tracks = {
        'above': dict(zip(('gate_a', 'gate_b', 'vss'), above)),
        'middle': dict(zip(('tail', 'drain_a', 'drain_b', 'vss', 'gate_a', 'gate_b'), middle)),
        'below': dict(zip(('tail', 'drain_a', 'drain_b', 'vss'), below)),
    }
    quad_left = {'gate_a': xq0 - 2.0, 'gate_b': xq0 - 2.8}
    quad_right = {'tail': quad[-1] + 2.0, 'drain_a': quad[-1] + 2.8,
                  'drain_b': quad[-1] + 3.6, 'vss': quad[-1] + 4.4}
    rows = [(y_top, 'DABBAD', 'above', 'middle'), (y_bottom, 'DBAABD', 'middle', 'below')]
    quad_reach = {}

    def quad_touch(channel, net, x):
        low, high = quad_reach.get((channel, net), (x, x))
        quad_reach[(channel, net)] = (min(low, x), max(high, x))

    for y, pattern, gate_channel, drain_channel in rows:
        for x, side in zip(quad, pattern):
            source, pad, drain = d.place('pair_unit', x, y)
            if side == 'D':
                nets = {'gate': 'vss', 'source': 'vss', 'drain': 'vss'}
            else:
                nets = {'gate': 'gate_' + side.lower(), 'source': 'tail', 'drain': 'drain_' + side.lower()}
            gate_y = quad_tracks[gate_channel][nets['gate']]
            d.box(MET1, x - 0.16, pad.top, x + 0.16, gate_y)
            d.via1(x, gate_y)
            quad_touch(gate_channel, nets['gate'], x)
            for strip, terminal in ((source, 'source'), (drain, 'drain')):
                strip_y = quad_tracks[drain_channel][nets[terminal]]
                d.box(MET1, strip.left, strip_y, strip.right, strip.bottom)
                d.via1(strip.center().x, strip_y)
                quad_touch(drain_channel, nets[terminal], strip.center().x)

    # quad tracks, and straps joining the channels
    for (channel, net), (low, high) in quad_reach.items():
        y = quad_tracks[channel][net]
        if net in quad_left:
            low = quad_left[net]
            d.via1(low, y)
        else:
            high = quad_right[net]
            d.via1(high, y)
        d.hline(MET2, low, high, y)
    for straps in (quad_left, quad_right):
        for net, x in straps.items():
            ys = [tracks[net] for tracks in quad_tracks.values() if net in tracks]
            if net in track and straps is quad_left:
                ys.append(level[track[net]])
                d.via1(x, level[track[net]])
            if net == 'vss':
                ys += [y_top + 4.1, y_bottom - 4.6]
            d.vline(MET1, x, min(ys), max(ys), 0.3)
    for net in quad_left:
        touch(net, quad_left[net])
    d.label(MET1, 'tail', quad_right['tail'], middle[0] - 1.0)
    for y in (y_top + 4.1, y_bottom - 4.6):
        d.tie(xq0 - 1.5, y - 0.085, quad[-1] + 1.5, y + 0.085)
        d.hline(MET1, quad[-1] + 1.3, quad_right['vss'], y, 0.3)

    # vss joined in metal from the switch block through the quad to the capacitors
    y = y_bottom - 4.6
    d.hline(MET1, strap_right['vss'], xq0 - 1.3, y, 0.3)
    d.vline(MET1, strap_right['vss'], level[0], y, 0.3)
    d.hline(MET1, quad_right['vss'], quad_right['vss'] + 6.6 - 5.2, y, 0.3)

    # kickback capacitors, mirrored about the middle of the block
    x_cap = quad_right['vss'] + 6.6
    y_mid = -5.35
    caps = {'inp': (y_mid + 4.5, False), 'inn': (y_mid - 4.5, True)}
    for net, (y, mirrored) in caps.items():
        boxes = d.place('kick_cap', x_cap, y, mirror=mirrored)
        pad = [b for b in boxes if b.width() > 1.0][0]
        for strip in (b for b in boxes if b.width() < 1.0):
            outer = x_cap + (5.2 if strip.center().x > x_cap else -5.2)
            d.box(MET1, strip.center().x, strip.center().y - 0.5, outer, strip.center().y + 0.5)
        side = -1.0 if net == 'inp' else 1.0
        x = x_cap + side
        edge = pad.top if net == 'inp' else pad.bottom
        gate_y = edge + (0.16 if net == 'inp' else -0.16)
        d.box(MET1, x - 0.3, edge, x + 0.3, edge + (0.32 if net == 'inp' else -0.32))
        d.via1(x, gate_y)
        d.via2(x, gate_y)
        d.via3(x, gate_y)
        d.vline(MET4, x, gate_y, level[track[net]])
        d.via3(x, level[track[net]])
        d.hline(MET3, exit_right, x, level[track[net]], LINE)
        d.via2(exit_right, level[track[net]])
        touch(net, exit_right)
        d.label(MET3, net, exit_right + 1.0, level[track[net]])
    for side in (-5.2, 5.2):
        d.tie(x_cap + side - 0.085, y_mid - 9.2, x_cap + side + 0.085, y_mid + 9.2)
    d.hline(MET1, x_cap - 5.2, x_cap + 5.2, y_mid, 0.3)

    # switch block tracks, with their exits
    for net, x in exit_left.items():
        touch(net, x)
    for net in ('vcalp', 'vcaln'):
        touch(net, exit_right)
        d.label(MET2, net, exit_right - 0.3, level[track[net]])
    for net, (low, high) in reach.items():
        d.hline(MET2, low, high, level[track[net]])

    # tap sense ends up to the switch block
    for net, head in (('tap_a_s', tap_a_s), ('tap_b_s', tap_b_s)):
        x, y = head_stack(d, head)
        y_track = level[track[net]]
        d.vline(MET4, x, y, y_track)
        d.via3(x, y_track)
        d.hline(MET3, x, exit_left[net], y_track, LINE)
        d.via2(exit_left[net], y_track)

    # drains over the strings to the switch block and the quad
    for net, head, y_line in (('drain_a', drain_a, 6.6), ('drain_b', drain_b, 7.4)):
        x, y = head_stack(d, head)
        d.vline(MET4, x, y, y_line)
        d.via3(x, y_line)
        d.hline(MET3, x, quad_right[net], y_line, LINE)
        d.label(MET3, net, x + 2.0, y_line)
        for drop_x, drop_y in ((exit_left[net], level[track[net]]),
                               (quad_right[net], quad_tracks['middle'][net])):
            d.via3(drop_x, y_line)
            d.vline(MET4, drop_x, drop_y, y_line)
            d.via3(drop_x, drop_y)
            d.via2(drop_x, drop_y)

    d.layout.write(path)


if __name__ == '__main__':
    main(sys.argv[1])
