#!/usr/bin/env python3
"""Types out ip/trim_dac.sp, whose unit cells repeat: python3 ip/gen/trim_dac.py ip/trim_dac.sp"""
import sys

from devices import mos

L = []
o = L.append

def cell(tag, group, on_gate, off_gate, half=False):
    if half:
        o(mos('M%sT' % tag, 'top_%s' % group, 'vbp', 'vdd', 'vdd', 'p', 8, 1))
        o(mos('M%sS' % tag, 'src_%s' % group, 'vbp', 'top_%s' % group, 'vdd', 'p', 8, 1))
    else:
        o(mos('M%sS' % tag, 'src_%s' % group, 'vbp', 'vdd', 'vdd', 'p', 8, 1))
    o(mos('M%sC' % tag, 'cas_%s' % group, 'vbpc', 'src_%s' % group, 'vdd', 'p', 8, 0.5))
    o(mos('M%sO' % tag, 'iout', on_gate, 'cas_%s' % group, 'vdd', 'p', 1, 0.15))
    if off_gate is not None:
        o(mos('M%sD' % tag, 'vss', off_gate, 'cas_%s' % group, 'vdd', 'p', 1, 0.15))

def inverter(tag, d):
    o(mos('MI%sN' % tag, '%s_n' % d, d, 'vss', 'vss', 'n', 0.42, 0.15))
    o(mos('MI%sP' % tag, '%s_n' % d, d, 'vdd', 'vdd', 'p', 0.84, 0.15))

o('* trim_dac: 6-bit binary-weighted cascoded PMOS current-steering DAC')
o('* Typed out by ip/gen/trim_dac.py: edit the script, not this file.')
o('.subckt trim_dac vdd vss vbp vbpc d0 d1 d2 d3 d4 d5 dh iout')
o('')
o('* A unit cell is one bias_ref core unit (source W = 8, L = 1, cascode W = 8, L = 0.5),')
o('* so I_lsb = I/14 of the reference branch (0.58 uA at tt). Each cell steers its')
o('* current to iout or dumps it to vss through W = 1, L = 0.15 switches, which carry')
o('* one unit current each and so can be small.')
o('* The units of one group share their source and cascode nodes (src_B5 and cas_B5 for')
o('* bit 5), so the source array needs one drain route a group. Every unit device is still')
o('* its own instance and keeps its own mismatch draw.')
o('* Each code line drives its group\'s switches and a minimum inverter (nfet 0.42/0.15,')
o('* pfet 0.84/0.15 for a threshold near mid-rail) for the complement.')
o('')
o('* base, 6 cells always on')
o('* The series switch is held on so these cells see the same drop as the others.')
for k in range(6):
    cell('A%d' % k, 'A', 'vss', None)

for b in range(6):
    o('')
    o('* bit %d, %d cell%s' % (b, 2 ** b, '' if b == 0 else 's'))
    inverter('%d' % b, 'd%d' % b)
    for k in range(2 ** b):
        cell('B%d_%d' % (b, k), 'B%d' % b, 'd%d_n' % b, 'd%d' % b)

o('')
o('* half cell')
o('* Two unit sources in series give 0.54 to 0.55 LSB.')
inverter('H', 'dh')
cell('H', 'H', 'dh_n', 'dh', half=True)
o('')
o('.ends trim_dac')
open(sys.argv[1], 'w').write('\n'.join(L) + '\n')
