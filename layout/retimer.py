#!/usr/bin/env python3
# Layout of the retimer (ip/retimer.sp) on sky130A, drawn with klayout.db.

import argparse
import pathlib
import time

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / 'build' / 'layout'

LAYER = {
    'nwell': (64, 20), 'diff': (65, 20), 'tap': (65, 44), 'poly': (66, 20),
    'licon': (66, 44), 'npc': (95, 20), 'nsdm': (93, 44), 'psdm': (94, 20),
    'li': (67, 20), 'mcon': (67, 44), 'met1': (68, 20), 'via1': (68, 44),
    'met2': (69, 20), 'via2': (69, 44), 'met3': (70, 20), 'via3': (70, 44),
    'met4': (71, 20),
    'met1.label': (68, 5), 'met1.pin': (68, 16),
    'met3.label': (70, 5), 'met3.pin': (70, 16),
}
# leaf template (um): columns alternate diffusion contacts and gates
PITCH = 0.36
HEIGHT = 5.0
N_BOTTOM, P_TOP = 0.42, 4.58
PAD_N, PAD_P = 1.70, 2.24
TRACKS = [0.55, 0.95, 1.35, 1.75, 2.15, 2.55, 2.95, 3.35, 3.75, 4.15]
LOW_TRACKS = 4

# top level: met3 rows of tracks, met2 drops, met4 risers
TOP_TRACK0, TOP_PITCH = -0.09, 0.64


def column(i):
    return PITCH * (i + 1)


class Sheet:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.index = {name: self.layout.layer(*gds) for name, gds in LAYER.items()}


class Drawn:
    """A cell; net names a routing shape's net, for the reader."""

    def __init__(self, sheet, name):
        self.sheet = sheet
        self.cell = sheet.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2, net=None):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.sheet.index[layer]).insert(box)

    def square(self, layer, x, y, size, net=None):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def label(self, layer, text, x, y, pin_box=None):
        self.cell.shapes(self.sheet.index[layer + '.label']).insert(db.DText(text, x, y))
        if pin_box:
            self.cell.shapes(self.sheet.index[layer + '.pin']).insert(db.DBox(*pin_box))
            self.cell.shapes(self.sheet.index[layer + '.pin']).insert(db.DText(text, x, y))


# contacts and vias

def licon(drawn, x, y):
    drawn.square('licon', x, y, 0.17)


def mcon(drawn, x, y, net):
    drawn.square('mcon', x, y, 0.17, net)


def via1(drawn, x, y, net):
    drawn.square('via1', x, y, 0.15, net)
    drawn.box('met1', x - 0.16, y - 0.13, x + 0.16, y + 0.13, net)
    drawn.box('met2', x - 0.15, y - 0.16, x + 0.15, y + 0.16, net)


def via2(drawn, x, y, net):
    drawn.square('via2', x, y, 0.2, net)
    drawn.box('met2', x - 0.15, y - 0.185, x + 0.15, y + 0.185, net)
    drawn.box('met3', x - 0.2, y - 0.17, x + 0.2, y + 0.17, net)


def via3(drawn, x, y, net):
    drawn.square('via3', x, y, 0.2, net)
    drawn.box('met3', x - 0.2, y - 0.17, x + 0.2, y + 0.17, net)
    drawn.box('met4', x - 0.17, y - 0.2, x + 0.17, y + 0.2, net)


def contact_stack(bottom, top):
    """Centres of the 0.17 um contacts that fit in a diffusion from bottom to top."""
    count = max(1, int((top - bottom - 0.12 + 0.17) / 0.34 + 1e-6))
    first = (bottom + top) / 2 - (count * 0.34 - 0.17) / 2 + 0.085
    return [round(first + 0.34 * k, 3) for k in range(count)]


# leaf cells

def parse(tokens):
    slots = []
    for i, token in enumerate(tokens.split()):
        if i % 2 == 0:
            slots.append((token, None))
        elif token == '-':
            slots.append(('-', None))
        else:
            net, width = token.split(':')
            slots.append((net, float(width)))
    return slots


class Leaf:
    """One subcircuit drawn on the column template.

    n and p give the nmos and pmos columns from left to right, diffusion and
    gate in turn: a net, '-' for none, '*' for a shared diffusion without a
    contact, 'net:w' for a gate of width w. Nets run on the met1 tracks
    listed, the first one holding the pin. Where the n and p gates of a
    column differ, the nmos pad reaches only the lower four tracks and the
    pmos pad only the upper six, so such a net gets a track of each kind,
    joined by a met2 jumper.
    """

    def __init__(self, name, ports, n, p, tracks, pins, jumps=None):
        self.name, self.ports = name, ports.split()
        self.n, self.p = parse(n), parse(p)
        self.tracks, self.pins, self.jumps = tracks, pins, jumps or {}
        size = max(len(self.n), len(self.p))
        self.n += [('-', None)] * (size - len(self.n))
        self.p += [('-', None)] * (size - len(self.p))
        self.count = size
        self.width = PITCH * (size + 1)

    def draw(self, sheet, labels=False):
        cell = Drawn(sheet, self.name)
        self.pin_points = {}
        terminals = []
        for side, slots in (('n', self.n), ('p', self.p)):
            terminals += self.diffusion(cell, side, slots)
        terminals += self.gates(cell)
        self.connect(cell, terminals)
        self.wells(cell)
        if labels:
            for port, (x, y) in self.pin_points.items():
                cell.label('met1', port, x, y, (x - 0.16, y - 0.13, x + 0.16, y + 0.13))
            cell.label('met1', 'vss', self.width / 2, 0, (0, -0.24, self.width, 0.24))
            cell.label('met1', 'vdd', self.width / 2, HEIGHT,
                       (0, HEIGHT - 0.24, self.width, HEIGHT + 0.24))
        self.cell = cell
        return cell

    def diffusion(self, cell, side, slots):
        terminals = []
        for i, (net, width) in enumerate(slots):
            if net == '-':
                continue
            x = column(i)
            if i % 2:
                assert slots[i - 1][0] != '-' and slots[i + 1][0] != '-', (self.name, side, i)
                bottom, top = self.span(side, width)
                cell.box('diff', x - 0.215, bottom, x + 0.215, top)
                continue
            widths = [slots[j][1] for j in (i - 1, i + 1) if 0 <= j < len(slots) and slots[j][1]]
            assert widths, (self.name, side, i)
            bottom, top = self.span(side, max(widths))
            cell.box('diff', x - 0.145, bottom, x + 0.145, top)
            if net == '*':
                continue
            stack = contact_stack(bottom, top)
            for y in stack:
                licon(cell, x, y)
            low, high = stack[0] - 0.165, stack[-1] + 0.165
            if net == ('vss' if side == 'n' else 'vdd'):
                rail = 0 if side == 'n' else HEIGHT
                cell.box('li', x - 0.085, min(low, rail), x + 0.085, max(high, rail), net)
            else:
                cell.box('li', x - 0.085, low, x + 0.085, high, net)
                terminals.append((net, 'sd', i, low, high))
        return terminals

    def span(self, side, width):
        return (N_BOTTOM, N_BOTTOM + width) if side == 'n' else (P_TOP - width, P_TOP)

    def gates(self, cell):
        terminals = []
        for i in range(1, self.count, 2):
            x = column(i)
            n_net, p_net = self.n[i][0], self.p[i][0]
            if n_net == '-' and p_net == '-':
                continue
            if n_net == p_net:
                cell.box('poly', x - 0.075, N_BOTTOM - 0.13, x + 0.075, P_TOP + 0.13)
                pads = [(n_net, PAD_N, 'free')]
            else:
                pads = []
                split = n_net != '-' and p_net != '-'
                if n_net != '-':
                    cell.box('poly', x - 0.075, N_BOTTOM - 0.13, x + 0.075, PAD_N + 0.165)
                    pads.append((n_net, PAD_N, 'low' if split else 'free'))
                if p_net != '-':
                    cell.box('poly', x - 0.075, PAD_P - 0.165, x + 0.075, P_TOP + 0.13)
                    pads.append((p_net, PAD_P, 'high' if split else 'free'))
            for net, y, kind in pads:
                cell.box('poly', x - 0.135, y - 0.165, x + 0.135, y + 0.165)
                licon(cell, x, y)
                cell.box('li', x - 0.085, y - 0.175, x + 0.085, y + 0.175, net)
                terminals.append((net, kind, i, y - 0.175, y + 0.175))
        return terminals

    def connect(self, cell, terminals):
        # n and p contacts of one net in one column become a single strap
        joined = []
        for net, kind, i, low, high in terminals:
            twin = [t for t in joined if t[0] == net and t[1] == 'sd' and t[2] == i]
            if kind == 'sd' and twin:
                joined.remove(twin[0])
                low, high = min(low, twin[0][3]), max(high, twin[0][4])
                cell.box('li', column(i) - 0.085, low, column(i) + 0.085, high, net)
            joined.append((net, kind, i, low, high))

        reach = {}
        for net, kind, i, low, high in joined:
            x = column(i)
            choices = self.tracks.get(net, [])
            if kind == 'low':
                choices = [t for t in choices if t < LOW_TRACKS]
            elif kind == 'high':
                choices = [t for t in choices if t >= LOW_TRACKS]
            if not choices:
                assert len([t for t in joined if t[0] == net]) == 1 and net not in self.pins, \
                    (self.name, net, kind, i)
                continue
            track = min(choices, key=lambda t: (max(0, low - TRACKS[t], TRACKS[t] - high), t))
            y = TRACKS[track]
            cell.box('li', x - 0.085, min(low, y - 0.085), x + 0.085, max(high, y + 0.085), net)
            mcon(cell, x, y, net)
            reach.setdefault((net, track), []).append(x)

        for net, column_index in self.jumps.items():
            x = column(column_index)
            ys = [TRACKS[t] for t in self.tracks[net]]
            for t in self.tracks[net]:
                via1(cell, x, TRACKS[t], net)
                reach.setdefault((net, t), []).append(x)
            cell.box('met2', x - 0.15, min(ys) - 0.16, x + 0.15, max(ys) + 0.16, net)

        for port, column_index in self.pins.items():
            x, y = column(column_index), TRACKS[self.tracks[port][0]]
            cell.box('met1', x - 0.16, y - 0.13, x + 0.16, y + 0.13, port)
            reach.setdefault((port, self.tracks[port][0]), []).append(x)
            self.pin_points[port] = (x, y)

        for (net, track), xs in reach.items():
            y = TRACKS[track]
            left, right = min(xs) - 0.145, max(xs) + 0.145
            if right - left < 0.37:
                left, right = (left + right) / 2 - 0.185, (left + right) / 2 + 0.185
            cell.box('met1', left, y - 0.115, right, y + 0.115, net)

    def wells(self, cell):
        width = self.width
        cell.box('met1', 0, -0.24, width, 0.24, 'vss')
        cell.box('met1', 0, HEIGHT - 0.24, width, HEIGHT + 0.24, 'vdd')
        for rail, net in ((0, 'vss'), (HEIGHT, 'vdd')):
            cell.box('tap', 0.18, rail - 0.145, width - 0.18, rail + 0.145)
            cell.box('li', 0.2, rail - 0.1, width - 0.2, rail + 0.1, net)
            for i in range(1, self.count - 1):
                licon(cell, column(i), rail)
            for i in range(0, self.count, 2):
                mcon(cell, column(i), rail, net)
        cell.box('psdm', 0, -0.28, width, 0.28)
        cell.box('nsdm', 0, 0.28, width, N_BOTTOM + 1.0 + 0.125)
        cell.box('psdm', 0, P_TOP - 2.0 - 0.125, width, HEIGHT - 0.28)
        cell.box('nsdm', 0, HEIGHT - 0.28, width, HEIGHT + 0.28)
        cell.box('npc', 0, PAD_N - 0.185, width, PAD_P + 0.185)
        cell.box('nwell', 0, 2.0, width, HEIGHT + 0.33)


LEAVES = [
    Leaf('retimer_inv', 'a y vdd vss',
         n='vss a:0.42 y', p='vdd a:0.84 y',
         tracks={'a': [3], 'y': [5]}, pins={'a': 0, 'y': 2}),
    Leaf('retimer_inv2', 'a y vdd vss',
         n='vss a:1 y', p='vdd a:2 y',
         tracks={'a': [3], 'y': [5]}, pins={'a': 0, 'y': 2}),
    Leaf('retimer_inv4', 'a y vdd vss',
         n='vss a:1 y a:1 vss', p='vdd a:2 y a:2 vdd',
         tracks={'a': [3], 'y': [5]}, pins={'a': 0, 'y': 2}),
    Leaf('retimer_inv12', 'a y vdd vss',
         n='vss a:1 y a:1 vss a:1 y a:1 vss a:1 y a:1 vss',
         p='vdd a:2 y a:2 vdd a:2 y a:2 vdd a:2 y a:2 vdd',
         tracks={'a': [3], 'y': [5]}, pins={'a': 0, 'y': 2}),
    Leaf('retimer_nand2', 'a b y vdd vss',
         n='y a:0.84 * b:0.84 vss', p='vdd a:0.84 y b:0.84 vdd',
         tracks={'a': [2], 'b': [3], 'y': [5]}, pins={'y': 0, 'a': 2, 'b': 4}),
    Leaf('retimer_maj', 'a b c y vdd vss',
         n='vss b:0.42 * a:0.42 y c:0.42 x2 a:0.42 vss b:0.42 x2',
         p='vdd b:0.84 * a:0.84 y c:0.84 y2 a:0.84 vdd b:0.84 y2',
         tracks={'x2': [0], 'b': [1], 'a': [2], 'c': [3], 'y': [5], 'y2': [9]},
         pins={'b': 1, 'a': 3, 'c': 5, 'y': 8}),
    Leaf('retimer_dff', 'd ck ckb rstb q vdd vss',
         n='d ckb:0.64 m ck:0.42 mf mb:0.42 vss rstb:0.84 * m:0.84 mb ck:0.84 s ckb:0.42 sf '
           'q:0.84 * rstb:0.84 vss s:0.84 q',
         p='d ck:0.64 m ckb:0.42 mf mb:0.84 vdd rstb:0.84 mb m:0.84 vdd q:0.84 sf rstb:0.84 vdd '
           's:1.68 q - mb ckb:0.84 s ck:0.42 sf',
         tracks={'d': [3], 'ck': [7, 1], 'ckb': [8, 0], 'rstb': [6], 'q': [4, 0], 's': [2, 9],
                 'sf': [3], 'm': [4], 'mb': [5]},
         pins={'d': 0, 'ck': 5, 'ckb': 7, 'rstb': 9, 'q': 15},
         jumps={'ck': 5, 'ckb': 7, 'q': 15, 's': 17}),
    Leaf('retimer_latch', 'd ck ckb rstb q vdd vss',
         n='d ck:0.64 l ckb:0.42 lf lb:0.42 vss rstb:0.84 * l:0.84 lb - vss lb:0.84 q',
         p='d ckb:0.64 l ck:0.42 lf lb:0.84 vdd rstb:0.84 lb l:0.84 vdd lb:1.68 q',
         tracks={'d': [3], 'ck': [7, 0], 'ckb': [8, 1], 'rstb': [6], 'q': [4], 'l': [2], 'lb': [3]},
         pins={'d': 0, 'ck': 2, 'ckb': 4, 'rstb': 7, 'q': 12},
         jumps={'ck': 2, 'ckb': 4}),
    Leaf('retimer_mdff', 'd0 d1 sel selb ck ckb rstb q vdd vss',
         n='d0 selb:0.84 x sel:0.84 d1 - x ckb:0.84 m ck:0.42 mf mb:0.42 vss rstb:0.84 * m:0.84 mb '
           'ck:0.84 s ckb:0.42 sf qi:0.84 * rstb:0.84 vss qi:1 qn - - - qi s:0.84 vss qn:1 q qn:1 vss',
         p='d0 sel:0.84 x selb:0.84 d1 - x ck:0.84 m ckb:0.42 mf mb:0.84 vdd rstb:0.84 mb m:0.84 vdd '
           'qi:0.84 sf rstb:0.84 vdd s:1.68 qi - mb ckb:0.84 s ck:0.42 sf - qn qi:2 vdd qn:2 q qn:2 vdd',
         tracks={'d0': [3], 'd1': [3], 'sel': [4, 1], 'selb': [5, 0], 'ck': [6, 0], 'ckb': [7, 1],
                 'rstb': [5], 'q': [4], 'x': [2], 'm': [2], 'mb': [3], 'qn': [3], 'sf': [4],
                 'qi': [8, 0], 's': [2, 9]},
         pins={'d0': 0, 'sel': 2, 'd1': 4, 'selb': 6, 'ck': 9, 'ckb': 11, 'rstb': 13, 'q': 34},
         jumps={'sel': 2, 'selb': 6, 'ck': 9, 'ckb': 11, 'qi': 21, 's': 24}),
]


def read_instances():
    """Instances of the top subcircuit, as (name, leaf, nets) in netlist order."""
    instances, inside = [], False
    for line in (ROOT / 'ip' / 'retimer.sp').read_text().splitlines():
        words = line.split('$')[0].split()
        if words[:2] == ['.subckt', 'retimer']:
            inside = True
        elif inside and words[:1] == ['.ends']:
            break
        elif inside and words and words[0].startswith('x'):
            instances.append((words[0], words[-1], words[1:-1]))
    return instances


# rows from the bottom: gates, flip-flops, then the mux flip-flops, whose
# pair xma/xmb and pair xff6/xff7 are mirrored about the centre of xff5
PLACE = {
    'xd1': (0, 0.0), 'xd2': (0, 1.44), 'xd3': (0, 2.88), 'xd4': (0, 4.32),
    'xr1': (0, 6.48), 'xr2': (0, 7.92), 'xr3': (0, 9.36),
    'xa1': (0, 12.24), 'xa2': (0, 14.4), 'xe1': (0, 17.28), 'xe2': (0, 18.72), 'xpi': (0, 20.16),
    'xvote': (0, 21.6), 'xvi': (0, 25.92),
    'xs1': (0, 28.08), 'xs2': (0, 29.52), 'xs3': (0, 30.96),
    'xc1': (0, 32.4), 'xc2': (0, 34.56), 'xc3': (0, 39.6), 'xc4': (0, 41.76),
    'xseli': (0, 47.52),
    'xff1': (1, 0.0), 'xff2': (1, 8.64), 'xff3': (1, 17.28), 'xpk': (1, 25.92),
    'xsel': (1, 34.56), 'xff4r': (1, 43.2), 'xl4f': (1, 51.84), 'xff4f': (1, 57.6),
    'xff6': (2, 0.0), 'xma': (2, 13.68), 'xff5': (2, 27.36, 'flip'),
    'xmb': (2, 41.04, 'flip'), 'xff7': (2, 54.72, 'flip'),
}


def placement(leaves):
    """Transformation and pin points of every instance."""
    placed = {}
    for name, leaf_name, nets in read_instances():
        leaf = leaves[leaf_name]
        row, x, *flip = PLACE[name]
        mirrored_row = row % 2 == 1
        y = HEIGHT * (row + 1 if mirrored_row else row)
        if flip:
            turn = db.DTrans.R180 if mirrored_row else db.DTrans.M90
            trans = db.DTrans(turn, db.DVector(x + leaf.width, y))
        else:
            trans = db.DTrans(db.DTrans.M0 if mirrored_row else db.DTrans.R0, db.DVector(x, y))
        ports = dict(zip(leaf.ports, nets))
        pins = {port: trans * db.DPoint(*point) for port, point in leaf.pin_points.items()}
        placed[name] = (leaf, trans, ports, pins, row)
    return placed


# met3 track k of the top level, and the rows whose drops may reach it
def track_y(k):
    return TOP_TRACK0 + TOP_PITCH * k


def track_row(k):
    return min(2, max(0, int(track_y(k) // HEIGHT)))


# Every net of the top runs on met3 tracks, one per row it reaches; met2
# drops join the pins to them and met4 risers join the rows. In the top row
# e0/e1 and sw/swb run as pairs between full-length copies of rstb, which is
# static while the block runs, so that both nets of a pair see the same
# neighbours. e0 and e1 pass one track below and one above the data pins of
# the mux flip-flops and are drawn to the same length.
ROUTES = {
    'div': ([1], []), 'divn': ([2], []), 'divp': ([3, 11], [2.52]), 'dl1': ([2], []),
    'divd': ([7, 14], [43.56]),
    'rst': ([2], []), 'rstn': ([3], []), 'rstp': ([2], []), 'rstb': ([3, 9, 20, 17, 23], [10.44]),
    'q1': ([3, 12], [13.32]), 'q2': ([3, 12], [15.48]), 'g1n': ([2], []), 'g2n': ([4, 11], [16.2]),
    'sdn': ([1, 11], [19.08]), 'sdp': ([2, 12], [19.8]),
    'pick_n': ([1, 15], [20.88]), 'pick_d': ([1, 13], [22.32]), 'pick': ([2, 14], [23.04]),
    'vote_b': ([1], []),
    'vote': ([2, 14], [27.0]), 'sel_r': ([3, 11, 16], [39.96]), 'sel_f': ([5, 16], [38.52]),
    'swap': ([1], []), 'swn': ([2], []), 'sw': ([1, 21], [33.84]), 'swb': ([2, 22], [34.56]),
    'vco': ([4], []), 'ckn': ([6], []), 'ckd': ([1], []),
    'ck': ([5, 8, 26], [33.12]), 'ckb': ([2, 10, 24], [35.28]),
    'q4r': ([12, 25], [39.24]), 'q4l': ([13, 25], [40.68]), 'q4f': ([11], []),
    'e0': ([18], []), 'e1': ([19], []), 'pha': ([16], []), 'phb': ([16], []),
}
MATCHED = [('e0', 'e1')]
SHIELDS = {('rstb', 17): (0.16, 68.24), ('rstb', 20): (0.16, 68.24), ('rstb', 23): (0.16, 68.24)}
PORT_TRACK = {'vco': 4, 'div': 1, 'swap': 1, 'rst': 2, 'pha': 16, 'phb': 16}


def draw_top(sheet, leaves):
    top = Drawn(sheet, 'retimer')
    placed = placement(leaves)
    width = max(x + leaves[leaf].width for name, leaf, nets in read_instances()
                for row, x, *flip in [PLACE[name]])

    # instances
    for name, (leaf, trans, ports, pins, row) in placed.items():
        top.cell.insert(db.DCellInstArray(leaf.cell.cell.cell_index(), trans))

    # row bands under the gaps between cells
    for row in range(3):
        base, sign = (HEIGHT * (row + 1), -1) if row % 2 else (HEIGHT * row, 1)
        band = lambda layer, y1, y2: top.box(layer, 0, base + sign * y1, width, base + sign * y2)
        band('psdm', -0.28, 0.28)
        band('nsdm', 0.28, N_BOTTOM + 1.125)
        band('psdm', P_TOP - 2.125, HEIGHT - 0.28)
        band('nsdm', HEIGHT - 0.28, HEIGHT + 0.28)
        band('nwell', 2.0, HEIGHT + 0.33)

    # rails, joined at the ends by met2 straps
    for row_edge in range(4):
        net = 'vss' if row_edge % 2 == 0 else 'vdd'
        y = HEIGHT * row_edge
        top.box('met1', -1.2, y - 0.24, width + 1.2, y + 0.24, net)
        x = -0.7 if net == 'vss' else width + 0.7
        for dx in (-0.16, 0.16):
            top.square('via1', x + dx, y, 0.15, net)
    top.box('met2', -1.0, -0.24, -0.4, 2 * HEIGHT + 0.24, 'vss')
    top.box('met2', width + 0.4, HEIGHT - 0.24, width + 1.0, 3 * HEIGHT + 0.24, 'vdd')

    # drops from the pins to the tracks of their row, or to a rail
    reach = {}
    for name, (leaf, trans, ports, pins, row) in placed.items():
        for port, point in pins.items():
            net = ports[port]
            if net in ('vdd', 'vss'):
                rails = [HEIGHT * e for e in range(4) if (e % 2 == 0) == (net == 'vss')]
                rail = min(rails, key=lambda y: abs(y - point.y))
                via1(top, point.x, point.y, net)
                via1(top, point.x, rail, net)
                top.box('met2', point.x - 0.15, min(point.y, rail),
                        point.x + 0.15, max(point.y, rail), net)
                continue
            tracks, risers = ROUTES.get(net, ([], []))
            mine = [k for k in tracks if track_row(k) == row]
            if not mine:
                continue
            y = track_y(mine[0])
            via1(top, point.x, point.y, net)
            via2(top, point.x, y, net)
            top.box('met2', point.x - 0.15, min(point.y, y), point.x + 0.15, max(point.y, y), net)
            reach.setdefault((net, mine[0]), []).append(point.x)

    # risers between rows
    for net, (tracks, risers) in ROUTES.items():
        for x in risers:
            ys = [track_y(k) for k in tracks]
            for k in tracks:
                via3(top, x, track_y(k), net)
                reach.setdefault((net, k), []).append(x)
            top.box('met4', x - 0.17, min(ys) - 0.2, x + 0.17, max(ys) + 0.2, net)

    # tracks, the matched pairs drawn to equal length
    extent = {}
    for (net, k), xs in reach.items():
        left, right = min(xs) - 0.2, max(xs) + 0.2
        if right - left < 0.72:
            left, right = (left + right) / 2 - 0.36, (left + right) / 2 + 0.36
        extent[(net, k)] = [left, right]
    for key, (left, right) in SHIELDS.items():
        extent[key] = [min(left, extent[key][0]), max(right, extent[key][1])]
    for first, second in MATCHED:
        (a,), (b,) = ROUTES[first][0], ROUTES[second][0]
        short, long = sorted([(first, a), (second, b)], key=lambda key: extent[key][1] - extent[key][0])
        grow = (extent[long][1] - extent[long][0]) - (extent[short][1] - extent[short][0])
        extent[short][1] += grow
    for (net, k), (left, right) in extent.items():
        top.box('met3', left, track_y(k) - 0.17, right, track_y(k) + 0.17, net)

    # ports
    for port, k in PORT_TRACK.items():
        left, right = extent[(port, k)]
        x, y = (left + right) / 2, track_y(k)
        top.label('met3', port, x, y, (left, y - 0.17, right, y + 0.17))
    top.label('met1', 'vss', -0.7, 0, (-1.2, -0.24, width + 1.2, 0.24))
    top.label('met1', 'vdd', width + 0.7, HEIGHT, (-1.2, HEIGHT - 0.24, width + 1.2, HEIGHT + 0.24))
    return top


def save_png(gds, png):
    import os
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds))
    kit = pathlib.Path(os.environ.get('PDK_ROOT', '/opt/pdk'))
    props = kit / 'sky130A/libs.tech/klayout/tech/sky130A.lyp'
    if props.exists():
        view.load_layer_props(str(props))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 1400, 360)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('--leaf', action='append', default=[],
                        help='write build/layout/leaf/NAME.gds with this leaf alone, labelled')
    parser.add_argument('--png', action='store_true', help='also write doc/retimer_layout.png')
    parser.add_argument('--plan', action='store_true', help='list the pins of every row')
    args = parser.parse_args()
    start = time.time()
    leaves = {leaf.name: leaf for leaf in LEAVES}

    for name in args.leaf:
        sheet = Sheet()
        leaves[name].draw(sheet, labels=True)
        path = OUT / 'leaf' / f'{name}.gds'
        path.parent.mkdir(parents=True, exist_ok=True)
        sheet.layout.write(str(path))
        print(f'{path.relative_to(ROOT)}: {leaves[name].width:.2f} x {HEIGHT:.2f} um')

    if args.plan:
        sheet = Sheet()
        for leaf in LEAVES:
            leaf.draw(sheet)
        placed = placement(leaves)
        for row in (2, 1, 0):
            print(f'row {row}')
            pins = sorted((point.x, point.y, name, port, ports[port])
                          for name, (leaf, trans, ports, points, r) in placed.items() if r == row
                          for port, point in points.items())
            for x, y, name, port, net in pins:
                print(f'  {x:7.2f} {y:6.2f} {name}.{port} {net}')

    if not args.leaf and not args.plan:
        sheet = Sheet()
        for leaf in LEAVES:
            leaf.draw(sheet)
        top = draw_top(sheet, leaves)
        path = OUT / 'retimer.gds'
        path.parent.mkdir(parents=True, exist_ok=True)
        sheet.layout.write(str(path))
        box = top.cell.dbbox()
        print(f'{path.relative_to(ROOT)}: {box.width():.2f} x {box.height():.2f} um')
        if args.png:
            save_png(path, ROOT / 'doc' / 'retimer_layout.png')

    print(f'{time.time() - start:.1f} s')


if __name__ == '__main__':
    main()
