#!/usr/bin/env python3
# Layout of the cell tia (TIA, replica, bias and decaps) on the SG13G2 PCells.
import os
import sys

import klayout.db as db

KIT = os.environ.get('PDK_ROOT', '/opt/pdk') + '/ihp-sg13g2/libs.tech/klayout'
os.environ['KLAYOUT_PATH'] = KIT
sys.path.insert(0, KIT + '/python')
sys.path.insert(0, KIT + '/python/pycell4klayout-api/source/python')
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

LAYERS = {
    'activ': (1, 0), 'poly': (5, 0), 'cont': (6, 0), 'psd': (14, 0), 'nwell': (31, 0),
    'm1': (8, 0), 'v1': (19, 0), 'm2': (10, 0), 'v2': (29, 0), 'm3': (30, 0),
    'v3': (49, 0), 'm4': (50, 0), 'v4': (66, 0), 'm5': (67, 0), 'tv1': (125, 0),
    'tm1': (126, 0),
}
PIN = {'m1': (8, 2), 'm2': (10, 2), 'm3': (30, 2), 'm4': (50, 2)}
TEXT = {'m1': (8, 25), 'm2': (10, 25), 'm3': (30, 25), 'm4': (50, 25)}
METALS = ['m1', 'm2', 'm3', 'm4', 'm5', 'tm1']
CUTS = ['v1', 'v2', 'v3', 'v4', 'tv1']

layout = db.Layout()
layout.technology_name = 'sg13g2'
layout.dbu = 0.001
top = layout.create_cell('tia')


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)
    return box


def cut_array(cut, x1, y1, x2, y2):
    # cuts centred in the box; TopVia1 keeps the 0.42 TopMetal1 enclosure
    if cut == 'tv1':
        size, space, margin = 0.42, 0.42, 0.42
    else:
        size, space, margin = 0.19, 0.29, 0.05
    pitch = size + space
    nx = max(1, int((x2 - x1 - 2 * margin - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - 2 * margin - size) / pitch + 1e-6) + 1)
    x0 = snap((x1 + x2) / 2 - ((nx - 1) * pitch + size) / 2)
    y0 = snap((y1 + y2) / 2 - ((ny - 1) * pitch + size) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(cut, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def via(bottom, upper, x1, y1, x2, y2):
    # stack filling the box, every metal from bottom to upper drawn over it
    low, high = METALS.index(bottom), METALS.index(upper)
    for index in range(low, high + 1):
        rect(METALS[index], x1, y1, x2, y2)
    for index in range(low, high):
        cut_array(CUTS[index], x1, y1, x2, y2)


def label(metal, name, x, y):
    box = db.DBox(snap(x - 0.1), snap(y - 0.1), snap(x + 0.1), snap(y + 0.1))
    top.shapes(layout.layer(*PIN[metal])).insert(box)
    top.shapes(layout.layer(*TEXT[metal])).insert(db.DText(name, db.DTrans(db.DVector(snap(x), snap(y)))))


def pcell(name, params, x, y, mirror=False, rotate=False):
    cell = layout.create_cell(name, 'SG13_dev', params)
    turn = db.DTrans.R90 if rotate else (db.DTrans.M0 if mirror else db.DTrans.R0)
    trans = db.DTrans(turn, db.DVector(snap(x), snap(y)))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


class Mos:
    """Multi-finger transistor with its poly bar, M1 bus and M2 strap.

    Even columns go to the M1 bus beside the diffusion, odd columns through Via1 to the M2
    strap over it, and the gate bar sits on the far side. flip mirrors the device in y.
    """

    def __init__(self, kind, finger, length, fingers, x, y, flip=False, bus=1.2, tap=None,
                 strap=True, band=None):
        self.finger, self.y, self.flip = finger, y, flip
        self.pitch = length + 0.38
        self.width = fingers * self.pitch + 0.30
        total = '%gu' % round(finger * fingers, 4)
        params = {'w': total, 'l': '%gu' % length, 'ng': str(fingers)}
        pcell(kind, params, x, y + finger if flip else y, mirror=flip)

        # source columns down to the bus
        self.columns = [x + 0.15 + i * self.pitch for i in range(fingers + 1)]
        bus_near, bus_far = -0.30, -0.30 - bus
        for i in range(0, fingers + 1, 2 if strap else 1):
            self.box('m1', self.columns[i] - 0.08, bus_near, self.columns[i] + 0.08, 0.0)
        self.bus = self.box('m1', x, bus_far, x + self.width, bus_near)
        if tap:
            # tap diffusion kept 0.5 from the device's own
            low, high = sorted((self.ly(bus_far + 0.12), self.ly(bus_near - 0.20)))
            place_tap(tap, x + 0.1, low, x + self.width - 0.1, high)

        # drain columns up to the strap
        self.strap = None
        if strap and fingers > 0:
            low, high = 0.15, finger - 0.15
            if finger < 1.5:
                low, high = finger / 2 - 0.25, finger / 2 + 0.25
            if band:
                low, high = band
            drains = self.columns[1::2]
            for column in drains:
                box = self.box('m1', column - 0.105, low, column + 0.105, high)
                cut_array('v1', box.left, box.bottom, box.right, box.top)
            self.strap = self.box('m2', drains[0] - 0.105, low, drains[-1] + 0.105, high)

        # poly bar, contacts and the gate strap
        centres = [x + 0.34 + length / 2 + i * self.pitch for i in range(fingers)]
        self.box('poly', min(centres[0] - 0.15, x + 0.34), finger + 0.10,
                 max(centres[-1] + 0.15, centres[-1] + length / 2), finger + 0.70)
        for centre in centres:
            self.box('cont', centre - 0.08, finger + 0.37, centre + 0.08, finger + 0.53)
        self.gate = self.box('m1', x, finger + 0.28, x + self.width, finger + 0.62)

    def ly(self, local):
        return self.y + (self.finger - local if self.flip else local)

    def box(self, layer, x1, y1, x2, y2):
        return rect(layer, x1, self.ly(y1), x2, self.ly(y2))


def place_tap(kind, x1, y1, x2, y2):
    params = {'w': '%gu' % round(snap(x2 - x1), 3), 'l': '%gu' % round(snap(y2 - y1), 3)}
    pcell(kind, params, x1, y1)
    rect('m1', x1 + 0.08, y1 + 0.16, x2 - 0.08, y2 - 0.16)


class Resistor:
    # upright: body from (x, y) upwards, heads below and above
    # across: body from (x, y) rightwards, heads left and right
    def __init__(self, width, length, x, y, across=False):
        params = {'w': '%gu' % width, 'l': '%gu' % length, 'b': '0'}
        if across:
            pcell('rppd', params, x + length, y, rotate=True)
            self.heads = [db.DBox(x - 0.43, y + 0.02, x - 0.13, y + width - 0.02),
                          db.DBox(x + length + 0.13, y + 0.02, x + length + 0.43, y + width - 0.02)]
        else:
            pcell('rppd', params, x, y)
            self.heads = [db.DBox(x + 0.02, y - 0.43, x + width - 0.02, y - 0.13),
                          db.DBox(x + 0.02, y + length + 0.13, x + width - 0.02, y + length + 0.43)]


def capacitor(side, x, y):
    # MIM from (x, y), Metal5 bottom plate 0.6 larger all round
    pcell('cmim', {'w': '%gu' % side, 'l': '%gu' % side}, x, y)


# core rows: main devices end at the bias channel, replicas start after it
# The straps of the 4 um rows and of MSRC cover only the middle 0.8 um of the fingers, with
# drain pads no wider than Via1 needs. Strap over the other terminal's columns is wiring
# capacitance on tail, casc, stage1 and out. The tail straps are tied every 4 um, so no
# segment of them carries much current.
BAND = (1.6, 2.4)
CHANNEL, REPLICA = 64.0, 70.0
BASE = 38.0
TAIL_B = BASE + 1.5
TAIL_A = BASE + 7.5
FOLLOW = BASE + 15.1
INPUT = BASE + 21.9
SINK = BASE + 28.7


def row(specs, start, y, rightward, **common):
    # specs: (name, kind, finger, length, fingers, options); gap 0.6 unless options give one
    placed = {}
    x = start
    for name, kind, finger, length, fingers, options in specs:
        width = fingers * (length + 0.38) + 0.30
        gap = options.pop('gap', 0.6)
        if not rightward:
            x -= width
        args = dict(common)
        args.update(options)
        placed[name] = Mos(kind, finger, length, fingers, x, y, **args)
        x = x + width + gap if rightward else x - gap
    return placed


dev = {}
dev.update(row([('MTAIL_B', 'nmos', 4, 0.26, 50, {})], CHANNEL - 0.5, TAIL_B, False, tap='ptap1',
               band=BAND))
dev.update(row([('MTAIL_RB', 'nmos', 4, 0.26, 12, {})], REPLICA, TAIL_B, True, tap='ptap1', band=BAND))
dev.update(row([('MTAIL_A', 'nmos', 4, 0.26, 50, {})], CHANNEL - 0.5, TAIL_A, False, tap='ptap1',
               flip=True, band=BAND))
dev.update(row([('MTAIL_RA', 'nmos', 4, 0.26, 13, {})], REPLICA, TAIL_A, True, tap='ptap1',
               flip=True, band=BAND))
dev.update(row([('MCD', 'nmos', 4, 0.13, 64, {}), ('MCG', 'nmos', 4, 0.13, 32, {})],
               CHANNEL - 0.5, FOLLOW, False, band=BAND))
dev.update(row([('MCD_R', 'nmos', 4, 0.13, 16, {}), ('MCG_R', 'nmos', 4, 0.13, 8, {})],
               REPLICA, FOLLOW, True, band=BAND))
dev.update(row([('MCAS', 'nmos', 4, 0.13, 24, {'gap': 2.0}),
                ('MIN', 'nmos', 4, 0.13, 60, {'tap': 'ptap1'})], CHANNEL - 0.5, INPUT, False,
               band=BAND))
dev.update(row([('MCAS_R', 'nmos', 4, 0.13, 6, {'gap': 2.0}),
                ('MIN_R', 'nmos', 4, 0.13, 15, {'tap': 'ptap1'})], REPLICA, INPUT, True,
               band=BAND))
dev.update(row([('MSINK', 'nmos', 1, 1.0, 20, {})], CHANNEL - 0.5, SINK, False, tap='ptap1'))
dev.update(row([('MSINK_R', 'nmos', 1, 1.0, 5, {})], REPLICA, SINK, True, tap='ptap1'))

# level shifters beside the feedback resistors
dev['MSHIFT'] = Mos('nmos', 2, 0.13, 4, 28.0, 71.0)
dev['MSHIFT_R'] = Mos('nmos', 2, 0.13, 1, 78.0, 71.0)

# decaps and bias mirrors below the core
DECAP_A, DECAP_B, BIAS = 1.5, 14.3, 27.1
dev['MDEC_IB'] = Mos('nmos', 10, 3.0, 20, 1.0, DECAP_A, tap='ptap1', strap=False)
dev['MDEC_SINK'] = Mos('nmos', 10, 3.0, 3, 69.5, DECAP_A, tap='ptap1', strap=False)
dev['MDEC_CAS'] = Mos('nmos', 10, 3.0, 10, 1.0, DECAP_B, tap='ptap1', strap=False)
dev['MDEC_CG'] = Mos('nmos', 10, 3.0, 10, 35.7, DECAP_B, tap='ptap1', strap=False)
dev.update(row([('MREF', 'nmos', 4, 0.26, 2, {}), ('MPREF', 'nmos', 4, 0.26, 2, {}),
                ('MCGBIAS', 'nmos', 4, 0.26, 2, {}), ('MDSINK', 'nmos', 1, 1.0, 2, {})],
               44.0, BIAS, True, tap='ptap1'))
dev['MDCAS'] = Mos('nmos', 2.4, 0.13, 1, 56.0, BIAS)

# PMOS block: one well, sources on the ntap ring
PMOS_A, PMOS_B = 82.2, 88.2
dev.update(row([('MSRC', 'pmos', 4, 0.26, 24, {'gap': 6.0, 'band': BAND}),
                ('MPDIODE', 'pmos', 4, 0.26, 2, {}), ('MPCAS', 'pmos', 4, 0.26, 2, {}),
                ('MPSINK', 'pmos', 4, 0.26, 2, {'gap': 6.0}),
                ('MSRC_R', 'pmos', 4, 0.26, 6, {'band': BAND})], 24.0, PMOS_A, True, bus=1.4))
dev['MDEC_PB'] = Mos('pmos', 10, 3.0, 10, 27.0, PMOS_B, flip=True, bus=1.4, strap=False)
WELL = db.DBox(21.5, PMOS_A - 2.08, 64.24, PMOS_B + 10 + 2.1)
rect('nwell', WELL.left, WELL.bottom, WELL.right, WELL.top)
rect('psd', 23.82, PMOS_A - 0.3, 61.92, PMOS_A + 4.3)
place_tap('ntap1', 22.0, PMOS_A - 1.58, 63.74, PMOS_A - 0.5)
place_tap('ntap1', 22.0, PMOS_B + 10.5, 63.74, PMOS_B + 11.58)
place_tap('ntap1', 22.0, PMOS_A - 0.2, 23.0, PMOS_B + 10.2)
place_tap('ntap1', 62.74, PMOS_A - 0.2, 63.74, PMOS_B + 10.2)

# passives
res = {
    'R2': Resistor(8, 16.96, 4.0, 40.0, across=True),
    'R1': Resistor(8, 8.35, 52.0, 70.0),
    'R1_R': Resistor(2, 8.35, 70.0, 70.0),
    'R2_R': Resistor(2, 16.96, 86.5, 39.0),
    'RF': Resistor(4, 8.65, 17.0, 67.5),
    'RSHIFT': Resistor(4, 5.27, 22.5, 67.5),
    'RF_R': Resistor(1, 8.65, 80.5, 67.5),
    'RSHIFT_R': Resistor(1, 5.27, 82.5, 67.5),
    'RLP': Resistor(1, 30.5, 90.5, 24.5),
    'RCAS': Resistor(1, 22.81, 3.0, 33.0, across=True),
    'RCG': Resistor(1, 24.35, 3.0, 35.5, across=True),
}
capacitor(8.8, 5.0, 67.2)
capacitor(4.4, 87.0, 72.0)
capacitor(12, 72.0, 86.5)
capacitor(32.25, 1.6, 1.6)
# CLP_A's bottom plate 0.65 from CLP_B's: both are wider than 10 um and face each other over
# 18 um, where Metal5 needs 0.6 (M5.f)
capacitor(17.1, 35.7, 1.6)

# ptap rings around the input pairs (the row buses close them below, the sink rows above)
place_tap('ptap1', 16.5, 58.52, 17.56, 64.9)
place_tap('ptap1', 49.46, 58.52, 50.46, 64.9)
place_tap('ptap1', 16.5, 65.32, 35.0, 66.28)
place_tap('ptap1', 73.86, 58.52, 74.86, 64.9)
place_tap('ptap1', 83.81, 58.52, 84.81, 64.9)
place_tap('ptap1', 77.7, 65.32, 84.81, 66.28)



# bias channel: one Metal3 line each, between the main and the replica devices
LINE = {'ib': 64.3, 'vcas': 65.4, 'vcg': 66.5, 'vsink': 67.6, 'pbias': 68.7}
SPAN = {'ib': (11.7, 45.1), 'vcas': (24.5, 84.7), 'vcg': (24.5, 57.8), 'vsink': (11.7, 85.8),
        'pbias': (34.4, 86.9)}
for net, centre in LINE.items():
    rect('m3', centre - 0.25, SPAN[net][0], centre + 0.25, SPAN[net][1])

# ib: reference diode, mirror gates, tail gates, decap
d = dev['MREF']
rect('m2', d.strap.left - 0.05, d.strap.bottom, d.strap.right + 0.05, d.gate.top)
via('m1', 'm2', d.strap.left - 0.05, d.gate.bottom, d.strap.right + 0.05, d.gate.top)
rect('m1', 44.0, 31.38, LINE['ib'] + 0.25, 31.72)
via('m1', 'm3', LINE['ib'] - 0.25, 31.38, LINE['ib'] + 0.25, 31.72)
rect('m1', 63.5, 43.78, 70.0, 45.22)
via('m1', 'm3', LINE['ib'] - 0.25, 44.0, LINE['ib'] + 0.25, 45.0)
via('m1', 'm3', LINE['ib'] - 0.25, 11.78, LINE['ib'] + 0.25, 12.12)

# pbias: mirror drain, PMOS gates and decap, diode
d = dev['MPREF']
rect('m2', d.strap.left - 0.05, d.strap.bottom, d.strap.right + 0.05, 34.8)
rect('m2', d.strap.left - 0.05, 34.4, LINE['pbias'] + 0.25, 34.8)
via('m2', 'm3', LINE['pbias'] - 0.25, 34.4, LINE['pbias'] + 0.25, 34.8)
rect('m1', 27.0, 86.48, 61.1, 87.92)
d = dev['MPDIODE']
rect('m2', 46.2, d.strap.bottom, 46.7, 86.82)
via('m1', 'm2', 46.2, 86.48, 46.7, 86.82)
via('m1', 'm2', 60.8, 86.48, 61.3, 86.82)
rect('m2', 60.8, 86.4, LINE['pbias'] + 0.25, 86.9)
via('m2', 'm3', LINE['pbias'] - 0.25, 86.4, LINE['pbias'] + 0.25, 86.9)

# vcg: bias drain, RCG, follower gates, decap
d = dev['MCGBIAS']
rect('m2', d.strap.left - 0.05, d.strap.bottom, d.strap.right + 0.05, 34.0)
rect('m2', d.strap.left - 0.05, 33.6, LINE['vcg'] + 0.25, 34.0)
via('m2', 'm3', LINE['vcg'] - 0.25, 33.6, LINE['vcg'] + 0.25, 34.0)
head = res['RCG'].heads[1]
via('m1', 'm4', head.left - 0.1, 35.7, head.right + 0.22, 36.3)
rect('m4', head.left - 0.1, 35.7, LINE['vcg'] + 0.25, 36.3)
via('m3', 'm4', LINE['vcg'] - 0.25, 35.7, LINE['vcg'] + 0.25, 36.3)
rect('m2', 29.3, 57.3, 83.3, 57.8)
via('m1', 'm2', 29.3, 57.38, 29.8, 57.72)
via('m1', 'm2', 82.8, 57.38, 83.3, 57.72)
via('m2', 'm3', LINE['vcg'] - 0.25, 57.3, LINE['vcg'] + 0.25, 57.8)
via('m1', 'm3', LINE['vcg'] - 0.25, 24.58, LINE['vcg'] + 0.25, 24.92)

# vcas: PMOS source, diode, cascode gates, decap
d = dev['MDCAS']
rect('m2', d.strap.left - 0.05, d.strap.bottom, d.strap.right + 0.05, 32.4)
via('m1', 'm2', d.strap.left - 0.05, d.gate.bottom, d.strap.right + 0.05, d.gate.top)
rect('m2', d.strap.left - 0.05, 32.0, LINE['vcas'] + 0.25, 32.4)
via('m2', 'm3', LINE['vcas'] - 0.25, 32.0, LINE['vcas'] + 0.25, 32.4)
rect('m1', 63.5, 64.18, 70.0, 64.52)
via('m1', 'm3', LINE['vcas'] - 0.25, 64.18, LINE['vcas'] + 0.25, 64.52)
via('m2', 'm4', 48.43, 84.2, 48.83, 84.7)
rect('m4', 48.43, 84.2, LINE['vcas'] + 0.25, 84.7)
via('m3', 'm4', LINE['vcas'] - 0.25, 84.2, LINE['vcas'] + 0.25, 84.7)
via('m1', 'm2', 34.4, 24.58, 34.9, 24.92)
rect('m2', 34.4, 24.5, LINE['vcas'] + 0.25, 25.0)
via('m2', 'm3', LINE['vcas'] - 0.25, 24.5, LINE['vcas'] + 0.25, 25.0)

# vsink: PMOS source, diode, sink gates, decap
d = dev['MDSINK']
rect('m2', d.strap.left - 0.05, d.strap.bottom, d.strap.right + 0.05, 33.2)
via('m1', 'm2', d.strap.left - 0.05, d.gate.bottom, d.strap.right + 0.05, d.gate.top)
rect('m2', d.strap.left - 0.05, 32.8, LINE['vsink'] + 0.25, 33.2)
via('m2', 'm3', LINE['vsink'] - 0.25, 32.8, LINE['vsink'] + 0.25, 33.2)
rect('m1', 63.5, 67.98, 70.0, 68.32)
via('m1', 'm3', LINE['vsink'] - 0.25, 67.98, LINE['vsink'] + 0.25, 68.32)
via('m2', 'm4', 50.61, 85.3, 51.01, 85.8)
rect('m4', 50.61, 85.3, LINE['vsink'] + 0.25, 85.8)
via('m3', 'm4', LINE['vsink'] - 0.25, 85.3, LINE['vsink'] + 0.25, 85.8)
via('m1', 'm2', 69.8, 11.78, 70.3, 12.12)
rect('m2', LINE['vsink'] - 0.25, 11.7, 70.3, 12.2)
via('m2', 'm3', LINE['vsink'] - 0.25, 11.7, LINE['vsink'] + 0.25, 12.2)

# cas_src: cascode bias diode to RCAS
via('m1', 'm4', 56.0, 25.8, 56.81, 26.6)
rect('m4', 25.8, 25.9, 56.81, 26.5)
head = res['RCAS'].heads[1]
rect('m4', 25.8, 25.9, 26.4, head.top)
via('m1', 'm4', head.left - 0.14, head.bottom, head.right + 0.16, head.top)

# tail: three straps tied by Metal3 columns
def strap_span(name):
    strap = dev[name].strap
    return strap.bottom, strap.top


def join_straps(left, right):
    rect('m2', dev[left].strap.right - 0.3, dev[left].strap.bottom, dev[right].strap.left + 0.3,
         dev[left].strap.top)


TIES = [strap_span(name) for name in ('MTAIL_B', 'MTAIL_A', 'MCD')]
join_straps('MCG', 'MCD')
join_straps('MCD_R', 'MCG_R')
for x in (37.0, 41.0, 45.0, 49.0, 53.0, 57.0, 61.0, 71.0, 74.0):
    rect('m3', x - 0.4, TIES[0][0], x + 0.4, TIES[2][1])
    for low, high in TIES:
        via('m2', 'm3', x - 0.4, low, x + 0.4, high)

# casc: input pair drain to cascode source
join_straps('MIN', 'MCAS')
join_straps('MCAS_R', 'MIN_R')

# stage1: cascode drain, follower gate, R1
rect('m1', 51.0, 57.38, 63.5, 59.6)
rect('m3', 53.0, 58.5, 55.0, 69.87)
via('m1', 'm3', 53.0, 58.5, 55.0, 59.5)
via('m1', 'm3', 53.0, 69.27, 55.0, 69.87)
rect('m1', 70.0, 57.38, 73.36, 59.6)
rect('m3', 70.6, 58.5, 71.4, 69.87)
via('m1', 'm3', 70.6, 58.5, 71.4, 59.5)
via('m1', 'm3', 70.6, 69.27, 71.4, 69.87)

# vdd: ring, R1 and R1_R, follower drains, R2, RCG and the CLP_A bottom plate
rect('m1', 52.02, 78.48, 59.98, 80.9)
via('m1', 'm2', 30.6, 51.7, 63.4, 52.7)
for x1, x2 in ((22.08, 22.92), (62.82, 63.66)):
    rect('m1', x1, 81.4, x2, 82.3)
    rect('m1', x1, 98.1, x2, 98.9)
rect('m1', 59.98, 78.48, 76.8, 79.2)
for x in (32.9, 34.5):
    rect('m3', x - 0.5, 51.8, x + 0.5, 81.6)
    via('m2', 'm3', x - 0.5, 51.8, x + 0.5, 52.6)
    via('m1', 'm3', x - 0.5, 80.8, x + 0.5, 81.6)
rect('m3', 76.0, 38.2, 76.8, 79.2)
via('m1', 'm3', 76.0, 51.8, 76.8, 52.6)
via('m1', 'm3', 76.0, 78.48, 76.8, 79.2)
via('m3', 'm4', 76.0, 38.2, 76.8, 38.9)
rect('m4', 76.0, 38.2, 88.48, 38.9)
head = res['R2_R'].heads[0]
via('m1', 'm4', head.left, 38.2, head.right, 38.9)
rect('m1', 2.57, 35.52, 3.87, 47.98)
rect('m1', 0.8, 35.52, 2.87, 36.48)
via('m1', 'm3', 0.8, 35.52, 2.0, 36.48)
rect('m3', 0.8, 35.52, 2.0, 81.8)
via('m3', 'm4', 0.8, 80.6, 2.0, 81.8)
rect('m4', 0.8, 80.6, 23.0, 81.8)
via('m1', 'm4', 22.0, 80.6, 23.0, 81.8)
rect('m3', 34.0, 8.0, 35.0, 51.8)
rect('m3', 34.0, 8.0, 37.4, 10.0)
via('m3', 'm5', 35.4, 8.0, 37.4, 10.0)

# vss: main and replica columns, decap and bias buses, capacitor plates
rect('m3', 29.8, 0.3, 31.8, 65.9)
for low, high in ((0.3, 0.9), (13.1, 13.7), (25.9, 26.5), (38.3, 38.9), (50.1, 50.7), (58.7, 59.3),
                  (65.5, 66.1)):
    via('m1', 'm3', 29.8, low, 31.8, high)
via('m3', 'm5', 29.8, 19.6, 31.8, 20.6)
rect('m1', 31.2, 25.6, 44.6, 26.8)
rect('m1', 44.0, 25.6, 53.6, 26.8)
rect('m1', 68.9, 0.0, 69.5, 1.2)
rect('m1', 35.0, 12.8, 35.8, 14.0)
rect('m1', 34.8, 65.48, 35.7, 66.12)
head = res['RCAS'].heads[0]
rect('m1', 1.9, head.bottom, head.right, head.top)
via('m1', 'm5', 1.9, 33.05, 2.87, 33.95)
rect('m1', 77.98, 38.0, 80.6, 39.2)
rect('m1', 78.62, 49.8, 80.6, 51.0)
rect('m1', 77.2, 65.2, 80.6, 66.4)
rect('m3', 79.2, 0.3, 80.6, 87.0)
for low, high in ((0.3, 0.9), (38.3, 38.9), (50.1, 50.7), (58.7, 59.3), (65.5, 66.1)):
    via('m1', 'm3', 79.2, low, 80.6, high)
via('m3', 'm5', 79.3, 86.2, 80.5, 87.0)

# in: MIN gate, RF, CF top plate
via('m1', 'm2', 18.2, 64.18, 18.7, 64.52)
rect('m2', 16.1, 64.1, 18.7, 64.6)
rect('m2', 16.1, 64.1, 16.7, 71.1)
head = res['RF'].heads[0]
via('m1', 'm2', 17.3, head.bottom, 17.9, head.top)
rect('m2', 16.1, 66.97, 17.9, 67.47)
rect('tm1', 13.0, 70.0, 17.0, 71.64)
via('m5', 'tm1', 15.36, 70.0, 17.0, 71.64)
via('m2', 'm5', 16.1, 70.5, 16.7, 71.1)

# out: follower drain, R2, feedback network, MSRC drain, CF bottom plate
head = res['R2'].heads[1]
rect('m1', head.left, head.bottom, 21.9, 52.8)
rect('m1', 21.39, 51.6, 21.9, 52.8)
rect('m3', 14.0, 51.8, 15.0, 67.8)
via('m1', 'm3', 14.0, 51.8, 15.0, 52.6)
via('m3', 'm5', 13.6, 67.0, 14.4, 67.8)
rect('m3', 13.6, 67.0, 15.0, 67.8)
rect('m5', 14.0, 66.6, 30.0, 67.6)
rect('m5', 28.4, 66.6, 30.0, 72.85)
via('m1', 'm5', 23.0, 66.9, 24.2, 67.5)
d = dev['MSHIFT']
via('m2', 'm5', 28.6, 71.3, 29.7, 72.7)
rect('m2', d.strap.left, d.strap.bottom, d.strap.right, d.gate.top)
via('m1', 'm2', d.strap.left, d.gate.bottom, d.strap.right, d.gate.top)
rect('m3', 26.8, 66.7, 27.6, 84.4)
via('m3', 'm5', 26.8, 66.7, 27.6, 67.5)
via('m2', 'm3', 26.8, 83.6, 27.6, 84.4)

# tap: RF, RSHIFT, MSHIFT source, MSINK drain
rect('m1', 25.6, 72.9, 26.48, 76.58)
rect('m1', 17.02, 76.28, 26.48, 76.58)
rect('m1', 26.48, 72.9, 26.8, 73.2)
rect('m1', 26.8, 69.5, 27.5, 73.2)
rect('m1', 26.8, 69.5, 28.1, 70.7)
via('m1', 'm2', 29.5, 69.6, 30.1, 70.4)
rect('m2', 29.5, 69.6, 37.8, 70.4)
rect('m2', 36.98, 66.95, 37.8, 70.4)

# replica: in_r on the capacitor plates, MIN_R gate and RF_R
rect('tm1', 87.5, 76.0, 89.14, 91.64)
rect('tm1', 83.3, 90.0, 89.14, 91.64)
rect('tm1', 77.0, 83.3, 78.64, 87.2)
via('m5', 'tm1', 77.0, 83.3, 78.64, 84.94)
via('m2', 'm5', 77.5, 83.8, 78.1, 84.4)
rect('m2', 77.5, 83.8, 84.4, 84.4)
rect('m2', 83.8, 64.1, 84.4, 84.4)
via('m1', 'm2', 82.8, 64.18, 83.3, 64.52)
rect('m2', 82.8, 64.1, 84.4, 64.6)
via('m1', 'm2', 80.7, 76.28, 81.3, 76.58)
rect('m2', 80.7, 76.2, 84.4, 76.8)

# replica: out_r
rect('m1', 84.0, 51.6, 84.6, 56.39)
rect('m1', 83.44, 51.6, 84.6, 52.8)
rect('m1', 84.0, 56.09, 91.48, 56.39)
rect('m1', 90.52, 55.13, 91.48, 56.39)
via('m1', 'm3', 85.0, 55.9, 85.6, 56.5)
rect('m3', 85.0, 55.9, 85.6, 83.2)
rect('m1', 83.48, 72.9, 85.6, 73.2)
via('m1', 'm3', 85.0, 72.6, 85.6, 73.2)
rect('m3', 85.0, 73.6, 87.4, 74.4)
via('m3', 'm5', 86.6, 73.6, 87.4, 74.4)
d = dev['MSHIFT_R']
via('m3', 'm4', 85.0, 71.4, 85.6, 72.0)
rect('m4', 78.35, 71.4, 85.6, 72.0)
via('m2', 'm4', 78.4, 71.4, 78.9, 72.0)
rect('m2', 78.45, d.strap.bottom, 78.85, d.gate.top)
via('m1', 'm2', 78.45, d.gate.bottom, 78.85, d.gate.top)
via('m3', 'm4', 85.0, 82.6, 85.6, 83.2)
rect('m4', 59.4, 82.6, 85.6, 83.2)
via('m2', 'm4', 59.4, 82.6, 60.0, 83.2)
rect('m2', 59.4, 82.6, 60.0, dev['MSRC_R'].strap.bottom)

# replica: tap_r
rect('m1', 79.2, 67.07, 83.48, 67.37)
rect('m1', 79.2, 67.07, 79.7, 70.7)
rect('m1', 78.81, 69.5, 79.7, 70.7)
rect('m2', 76.6, 66.95, 77.2, 70.4)
rect('m2', 76.6, 69.8, 79.2, 70.4)
via('m1', 'm2', 78.6, 69.8, 79.2, 70.4)

# ref: RLP to the top plates of CLP_B and CLP_A
rect('tm1', 33.0, 8.0, 36.5, 9.64)
rect('tm1', 51.0, 17.08, 55.64, 18.72)
rect('tm1', 54.0, 17.08, 55.64, 21.04)
via('m5', 'tm1', 54.0, 19.4, 55.64, 21.04)
via('m4', 'm5', 54.4, 19.8, 55.2, 20.6)
rect('m4', 54.4, 19.8, 91.4, 20.6)
rect('m4', 90.6, 19.8, 91.4, 24.6)
via('m1', 'm4', 90.6, 23.9, 91.4, 24.5)

# ports
label('m2', 'in', 16.4, 69.0)
label('m3', 'out', 27.2, 76.0)
label('m4', 'ref', 60.0, 20.2)
label('m3', 'ib', LINE['ib'], 20.0)
label('m1', 'vdd', 40.0, 99.2)
label('m1', 'vss', 10.0, 0.6)

if __name__ == '__main__':
    layout.write(sys.argv[1] if len(sys.argv) > 1 else 'build/gds/tia.gds')
