#!/usr/bin/env python3
"""Types out ip/bias_ref.sp, whose unit cells repeat: python3 ip/gen/bias_ref.py ip/bias_ref.sp"""
import sys

from devices import mos

def stack(o, prefix, top, gate, node, count, length):
    for i in range(count):
        upper = top if i == 0 else '%s%d' % (node, i)
        lower = 'vss' if i == count - 1 else '%s%d' % (node, i + 1)
        o(mos('%s%d' % (prefix, i), upper, gate, lower, 'vss', 'n', 0.42, length))

L = []
o = L.append
o('* bias_ref: cascoded beta-multiplier reference with start-up, cascode biases and ready')
o('* Typed out by ip/gen/bias_ref.py: edit the script, not this file.')
o('.subckt bias_ref vdd vss vbp vbpc ready')
o('')
o('* core PMOS, 14 units of W = 8, L = 1 per branch so one DAC cell carries I/14')
for i in range(14):
    o(mos('MPA%d' % i, 'pa', 'vbp', 'vdd', 'vdd', 'p', 8, 1))
for i in range(14):
    o(mos('MPB%d' % i, 'pb', 'vbp', 'vdd', 'vdd', 'p', 8, 1))
o('* core PMOS cascodes, L = 0.5 for headroom at ss_cold')
for i in range(14):
    o(mos('MCA%d' % i, 'vn', 'vbpc', 'pa', 'vdd', 'p', 8, 0.5))
for i in range(14):
    o(mos('MCB%d' % i, 'vbp', 'vbpc', 'pb', 'vdd', 'p', 8, 0.5))
o('')
o('* NMOS cascodes')
for i in range(2):
    o(mos('MKA%d' % i, 'vn', 'vncas', 'na', 'vss', 'n', 10, 1))
for i in range(2):
    o(mos('MKB%d' % i, 'vbp', 'vncas', 'nb', 'vss', 'n', 10, 1))
o('* pair, K = 8: MNA near IC = 1, MNB in weak inversion')
for i in range(2):
    o(mos('MNA%d' % i, 'na', 'vn', 'vss', 'vss', 'n', 10, 1))
for i in range(16):
    o(mos('MNB%d' % i, 'nb', 'vn', 'nr', 'vss', 'n', 10, 1))
o('* sets about 8.2 uA per branch at tt')
o('XR1 nr vss vss sky130_fd_pr__res_high_po w=1 l=27')
o('')
o('* vbpc bias')
o('* The resistor drop (0.2 V at ss_cold, 0.42 V at ff_hot) tracks dVgs and sets')
o('* the Vsd of every mirror source below a vbpc cascode, core and DAC alike.')
o('XR2 vdd vbpc_top vss sky130_fd_pr__res_high_po w=0.5 l=190')
o('* four cascode units at 3/10 I match the DAC cascode density')
for i in range(4):
    o(mos('MBC%d' % i, 'vbpc', 'vbpc', 'vbpc_top', 'vdd', 'p', 8, 0.5))
for i in range(3):
    o(mos('MBN%d' % i, 'vbpc', 'vn', 'vss', 'vss', 'n', 2, 1))
o('')
o('* vncas bias, 3 units into a long diode')
for i in range(3):
    o(mos('MQP%d' % i, 'vncas_src%d' % i, 'vbp', 'vdd', 'vdd', 'p', 8, 1))
    o(mos('MQC%d' % i, 'vncas', 'vbpc', 'vncas_src%d' % i, 'vdd', 'p', 8, 0.5))
o(mos('MQN', 'vncas', 'vncas', 'vss', 'vss', 'n', 0.5, 4))
o('')
o('* start-up')
o('* The leaker pulls start high while vn is low, and MSI and MSJ then pull both vbp')
o('* and vbpc down, because a high vbpc alone also holds the core at zero current.')
o('* Once running, MSD holds start low and the leaker draws about 0.45 uA at tt.')
o(mos('MSL0', 'start_mid', 'vss', 'vdd', 'vdd', 'p', 0.42, 12))
o(mos('MSL1', 'start', 'vss', 'start_mid', 'vdd', 'p', 0.42, 12))
o(mos('MSD', 'start', 'vn', 'vss', 'vss', 'n', 10, 1))
o(mos('MSI', 'vbp', 'start', 'vss', 'vss', 'n', 0.42, 1))
o(mos('MSJ', 'vbpc', 'start', 'vss', 'vss', 'n', 0.42, 1))
o('')
o('* reference good')
o('* A cascoded 3/14 copy against a vdd-gated stack trips near 40 % of the design')
o('* current, and the stack holds ref_ok low at low supply. The gate cap on ref_ok')
o('* delays its rise past the start-up kick.')
for i in range(3):
    o(mos('MRP%d' % i, 'ref_src%d' % i, 'vbp', 'vdd', 'vdd', 'p', 8, 1))
    o(mos('MRC%d' % i, 'ref_ok', 'vbpc', 'ref_src%d' % i, 'vdd', 'p', 8, 0.5))
stack(o, 'MRS', 'ref_ok', 'vdd', 'ref_stack', 12, 8)
o(mos('MRK', 'vss', 'ref_ok', 'vss', 'vss', 'n', 10, 10))
o('')
o('* supply good')
o('* MGP (gate at vss) trips against the reference sink MGN plus the stack, near')
o('* Vtp + 0.5 V. The stack drops out once supply_ok is high, which gives about')
o('* 0.1 V of hysteresis. MGP draws from a 6-unit copy, so supply_ok stays low')
o('* whenever the reference is off.')
for i in range(6):
    o(mos('MGC%d' % i, 'supply_src', 'vbp', 'vdd', 'vdd', 'p', 8, 1))
o(mos('MGP', 'supply_ok', 'vss', 'supply_src', 'vdd', 'p', 1.26, 5.2))
o(mos('MGN', 'supply_ok', 'vn', 'vss', 'vss', 'n', 3.6, 1))
stack(o, 'MGS', 'supply_ok', 'supply_ok_n', 'supply_stack', 8, 8)
o('')
o('* ready = ref_ok and supply_ok')
o('* Long first inverters limit the crowbar current while the inputs move slowly.')
def inv(name, a, y, wn, wp, l):
    o(mos(name + 'N', y, a, 'vss', 'vss', 'n', wn, l))
    o(mos(name + 'P', y, a, 'vdd', 'vdd', 'p', wp, l))
inv('MIR', 'ref_ok', 'ref_ok_n', 0.42, 0.84, 1)
inv('MIS', 'supply_ok', 'supply_ok_n', 0.42, 0.84, 1)
o(mos('MOA', 'ready_int', 'ref_ok_n', 'vss', 'vss', 'n', 0.84, 0.15))
o(mos('MOB', 'ready_int', 'supply_ok_n', 'vss', 'vss', 'n', 0.84, 0.15))
o(mos('MOC', 'ready_mid', 'ref_ok_n', 'vdd', 'vdd', 'p', 1.68, 0.15))
o(mos('MOD', 'ready_int', 'supply_ok_n', 'ready_mid', 'vdd', 'p', 1.68, 0.15))
inv('MIX', 'ready_int', 'ready_n', 0.42, 1.68, 0.15)
inv('MIY', 'ready_n', 'ready', 1.68, 1.68, 0.15)
o('')
o('.ends bias_ref')
open(sys.argv[1], 'w').write('\n'.join(L) + '\n')
