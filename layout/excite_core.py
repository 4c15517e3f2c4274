# ----------------------------------------------------------------------------
# excite_core.py   Layout of the OTA and CCII core
# ----------------------------------------------------------------------------
#
# Sizes come from the schematic by instance name. Every device stands in a
# row of PCells. Source and drain strips drop on Metal1 to Metal2 tracks under
# their row and gates rise to tracks over it. A net with tracks in more than
# one channel, or a port, has them run left to a Metal3 column of its own,
# and nets whose tracks lie apart in height take turns on one column.
# A tapped row has a tap at each end, and a substrate row whose NMOS would
# lie farther than TAP_REACH from both has one between every two pieces.

import itertools
import math
import os
import re

import pya


def setting(name, default):
    return globals().get(name, default)


CELL      = setting('cell', 'excite_core')
SCHEMATIC = setting('schematic', 'circuit/excite_core.sp')
GDS       = setting('gds', 'build/layout/excite_core.gds')
PNG       = setting('png', 'build/layout/excite_core.png')
PARTS     = setting('parts', 'ota,classab,output,compensation,bound').split(',')

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------

LAYERS = {
    'GatPoly':      (5, 0),
    'Cont':         (6, 0),
    'Metal1':       (8, 0),
    'Metal2':       (10, 0),
    'Via1':         (19, 0),
    'Via2':         (29, 0),
    'Metal3':       (30, 0),
    'Metal3.label': (30, 25),
    'NWell':        (31, 0),
    'ThickGateOx':  (44, 0),
    'Metal5':       (67, 0),
    'TopMetal1':    (126, 0),
}

FINGER_SPACE = 0.38     # strip pitch is l + FINGER_SPACE
GATE_HEAD    = 0.55     # poly above the active area for the gate contact
PIECE_GAP    = 1.2      # between pieces of one row
TRACK_WIDTH  = 0.3
RAIL_WIDTH   = 0.6
TRACK_SPACE  = 0.4
COLUMN_PITCH = 0.8
COLUMN_CLEAR = 2.0      # between two nets' tracks on one column
ROW_CLEAR    = 0.8      # from a row to its nearest track
CHANNEL_GAP  = 1.4      # between the channels of two rows
RING_WIDTH   = 0.78
RING_SPACE   = 1.2
MAX_LEG      = 20.0     # longest rppd leg before a resistor folds
TAP_REACH    = 18.0     # farthest NMOS active from a substrate tap (LU.b allows 20 um)
RAILS        = ('AVDD', 'AVSS')

# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

SUFFIX = {'meg': 1e6, 'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, 'k': 1e3}


def microns(text):
    match = re.fullmatch(r'([-+0-9.eE]+)(meg|[fpnumk])?', text.lower())
    return float(match[1]) * SUFFIX.get(match[2], 1.0) * 1e6


class Device:
    def __init__(self, name, nets, model, params):
        self.name, self.nets, self.model = name, nets, model
        self.w = microns(params['w'])
        self.l = microns(params['l'])
        self.ng = int(params.get('ng', '1'))

    @property
    def finger(self):
        return round(self.w / self.ng / 0.005) * 0.005


def read_schematic(path, name):
    lines, ports, devices, inside = [], [], {}, False
    for line in open(path):
        line = line.split(';')[0].rstrip()
        if line.startswith('+') and lines:
            lines[-1] += ' ' + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith('*'):
            continue
        if words[0].lower() == '.subckt' and words[1] == name:
            ports, inside = words[2:], True
        elif inside and words[0].lower() == '.ends':
            break
        elif inside and words[0][0].lower() == 'x':
            plain = [word for word in words[1:] if '=' not in word]
            params = dict(word.lower().split('=', 1) for word in words[1:] if '=' in word)
            if plain[-1] != 'cparasitic':
                devices[words[0].lower()] = Device(words[0].lower(), plain[:-1], plain[-1], params)
    return ports, devices


PORTS, DEVICES = read_schematic(SCHEMATIC, CELL)
PLACED = set()

# ----------------------------------------------------------------------------
# Layout and drawing helpers
# ----------------------------------------------------------------------------

layout = pya.Layout()
layout.technology_name = 'sg13g2'
layout.dbu = 0.001
top = layout.create_cell(CELL)
pcells = {}


def layer(name):
    return layout.layer(*LAYERS[name])


def box(name, x0, y0, x1, y1):
    top.shapes(layer(name)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, x, y, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, 'SG13_dev', params)
        if pcells[key] is None:
            raise RuntimeError(f'no PCell {name} in SG13_dev')
    top.insert(pya.DCellInstArray(pcells[key].cell_index(), pya.DTrans(x, y)))
    return pcells[key]


def um(value):
    return f'{value:.3f}u'


def via1(x, y):
    square('Metal1', x, y, 0.29)
    square('Via1', x, y, 0.19)


class Pin:
    def __init__(self, x, y, side, net, width):
        self.x, self.y, self.side, self.net, self.width = x, y, side, net, width

# ----------------------------------------------------------------------------
# Pieces
# ----------------------------------------------------------------------------


class Mos:
    """One PCell of equal fingers, with a net for every strip and gate."""

    def __init__(self, model, finger, l, strips, gates):
        assert len(strips) == len(gates) + 1
        self.cell = {'sg13_hv_nmos': 'nmosHV', 'sg13_hv_pmos': 'pmosHV'}[model]
        self.finger, self.l, self.strips, self.gates = finger, l, strips, gates
        self.pitch = l + FINGER_SPACE
        self.width = len(gates) * self.pitch + 0.3
        self.active = finger
        self.height = finger + GATE_HEAD
        self.nets = {'down': strips, 'up': gates}

    def draw(self, x, y):
        count = len(self.gates)
        pcell(self.cell, x, y, w=um(self.finger * count), l=um(self.l), ng=str(count))
        pins = []
        for index, net in enumerate(self.strips):
            pins.append(Pin(x + 0.15 + index * self.pitch, y + 0.1, 'down', net, 0.16))
        for index, net in enumerate(self.gates):
            center = x + 0.34 + index * self.pitch + self.l / 2
            head = max(self.l, 0.3) / 2
            box('GatPoly', center - head, y + self.finger, center + head, y + self.finger + GATE_HEAD)
            square('Cont', center, y + self.finger + 0.38, 0.16)
            pins.append(Pin(center, y + self.finger + 0.25, 'up', net, 0.26))
        return pins


class Resistor:
    """An rppd or rhigh folded into series legs joined by Metal1 at alternate
    ends."""

    def __init__(self, device, legs):
        PLACED.add(device.name)
        self.model = device.model
        self.w = device.w
        self.leg = round(device.l / legs / 0.005) * 0.005
        self.legs = legs
        self.ends = device.nets[:2]
        self.pitch = self.w + 1.0
        self.width = legs * self.pitch - 1.0
        self.height = self.active = self.leg + 0.86
        far = 'up' if legs % 2 else 'down'
        self.nets = {'down': [self.ends[0]] + [self.ends[1]] * (far == 'down'), 'up': [self.ends[1]] * (far == 'up')}

    def draw(self, x, y):
        for index in range(self.legs):
            pcell(self.model, x + index * self.pitch, y + 0.43, w=um(self.w), l=um(self.leg))
        for index in range(self.legs - 1):
            left = x + index * self.pitch
            if index % 2 == 0:
                box('Metal1', left + 0.02, y + self.height - 0.3, left + self.pitch + self.w - 0.02, y + self.height)
            else:
                box('Metal1', left + 0.02, y, left + self.pitch + self.w - 0.02, y + 0.3)
        last = x + (self.legs - 1) * self.pitch + self.w / 2
        far = Pin(last, y + self.height - 0.15, 'up', self.ends[1], 0.26) if self.legs % 2 else \
            Pin(last, y + 0.15, 'down', self.ends[1], 0.26)
        return [Pin(x + self.w / 2, y + 0.15, 'down', self.ends[0], 0.26), far]


class Interleaved:
    """Resistors of one kind and width cut into legs of near equal length,
    the legs of all of them spread over one row, with a dummy leg on the body
    net at each end. No leg abuts another of its own resistor, so every join
    runs on a track of its own."""

    def __init__(self, names, longest=MAX_LEG):
        devices = [DEVICES[name] for name in names]
        kinds = {(device.model, device.w) for device in devices}
        if len(kinds) != 1:
            raise RuntimeError(f'{names} mix kinds or widths {sorted(kinds)}')
        self.model, self.w = kinds.pop()
        self.body = devices[0].nets[2]

        # legs in order of their centres within their own resistor
        legs = []
        for rank, device in enumerate(devices):
            PLACED.add(device.name)
            count = max(1, math.ceil(device.l / longest - 1e-9))
            length = round(device.l / count / 0.005) * 0.005
            nodes = [device.nets[0]] + [f'{device.name}_{index}' for index in range(1, count)] + [device.nets[1]]
            for index in range(count):
                ends = nodes[index:index + 2]
                if index % 2:
                    ends.reverse()
                centre = (index + 0.5) / count
                tie = rank if centre < 0.5 else -rank
                legs.append(((round(centre, 6), tie), length, ends))
        legs.sort(key=lambda leg: leg[0])
        self.legs = [(length, ends) for _, length, ends in legs]
        dummy = max(length for length, _ in self.legs)
        self.legs = [(dummy, [self.body] * 2)] + self.legs + [(dummy, [self.body] * 2)]

        self.pitch = self.w + 1.0
        self.width = len(self.legs) * self.pitch - 1.0
        self.height = self.active = dummy + 0.86
        self.nets = {'down': [ends[0] for _, ends in self.legs], 'up': [ends[1] for _, ends in self.legs]}

    def draw(self, x, y):
        pins = []
        for index, (length, (bottom, top)) in enumerate(self.legs):
            left = x + index * self.pitch
            pcell(self.model, left, y + 0.43, w=um(self.w), l=um(length))
            pins.append(Pin(left + self.w / 2, y + 0.15, 'down', bottom, 0.26))
            pins.append(Pin(left + self.w / 2, y + length + 0.71, 'up', top, 0.26))
        return pins


class Tap:
    """A substrate or well tap at the end of a row or between two of its
    pieces."""

    def __init__(self, net, well, height):
        self.net, self.well = net, well
        self.width = 1.0 if well else 0.78
        self.height = self.active = height
        self.nets = {'down': [net], 'up': []}

    def draw(self, x, y):
        pcell('ntap1' if self.well else 'ptap1', x, y, w=um(self.width), l=um(self.height))
        box('Metal1', x + self.width / 2 - 0.13, y + 0.1, x + self.width / 2 + 0.13, y + self.height - 0.1)
        return [Pin(x + self.width / 2, y + 0.2, 'down', self.net, 0.26)]


def farthest(pieces):
    """The farthest that any point of an NMOS piece's active area lies from
    the nearest tap of its row, measured along the row, where the taps are
    as tall as the row."""
    x, taps, nmos = 0.0, [], []
    for piece in pieces:
        if isinstance(piece, Tap):
            taps.append((x, x + piece.width))
        elif isinstance(piece, Mos) and piece.cell == 'nmosHV':
            nmos.append((x, x + piece.width))
        x += piece.width + PIECE_GAP
    worst = 0.0
    for start, end in nmos:
        left = max((right for _, right in taps if right <= start), default=-math.inf)
        right = min((left for left, _ in taps if left >= end), default=math.inf)
        middle = min(max((left + right) / 2, start), end)
        worst = max(worst, min(middle - left, right - middle))
    return worst


def tapped(row, pieces, active):
    """A row's pieces with a tap at each end. Where an NMOS piece would lie
    farther than TAP_REACH from both, a tap stands between every two pieces,
    so that a mirror-symmetric row stays symmetric."""
    def tap():
        return Tap(row.body, row.well, active)

    ends = [tap()] + pieces + [tap()]
    if farthest(ends) <= TAP_REACH:
        return ends
    between = [tap()] + [item for piece in pieces for item in (piece, tap())]
    if farthest(between) > TAP_REACH:
        raise RuntimeError(f'an NMOS piece of row {row.name} lies {farthest(between):.2f} um from its taps')
    return between


class Gap:
    """Room at the start of a row."""

    def __init__(self, width):
        self.width = width
        self.height = self.active = 0.0
        self.nets = {'down': [], 'up': []}

    def draw(self, x, y):
        return []


class Mim:
    """A cap_cmim, its Metal5 plate and its TopMetal1 plate led down to Metal1.
    A MIM drawn over keeps only its leads in the row, and its plates stand
    over the rows that follow."""

    LEAD = 4.0

    def __init__(self, device, over=False):
        PLACED.add(device.name)
        self.name = device.name
        self.w, self.l = device.w, device.l
        self.plates = device.nets[:2]
        self.width = self.w + 1.2
        self.reach = self.l + 1.2 + self.LEAD
        self.height = self.active = self.LEAD if over else self.reach
        self.nets = {'down': [self.plates[1], self.plates[0]], 'up': []}

    def draw(self, x, y):
        pcell('cmim', x + 0.6, y + self.LEAD + 0.6, w=um(self.w), l=um(self.l))
        box('Metal5', x, y, x + 2.0, y + self.LEAD + 0.6)
        pcell('via_stack', x + 1.0, y + 1.0, b_layer='Metal1', t_layer='Metal5', vn_columns=2, vn_rows=2)
        right = x + self.width - 1.2
        box('TopMetal1', right - 1.0, y, right + 1.0, y + self.LEAD + 2.0)
        pcell('via_stack', right, y + 1.0, b_layer='Metal1', t_layer='TopMetal1', vn_columns=2, vn_rows=2,
              vt1_columns=1, vt1_rows=1)
        return [Pin(x + 1.0, y + 1.0, 'down', self.plates[1], 0.26),
                Pin(right, y + 1.0, 'down', self.plates[0], 0.26)]

# ----------------------------------------------------------------------------
# Finger patterns
# ----------------------------------------------------------------------------


def strip_nets(fingers):
    """Strip nets for a run of (source, drain) fingers, with as few drain
    strips as the order allows. A finger whose source is None is a dummy and
    has both strips on one net."""
    drains = {drain for _, drain in fingers if drain}

    def cost(path):
        return sum(net in drains for net in path), path

    nets = sorted({net for finger in fingers for net in finger if net})
    paths = {net: [net] for net in nets}
    for source, drain in fingers:
        grown = {}
        for net, path in paths.items():
            following = net if source is None else {source: drain, drain: source}.get(net)
            if following:
                grown.setdefault(following, []).append(path + [following])
        paths = {net: min(options, key=cost) for net, options in grown.items()}
    if not paths:
        raise RuntimeError(f'no strip order for {fingers}')
    return min(paths.values(), key=cost)


def pattern(sequence, roles):
    """One piece from a finger sequence such as 'dABBAd'. Every letter names
    a device in roles, and d is a dummy finger. LVS drops a dummy only when
    its gate, source and drain are one net, so its gate goes to the net of
    its strips."""
    fingers, gates, sizes = [], [], set()
    for letter in sequence:
        if letter == 'd':
            fingers.append((None, None))
            gates.append(None)
            continue
        device = DEVICES[roles[letter]]
        PLACED.add(device.name)
        drain, gate, source = device.nets[:3]
        fingers.append((source, drain))
        gates.append(gate)
        sizes.add((device.model, device.finger, device.l))
    if len(sizes) != 1:
        raise RuntimeError(f'{sequence} of {sorted(roles.values())} mixes sizes {sorted(sizes)}')
    model, finger, l = sizes.pop()
    strips = strip_nets(fingers)
    gates = [gate or strips[index] for index, gate in enumerate(gates)]
    return Mos(model, finger, l, strips, gates)


def single(name):
    return pattern('A' * DEVICES[name].ng, {'A': name})


def shared(a, b):
    """Two devices on one source and gate, interleaved in one piece with a
    dummy at each end. Unlike fingers meet on a source strip, and an odd
    count puts one more dummy in the middle to keep the centroids together."""
    count = DEVICES[a].ng
    assert count == DEVICES[b].ng, f'{a} and {b} differ in fingers'
    best = None
    for places in itertools.combinations(range(2 * count), count):
        letters = ['A' if index in places else 'B' for index in range(2 * count)]
        sequence = ''.join(letters[:count]) + 'd' * (count % 2) + ''.join(letters[count:])
        try:
            strip_nets([(None, None) if x == 'd' else ('s', x) for x in sequence])
        except RuntimeError:
            continue
        centers = [sum(i for i, x in enumerate(sequence) if x == letter) / count for letter in 'AB']
        score = (round(abs(centers[0] - centers[1]), 6), len(list(itertools.groupby(sequence))), sequence)
        best = min(best or score, score)
    return pattern('d' + best[2] + 'd', {'A': a, 'B': b})


def apart(a, b):
    """Two devices that share only the gate, as runs A B A in pieces of their
    own. The outer runs hold half of A each, so with an even count the
    centroids meet. The row's outer pieces carry the dummies."""
    count = DEVICES[a].ng
    assert count == DEVICES[b].ng, f'{a} and {b} differ in fingers'
    roles = {'A': a, 'B': b}
    runs = ['A' * (count // 2), 'B' * count, 'A' * (count - count // 2)]
    runs = [run for run in runs if run]
    runs[0], runs[-1] = 'd' + runs[0], runs[-1] + 'd'
    return [pattern(run, roles) for run in runs]

# ----------------------------------------------------------------------------
# Rows, channels and rings
# ----------------------------------------------------------------------------


class Row:
    def __init__(self, name, pieces, body='AVSS', well=False, taps=True, extra=()):
        self.name, self.pieces, self.body, self.well = name, pieces, body, well
        self.taps, self.extra = taps and body is not None, list(extra)


class Ring:
    def __init__(self, first, last, kinds):
        self.first, self.last, self.kinds = first, last, kinds
        self.bottoms, self.tops = {}, {}


def build(rows, rings):
    nets = sorted({net for row in rows for piece in row.pieces for side in piece.nets.values() for net in side}
                  | {row.body for row in rows if row.body} | {net for row in rows for net in row.extra}
                  | {net for ring in rings for _, net in ring.kinds})

    # a Metal3 column only for a port or a net in more than one channel
    channels = {}
    for row in rows:
        down = [net for piece in row.pieces for net in piece.nets['down']] + row.extra + [row.body] * row.taps
        up = [net for piece in row.pieces for net in piece.nets['up']]
        for net in set(down) | set(up):
            channels[net] = channels.get(net, 0) + (net in down) + (net in up)
    joined = [net for net in nets if channels.get(net, 0) > 1 or net in PORTS]
    deepest = max([len(ring.kinds) for ring in rings] + [0])
    tracks, pins, spans, placed, y, plates = [], [], {}, [], 0.0, 0.0

    def channel(names, y):
        placed = {}
        for net in dict.fromkeys(names):
            width = RAIL_WIDTH if net in RAILS else TRACK_WIDTH
            placed[net] = y + width / 2
            tracks.append((net, y + width / 2, width))
            y += width + TRACK_SPACE
        return placed, y - TRACK_SPACE

    # rows and channels from the bottom up, pieces placed from x = 0
    for row in rows:
        for ring in rings:
            if ring.first == row.name:
                for kind in reversed(ring.kinds):
                    y += RING_SPACE
                    ring.bottoms[kind] = y
                    y += RING_WIDTH
                y += RING_SPACE

        pieces = list(row.pieces)
        active = max(piece.active for piece in pieces)
        if row.taps:
            pieces = tapped(row, pieces, active)
        places, x = [], 0.0
        for piece in pieces:
            places.append(x)
            x += piece.width + PIECE_GAP

        below, y = channel([net for piece in pieces for net in piece.nets['down']] + row.extra, y)
        base = y + ROW_CLEAR
        mims = [piece.reach for piece in pieces if isinstance(piece, Mim)]
        if mims:
            if base < plates + 1.0:
                raise RuntimeError(f'MIM plates of row {row.name} overlap those below')
            plates = base + max(mims)
        tall = max(piece.height for piece in pieces)
        above, y = channel([net for piece in pieces for net in piece.nets['up']], base + tall + ROW_CLEAR)
        placed.append((row, pieces, places, x - PIECE_GAP, base, active, below, above))

        for ring in rings:
            if ring.last == row.name:
                y += RING_SPACE
                for kind in ring.kinds:
                    ring.tops[kind] = y
                    y += RING_WIDTH + RING_SPACE
                y -= RING_SPACE
        y += CHANNEL_GAP

    # columns shared by nets apart in height
    reaches, slots, column = {}, [], {}
    for net, track, _ in tracks:
        low, high = reaches.get(net, (track, track))
        reaches[net] = (min(low, track), max(high, track))
    for net in joined:
        low, high = reaches[net]
        for index, slot in enumerate(slots):
            if all(high + COLUMN_CLEAR < start or low - COLUMN_CLEAR > end for start, end in slot):
                break
        else:
            index = len(slots)
            slots.append([])
        slots[index].append((low, high))
        column[net] = index * COLUMN_PITCH
    x0 = len(slots) * COLUMN_PITCH + RING_SPACE + deepest * (RING_WIDTH + RING_SPACE) + 1.0

    # pieces and their taps
    for row, pieces, places, width, base, active, below, above in placed:
        right = x0 + width
        spans[row.name] = right
        for piece, x in zip(pieces, places):
            for pin in piece.draw(x0 + x, base):
                pin.track = (below if pin.side == 'down' else above)[pin.net]
                pins.append(pin)
        if any(isinstance(piece, Mos) for piece in pieces):
            box('ThickGateOx', x0 - 0.7, base - 0.7, right + 0.7, base + active + 0.7)
        if row.well:
            box('NWell', x0 - 0.7, base - 0.7, right + 0.7, base + active + 0.7)

    # stubs from pins to tracks
    reach = {}

    def extend(net, track, x):
        low, high = reach.get((net, track), (x, x))
        reach[net, track] = (min(low, x), max(high, x))

    for pin in pins:
        lower, upper = sorted((pin.y, pin.track))
        box('Metal1', pin.x - pin.width / 2, lower - (0.145 if pin.side == 'down' else 0),
            pin.x + pin.width / 2, upper + (0.145 if pin.side == 'up' else 0))
        via1(pin.x, pin.track)
        extend(pin.net, pin.track, pin.x)

    # rings, tied where a track of their own net crosses the left side
    names = [row.name for row in rows]
    for ring in rings:
        right = max(spans[name] for name in names[names.index(ring.first):names.index(ring.last) + 1])
        for depth, kind in enumerate(ring.kinds):
            well, net = kind
            offset = RING_SPACE + depth * (RING_WIDTH + RING_SPACE)
            left, east = x0 - offset - RING_WIDTH, right + offset + RING_WIDTH
            bottom, upper = ring.bottoms[kind], ring.tops[kind] + RING_WIDTH
            draw_ring(left, bottom, east, upper, well)
            if well:
                box('NWell', left, bottom, east, upper)
            crossing = [track for name, track, _ in tracks if name == net and bottom < track < upper]
            if not crossing:
                raise RuntimeError(f'no {net} track inside the ring around {ring.first}')
            for track in crossing:
                via1(left + RING_WIDTH / 2, track)
                extend(net, track, left + RING_WIDTH / 2)

    # tracks, columns and port labels
    for net in nets:
        mine = [(track, width) for name, track, width in tracks if name == net]
        if not mine:
            continue
        for track, width in mine:
            low, high = reach[net, track]
            if net in column:
                low = column[net]
                square('Via2', low, track, 0.19)
            box('Metal2', low - 0.2, track - width / 2, high + 0.2, track + width / 2)
        if net in column:
            ys = [track for track, _ in mine]
            box('Metal3', column[net] - 0.15, min(ys) - 0.4, column[net] + 0.15, max(ys) + 0.4)
            if net in PORTS:
                top.shapes(layer('Metal3.label')).insert(pya.DText(net, pya.DTrans(column[net], min(ys))))
    missing = [net for net in PORTS if net not in nets]
    if missing:
        raise RuntimeError(f'ports with no device in the layout: {missing}')


def draw_ring(x0, y0, x1, y1, well):
    name, middle, half = ('ntap1' if well else 'ptap1'), RING_WIDTH / 2, 0.25
    pcell(name, x0, y0, w=um(x1 - x0), l=um(RING_WIDTH))
    pcell(name, x0, y1 - RING_WIDTH, w=um(x1 - x0), l=um(RING_WIDTH))
    pcell(name, x0, y0 + RING_WIDTH, w=um(RING_WIDTH), l=um(y1 - y0 - 2 * RING_WIDTH))
    pcell(name, x1 - RING_WIDTH, y0 + RING_WIDTH, w=um(RING_WIDTH), l=um(y1 - y0 - 2 * RING_WIDTH))
    box('Metal1', x0 + middle - half, y0 + middle - half, x1 - middle + half, y0 + middle + half)
    box('Metal1', x0 + middle - half, y1 - middle - half, x1 - middle + half, y1 - middle + half)
    box('Metal1', x0 + middle - half, y0 + middle - half, x0 + middle + half, y1 - middle + half)
    box('Metal1', x1 - middle - half, y0 + middle - half, x1 - middle + half, y1 - middle + half)


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------


def resistor(name):
    device = DEVICES[name]
    return Resistor(device, max(1, math.ceil(device.l / MAX_LEG - 1e-9)))


def present(*names):
    return [name for name in names if name in DEVICES]


def ota():
    # The input pair has a strip of tail between every two unlike fingers,
    # in the order A BBAA BBAA ... BB A. That order is its own mirror image,
    # so both centroids sit in the middle of the row and a linear gradient
    # cancels. The folding sinks (AA BBBB AA, in three pieces because their
    # sources differ) and the load mirror (A BB A) are split in the same way.
    # Dummies close every matched row.
    count = DEVICES['xmpinp'].ng
    assert count % 2 == 0 and count == DEVICES['xmpinn'].ng, 'the input pair needs an even, equal finger count'
    pair = 'dA' + 'BBAA' * ((count - 2) // 2) + 'BBAd'
    rows = [
        Row('ota_res', [resistor('xrsp'), resistor('xrsn')]),
        Row('sinks',   apart('xmnsp', 'xmnsn')),
        Row('ncasc',   [single('xmncp'), single('xmncn')]),
        Row('mirror',  [shared('xmpmo', 'xmpmd')], 'AVDD', well=True),
        Row('pcasc',   [single('xmpco'), single('xmpcd')], 'AVDD', well=True),
        Row('tail',    [single('xmpt')], 'AVDD', well=True),
        Row('pair',    [pattern(pair, {'A': 'xmpinp', 'B': 'xmpinn'})], 'tail', well=True, taps=False,
            extra=['AVSS']),
    ]
    # n ring on tail inside p ring on AVSS
    return rows, [Ring('pair', 'pair', [(True, 'tail'), (False, 'AVSS')])]


def by_body(prefix, names):
    """Rows of single devices, one for each kind and body net, so a PMOS on
    its own source gets a well and well taps of its own."""
    groups = {}
    for name in names:
        device = DEVICES[name]
        if device.model.startswith('sg13_hv_'):
            groups.setdefault((device.model, device.nets[3]), []).append(single(name))
    rows = []
    for (model, body), pieces in sorted(groups.items(), key=lambda item: (item[0][0], item[0][1] not in RAILS)):
        rows.append(Row(f'{prefix}_{body}', pieces, body, well=model == 'sg13_hv_pmos'))
    resistors = [resistor(name) for name in names if DEVICES[name].model == 'rppd']
    highs = [resistor(name) for name in names if DEVICES[name].model == 'rhigh']
    capacitors = [Mim(DEVICES[name]) for name in names if DEVICES[name].model == 'cap_cmim']
    return ([Row(f'{prefix}_res', resistors)] if resistors else []) + \
        ([Row(f'{prefix}_rhigh', highs)] if highs else []) + rows + \
        ([Row(f'{prefix}_cap', capacitors, None)] if capacitors else [])


def class_ab():
    # Whatever the other sections leave is class-AB control: the floating
    # pair, its references and the reference sink.
    return by_body('ab', [name for name in DEVICES if name not in PLACED]), []


def output():
    # Each output device shares its row with its Z replica, so that X and Z
    # see one gradient. The main devices abut on their common source in one
    # interleaved piece (with three fingers each, A BB d AA B, the middle
    # dummy keeping the centroids together). The cascodes have sources of
    # their own and stand in separate runs, A BB A. A guard ring holds each
    # half of the stage.
    rows = [
        Row('out_n',  [shared('xmno', 'xmnr')], taps=False),
        Row('out_nc', apart('xmnoc', 'xmnrc'), taps=False),
        Row('out_pc', apart('xmpoc', 'xmprc'), 'AVDD', well=True, taps=False),
        Row('out_p',  [shared('xmpo', 'xmpr')], 'AVDD', well=True, taps=False),
    ]
    return rows, [Ring('out_n', 'out_nc', [(False, 'AVSS')]), Ring('out_pc', 'out_p', [(True, 'AVDD')])]

# ----------------------------------------------------------------------------
# Compensation
# ----------------------------------------------------------------------------

# This part of the schematic is still moving. Every device here stands on
# its own, so a resized or removed one needs no change, and an added one
# needs only its name in this list.

COMPENSATION = ['xmndc', 'xmnd', 'xmpd', 'xmpdc', 'xrd', 'xrzp', 'xrzn', 'xccp', 'xccn']


def compensation():
    return by_body('comp', present(*COMPENSATION)), []

# ----------------------------------------------------------------------------
# Current bound
# ----------------------------------------------------------------------------

# Like the compensation, the bound stands in a list of names, so a resized
# device needs no change here and an added one only its name.
#
# The legs of the four threshold resistors are spread over one row, each
# resistor's centred on the row's middle, because the ratio of xrth2 to xrth1
# (and of xrtl2 to xrtl1) sets the bound and rhigh has a large tempco. Legs
# of up to 35 um cut them 8, 8, 3 and 3 ways, within 6% of one length, and
# keep the row inside the compensation's width. Each comparator pair
# (xmnh1/xmnh2, xmpl1/xmpl2) and each mirror pair (xmph1/xmph2, xmnl1/xmnl2)
# is common-centroid (A BB A between dummies), since their offset moves the
# bound. A one-finger device of such a pair is drawn as two fingers of half
# its width, which LVS merges back.
#
# The integrator MIMs keep only their leads in a row of their own and stand
# over the rows that follow, xczh over the thresholds and xczl over the
# pairs. Their Metal5 plates are on AVDD and AVSS, so they shield those rows
# from hz and lz on TopMetal1.

THRESHOLD_LEG = 35.0
THRESHOLDS    = ['xrth1', 'xrth2', 'xrtl2', 'xrtl1']
CAPS          = ['xczh', 'xczl']
PAIRS         = [('xmnh1', 'xmnh2'), ('xmnl1', 'xmnl2'), ('xmph1', 'xmph2'), ('xmpl1', 'xmpl2')]
BOUND         = ['xmnht', 'xrht', 'xmpi', 'xrpi', 'xrzh',
                 'xmplt', 'xmni', 'xrni', 'xrzl'] + CAPS + THRESHOLDS + [name for pair in PAIRS for name in pair]


def centroid_pair(a, b):
    for name in (a, b):
        device = DEVICES[name]
        if device.ng == 1 and device.finger >= 0.6:
            device.ng = 2
    return shared(a, b)


def bound():
    rows, middle = [], None
    thresholds = present(*THRESHOLDS)
    if thresholds:
        legs = Interleaved(thresholds, THRESHOLD_LEG)
        rows.append(Row('bound_thresholds', [legs]))
        middle = Tap('AVSS', False, 0.0).width + PIECE_GAP + legs.width / 2

    # matched pairs by kind and body, a lone partner goes to by_body
    groups = {}
    for pair in PAIRS:
        if len(present(*pair)) == 2:
            device = DEVICES[pair[0]]
            groups.setdefault((device.model, device.nets[3]), []).append(centroid_pair(*pair))
    for (model, body), pieces in sorted(groups.items()):
        rows.append(Row(f'bound_pairs_{body}', pieces, body, well=model == 'sg13_hv_pmos'))

    # xczh over the thresholds, centred so that the legs at both ends are
    # covered alike, and xczl over the pairs
    capacitors = [[Mim(DEVICES[name], over=True)] for name in present(*CAPS)]
    if capacitors and middle and middle - capacitors[0][0].width / 2 > PIECE_GAP:
        capacitors[0].insert(0, Gap(middle - capacitors[0][0].width / 2 - PIECE_GAP))
    capacitors = [Row(f'bound_cap_{pieces[-1].name}', pieces, None) for pieces in capacitors]
    rows = capacitors[:1] + rows[:1] + capacitors[1:] + rows[1:]

    return rows + by_body('bound', [name for name in present(*BOUND) if name not in PLACED]), []

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------


# Class-AB control is made last because it takes what the others leave.
SECTIONS = {'ota': ota, 'output': output, 'compensation': compensation, 'bound': bound, 'classab': class_ab}
made  = {part: SECTIONS[part]() for part in SECTIONS if part in PARTS}
stack = [made[part] for part in ('ota', 'classab', 'output', 'compensation', 'bound') if part in made]
build([row for rows, _ in stack for row in rows], [ring for _, rings in stack for ring in rings])

unplaced = sorted(set(DEVICES) - PLACED)
if unplaced:
    raise RuntimeError(f'devices of the schematic not in the layout: {unplaced}')

os.makedirs(os.path.dirname(GDS) or '.', exist_ok=True)
layout.write(GDS)
bbox = top.dbbox()
print(f'{CELL}: {bbox.width():.2f} um x {bbox.height():.2f} um, {bbox.area():.0f} um2')

if PNG:
    view = pya.LayoutView()
    view.load_layout(GDS)
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(PNG) or '.', exist_ok=True)
    view.save_image(PNG, 900, 900)
