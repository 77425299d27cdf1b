# ============================================================================
# div23_first.py  drawn layout of the first 2/3 divider cell
# ============================================================================

import os

import pya

# ---- layers and rules ----
ACTIV, POLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
LABEL = 25

CUT     = 0.19      # via size
CUT_GAP = 0.22
PAD     = 0.29      # via with 0.05 enclosure on every side
GATE_W  = 0.30      # gate track width
DIODE_W = 4.2       # bias diode finger

# Supply rails and tail wires carry up to 1.9 mA (the clock buffer), so they are drawn
# 2 um wide and the tail jumpers get two cuts, which keeps every wire near 1 mA per um.
RAIL_W  = 2.0

# ---- rows, bottom to top ----
VSS_Y     = 1.0      # rail centre
TAIL_Y0   = 3.0      # tail devices
IBIAS_Y   = 9.6
CKP_Y     = 11.1     # clock gate tracks around the switch row
SW_Y0     = 12.2
SW_LOW, SW_MID, SW_HIGH = 12.9, 14.2, 15.5
CKN_Y     = 17.3
PAIR_Y0   = 18.6
PAIR_SRC, PAIR_N, PAIR_P = 19.1, 20.35, 21.95
G1, G2, G3 = 23.9, 24.8, 25.7
TRUNK = {'y_p': 26.2, 'out_p': 27.0, 'modout_n': 27.8, 'p_n': 28.6, 'vref': 29.4, 'out_n': 31.0}
VDD_Y0    = 35.0     # rail bottom
VDD_Y     = VDD_Y0 + RAIL_W / 2

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = 'sg13g2'
top = layout.create_cell('div23_first')
shapes = []          # (layer, box, net), read when small pads are grown


def nm(value):
    return int(round(value * 200)) * 5


def rect(layer, x1, y1, x2, y2, net=None):
    box = pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
    top.shapes(layout.layer(*layer)).insert(box)
    if net is not None:
        shapes.append((layer, box, net))


def metal(level, x1, y1, x2, y2, net):
    rect(METAL[level], x1, y1, x2, y2, net)


def hwire(level, x1, x2, y, width, net):
    metal(level, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2, net)


def vwire(level, x, y1, y2, width, net):
    metal(level, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2, net)


def via(level, x, y, net, nx=1, ny=1):
    """Cuts between metal level and level + 1, centred on (x, y), with their pads."""
    pitch = CUT + CUT_GAP
    width, height = (nx - 1) * pitch + CUT, (ny - 1) * pitch + CUT
    for i in range(nx):
        for j in range(ny):
            cx, cy = x - width / 2 + CUT / 2 + i * pitch, y - height / 2 + CUT / 2 + j * pitch
            rect(VIA[level], cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2)
    for side in (level, level + 1):
        metal(side, x - width / 2 - 0.05, y - height / 2 - 0.05, x + width / 2 + 0.05, y + height / 2 + 0.05, net)


def stack(x, y, low, high, net, nx=1, ny=1):
    for level in range(low, high):
        via(level, x, y, net, nx, ny)


def jumper(x, y1, y2, net, width=0.4, cuts=1):
    """Metal3 between two Metal2 tracks."""
    vwire(3, x, y1, y2, width, net)
    via(2, x, y1, net, cuts)
    via(2, x, y2, net, cuts)


def label(level, x, y, text):
    top.shapes(layout.layer(METAL[level][0], LABEL)).insert(pya.Text(text, pya.Trans(nm(x), nm(y))))


def pcell(name, x, y, params, rotation=0):
    cell = layout.create_cell(name, 'SG13_dev', params)
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(rotation, False, nm(x), nm(y))))
    return cell


# ---- transistor strips ----
def strip(x, y, ws, length, gates, columns, tracks, gate_tracks, device='nmos', vss_down=False):
    """One PCell of len(gates) fingers of width ws whose columns are wired by net.

    gates: the gate net of each finger; columns: the net of each source or drain column;
    tracks: {net: y} of the Metal2 tracks over the channel; gate_tracks: {net: (y, side)}.
    Matched devices share one strip, so they share its diffusion and its orientation.
    """
    fingers = len(gates)
    pcell(device, x, y, {'w': f'{ws * fingers:.3f}u', 'l': f'{length}u', 'ng': fingers})
    pitch = length + 0.38
    column_x = [x + 0.15 + k * pitch for k in range(fingers + 1)]
    finger_x = [x + 0.30 + length / 2 + k * pitch for k in range(fingers)]
    top_y = y + ws

    for net in set(columns):
        at = [column_x[k] for k, name in enumerate(columns) if name == net]
        if net in tracks:
            for cx in at:
                via(1, cx, tracks[net], net)
            hwire(2, at[0], at[-1], tracks[net], 0.5, net)
        if net == 'vss' and vss_down:
            for cx in at:
                metal(1, cx - 0.08, VSS_Y, cx + 0.08, y + 0.1, 'vss')

    # Every finger gets its own poly head and a Metal1 riser to its gate track. The risers are
    # drawn at minimum width because neighbouring fingers of a cross-coupled pair belong to
    # opposite nodes.
    head = max(0.30, length)
    for k, net in enumerate(gates):
        track_y, side = gate_tracks[net]
        fx = finger_x[k]
        if side == 'top':
            rect(POLY, fx - head / 2, top_y + 0.1, fx + head / 2, top_y + 0.48)
            cy = top_y + 0.33
        else:
            rect(POLY, fx - head / 2, y - 0.48, fx + head / 2, y - 0.1)
            cy = y - 0.33
        rect(CONT, fx - 0.08, cy - 0.08, fx + 0.08, cy + 0.08)
        metal(1, fx - 0.08, min(cy, track_y) - 0.13, fx + 0.08, max(cy, track_y) + 0.13, net)
        via(1, fx, track_y, net)
    for net, (track_y, side) in gate_tracks.items():
        at = [finger_x[k] for k, name in enumerate(gates) if name == net]
        if at:
            hwire(2, at[0], at[-1], track_y, GATE_W, net)
    return {'x': x, 'columns': column_x, 'fingers': finger_x, 'gates': gates, 'right': column_x[-1] + 0.15, 'top': top_y}


def first_finger(strip_info, net):
    return next(fx for fx, gate in zip(strip_info['fingers'], strip_info['gates']) if gate == net)


def pattern(units, drain, source):
    """Columns and gates of a strip of two-finger units (source drain source)."""
    columns, gates = [source], []
    for name in units:
        columns += [drain[name], source]
        gates += [name, name]
    return columns, gates


def rppd(x, length, width, net, bottom=None):
    """A load from the vdd rail down to net; its top contact lands on the rail."""
    yb = bottom if bottom is not None else VDD_Y0 - length - 0.28
    pcell('rppd', x, yb, {'w': f'{width}u', 'l': f'{length}u', 'b': 0, 'ps': '0.18u'})
    return x + width / 2, yb - 0.28, yb + length + 0.28


def ptap(x, y, width, height):
    pcell('ptap1', x, y, {'w': f'{width}u', 'l': f'{height}u'})
    metal(1, x + 0.08, y + 0.03, x + width - 0.08, y + height - 0.03, 'vss')


# ---- latch ----
def latch(x, name, inputs, hold, switch, tail, loads, order_in, order_hold, order_switch):
    """A CML latch: input strip and hold strip side by side over the clocked pair and the tail.

    inputs, hold, switch: {device: (gate, drain, fingers, ws)}; tail: (fingers, ws);
    loads: {net: (length, side)} with side 'n' for the PAIR_N track.
    """
    sa, ho, tl = f'{name}_sa', f'{name}_ho', f'{name}_tl'
    n_net = [net for net, (_, side) in loads.items() if side == 'n'][0]
    p_net = [net for net, (_, side) in loads.items() if side == 'p'][0]
    drain_track = {n_net: PAIR_N, p_net: PAIR_P}

    # input devices interleaved around their common centroid
    gates = {device: inputs[device][0] for device in inputs}
    ws_in = list(inputs.values())[0][3]
    columns, fingers = order_in
    strip_in = strip(x, PAIR_Y0, ws_in, 0.13, [gates[f] for f in fingers], columns,
                     {sa: PAIR_SRC, n_net: PAIR_N, p_net: PAIR_P},
                     {gates[d]: (inputs[d][4], 'top') for d in inputs})

    # hold pair, next to the following stage so that its gate tracks run on
    ws_hold = list(hold.values())[0][3]
    x_hold = strip_in['right'] + 0.9
    columns, fingers = order_hold
    strip_hold = strip(x_hold, PAIR_Y0, ws_hold, 0.13, [hold[f][0] for f in fingers], columns,
                       {ho: PAIR_SRC, n_net: PAIR_N, p_net: PAIR_P},
                       {hold[d][0]: (hold[d][4], 'top') for d in hold})

    # clocked pair, ck_p fingers below and ck_n fingers above
    columns, fingers = order_switch
    strip_switch = strip(x, SW_Y0, 4.0, 0.13, [switch[f][0] for f in fingers], columns,
                         {tl: SW_MID, sa: SW_HIGH if switch[fingers[0]][1] == sa else SW_LOW,
                          ho: SW_LOW if switch[fingers[0]][1] == sa else SW_HIGH},
                         {'ck_p': (CKP_Y, 'bot'), 'ck_n': (CKN_Y, 'top')})
    sa_y = SW_HIGH if switch[fingers[0]][1] == sa else SW_LOW
    ho_y = SW_LOW if sa_y == SW_HIGH else SW_HIGH

    # tail under the clocked pair
    tail_fingers, tail_ws = tail
    columns = ['vss' if k % 2 == 0 else tl for k in range(tail_fingers + 1)]
    strip_tail = strip(x, TAIL_Y0, tail_ws, 0.5, ['ibias'] * tail_fingers, columns,
                       {tl: TAIL_Y0 + tail_ws / 2}, {'ibias': (IBIAS_Y, 'top')}, vss_down=True)

    # tail to the clocked pair, then the clocked pair's drains up to the sources above
    sw_cols = strip_switch['columns']
    jumper(sw_cols[2], TAIL_Y0 + tail_ws / 2, SW_MID, tl, width=0.7, cuts=2)
    jumper(sw_cols[1], sa_y, PAIR_SRC, sa)
    hold_src = strip_hold['columns'][1]
    x_ho = sw_cols[5]
    vwire(3, x_ho, ho_y, 18.15, 0.4, ho)
    via(2, x_ho, ho_y, ho)
    hwire(3, x_ho, hold_src, 18.15, 0.4, ho)
    vwire(3, hold_src, 18.15, PAIR_SRC, 0.4, ho)
    via(2, hold_src, PAIR_SRC, ho)

    # drains to the hold gates and up to the loads
    hold_cols = strip_hold['columns']
    x_n, x_p = hold_cols[0] + 0.25, hold_cols[-1] - 0.25
    for track_y, net, x_load in ((PAIR_N, n_net, x_n), (PAIR_P, p_net, x_p)):
        at = [x_load] + [cx for cx, name in zip(strip_in['columns'] + hold_cols, order_in[0] + order_hold[0]) if name == net]
        hwire(2, min(at), max(at), track_y, 0.5, net)
    placed = {}
    for net, x_load in ((n_net, x_n), (p_net, x_p)):
        length, _ = loads[net]
        centre, bottom, _ = rppd(x_load - 0.5, length, 1, net)
        placed[net] = x_load
        vwire(3, x_load, drain_track[net], bottom, 0.4, net)
        via(2, x_load, drain_track[net], net)
        stack(x_load, bottom, 1, 3, net)
        for device in hold:
            gate, _, _, _, track_y = hold[device]
            if gate == net:
                via(2, x_load, track_y, net)
                hwire(2, x_load, strip_hold['fingers'][0], track_y, GATE_W, net)
                hwire(2, x_load, strip_hold['fingers'][-1], track_y, GATE_W, net)
    right = max(strip_hold['right'], strip_tail['right'], strip_switch['right'])
    return {'in': strip_in, 'hold': strip_hold, 'switch': strip_switch, 'tail': strip_tail,
            'right': right, 'loads': placed}


# ============================================================================
# placement, left to right: p converter, bias, swallow gate, fm, fs, mm, ms, clock buffer
# ============================================================================

# ---- p level converter ----
# R4 and R5 are the longest bodies of the cell (34.5 um), so they stand at the left edge
# and span the full height, their vdd ends in the top rail.
r4 = rppd(0.5, 34.5, 1, 'p_n', bottom=0.9)
r5 = rppd(2.5, 34.5, 1, 'p_p', bottom=0.9)
stack(1.0, r4[1], 1, 3, 'p_n')
stack(3.0, r5[1], 1, 3, 'p_p')
vwire(3, 1.0, r4[1], TRUNK['p_n'], 0.4, 'p_n')
via(3, 1.0, TRUNK['p_n'], 'p_n')
vwire(3, 3.0, r5[1], 13.0, 0.4, 'p_p')
via(2, 3.0, 13.0, 'p_p')
via(2, 1.0, 12.45, 'p_n')

# inverter nmos and the tail on the rail; the pair above them shares the tail column
m7 = strip(4.9, TAIL_Y0, 0.5, 0.13, ['p'], ['vss', 'pb'], {}, {'p': (4.5, 'top')}, vss_down=True)
m10 = strip(6.5, TAIL_Y0, 6.0, 0.5, ['ibias'], ['vss', 'ps_tl'], {}, {'ibias': (IBIAS_Y, 'top')}, vss_down=True)
x_p = m7['fingers'][0]
x_pb = 6.1
x_pair = m10['columns'][1] - 0.66
m89 = strip(x_pair, SW_Y0, 1.0, 0.13, ['p', 'pb'], ['p_n', 'ps_tl', 'p_p'], {}, {'p': (13.9, 'top'), 'pb': (14.5, 'top')})
metal(1, m10['columns'][1] - 0.08, TAIL_Y0 + 6.0 - 0.1, m10['columns'][1] + 0.08, SW_Y0 + 0.1, 'ps_tl')
via(1, m89['columns'][0], 12.45, 'p_n')
hwire(2, 1.0, m89['columns'][0], 12.45, 0.29, 'p_n')
via(1, m89['columns'][2], 13.0, 'p_p')
hwire(2, 3.0, m89['columns'][2], 13.0, 0.29, 'p_p')

# the pmos under the vdd rail, in its own well with a 1 um tie
m6 = strip(4.9, 33.0, 1.0, 0.13, ['p'], ['vdd', 'pb'], {}, {'p': (32.3, 'bot')}, device='pmos')
metal(1, m6['columns'][0] - 0.08, 33.9, m6['columns'][0] + 0.08, VDD_Y0 + 0.2, 'vdd')
pcell('ntap1', 6.6, 33.0, {'w': '1u', 'l': '1u'})
metal(1, 6.68, 33.5, 7.52, VDD_Y0 + 0.2, 'vdd')
rect(NWELL, 4.55, 32.65, 7.9, 34.35)

# p and pb risers
vwire(3, x_p, 4.5, 32.3, 0.4, 'p')
via(2, x_p, 4.5, 'p')
via(2, x_p, 32.3, 'p')
via(2, x_p, 13.9, 'p')
hwire(2, x_p, m89['fingers'][0], 13.9, GATE_W, 'p')
label(3, x_p, 20.0, 'p')
via(1, m7['columns'][1], 3.25, 'pb')
hwire(2, m7['columns'][1], x_pb, 3.25, 0.29, 'pb')
via(1, m6['columns'][1], 33.5, 'pb')
hwire(2, m6['columns'][1], x_pb, 33.5, 0.29, 'pb')
vwire(3, x_pb, 3.25, 33.5, 0.4, 'pb')
for y in (3.25, 14.5, 33.5):
    via(2, x_pb, y, 'pb')
hwire(2, x_pb, m89['fingers'][1], 14.5, GATE_W, 'pb')

# ---- bias and reference ----
m1 = strip(9.3, TAIL_Y0, DIODE_W, 0.5, ['ibias'], ['vss', 'ibias'], {}, {'ibias': (IBIAS_Y, 'top')}, vss_down=True)
metal(1, m1['columns'][1] - 0.08, TAIL_Y0 + DIODE_W - 0.1, m1['columns'][1] + 0.08, IBIAS_Y + 0.1, 'ibias')
via(1, m1['columns'][1], IBIAS_Y, 'ibias')
m2 = strip(10.9, TAIL_Y0, 6.0, 0.5, ['ibias'], ['vss', 'vref'], {'vref': 6.0}, {'ibias': (IBIAS_Y, 'top')}, vss_down=True)
x_vref = m2['columns'][1]
r1 = rppd(x_vref - 0.5, 14.32, 1, 'vref')
via(2, x_vref, 6.0, 'vref')
vwire(3, x_vref, 6.0, TRUNK['vref'], 0.4, 'vref')
stack(x_vref, r1[1], 1, 3, 'vref')
via(3, x_vref, TRUNK['vref'], 'vref')

# C1 sits high over the bias column, where its vss plate covers only the slow vref and p_n trunks
x_cap, y_cap = 8.6, 28.6
pcell('cmim', x_cap, y_cap, {'w': '5u', 'l': '5u'})
island = x_cap + 6.4
metal(5, island - 0.5, TRUNK['vref'] - 0.5, island + 0.5, TRUNK['vref'] + 0.5, 'vref')
rect(TOPVIA1, island - 0.21, TRUNK['vref'] - 0.21, island + 0.21, TRUNK['vref'] + 0.21)
rect(TOPMETAL1, x_cap + 4.0, TRUNK['vref'] - 0.82, island + 0.7, TRUNK['vref'] + 0.82)
via(4, island, TRUNK['vref'], 'vref')
x_plate = x_cap - 0.3
stack(x_plate, y_cap + 4.5, 3, 5, 'vss')
vwire(3, x_plate, VSS_Y, y_cap + 4.5, 0.4, 'vss')
stack(x_plate, VSS_Y, 1, 3, 'vss')

# ---- swallow gate y ----
x_y = 15.2
y_columns = ['y_p', 'y_tl', 'y_p', 'y_tl', 'y_n', 'y_tl', 'y_p']
y_gates = ['modout_n', 'p_n', 'p_n', 'vref', 'vref', 'modout_n']
y_in = strip(x_y, PAIR_Y0, 3.6, 0.13, y_gates, y_columns,
             {'y_tl': PAIR_SRC, 'y_p': PAIR_N, 'y_n': PAIR_P},
             {'p_n': (G1, 'top'), 'vref': (G2, 'top'), 'modout_n': (G3, 'top')})
m44 = strip(x_y, TAIL_Y0, 6.0, 0.5, ['ibias'] * 4, ['vss', 'y_tl', 'vss', 'y_tl', 'vss'],
            {'y_tl': 6.0}, {'ibias': (IBIAS_Y, 'top')}, vss_down=True)
jumper(m44['columns'][1], 6.0, PAIR_SRC, 'y_tl', width=0.4)
x_yp, x_yn = y_in['columns'][0] - 0.4, y_in['columns'][-1] + 0.4
for net, x_load, track in (('y_p', x_yp, PAIR_N), ('y_n', x_yn, PAIR_P)):
    centre, bottom, _ = rppd(x_load - 0.5, 7.03, 1, net)
    hwire(2, x_load, y_in['columns'][0 if net == 'y_p' else 4], track, 0.5, net)
    vwire(3, x_load, track, bottom, 0.4, net)
    via(2, x_load, track, net)
    stack(x_load, bottom, 1, 3, net)
via(3, x_yp, TRUNK['y_p'], 'y_p')
for net, y_track, finger in (('p_n', G1, 1), ('vref', G2, 3), ('modout_n', G3, 5)):
    fx = y_in['fingers'][finger]
    vwire(3, fx, y_track, TRUNK[net], 0.4, net)
    via(2, fx, y_track, net)
    via(3, fx, TRUNK[net], net)
hwire(4, 1.0, y_in['fingers'][1], TRUNK['p_n'], 0.4, 'p_n')

# ---- fm and fs ----
ck = {'ck_p': (CKP_Y, 'bot'), 'ck_n': (CKN_Y, 'top')}

# fm: three inputs in A C B B C A order, hold pair A B B A A B, switch A B B A
fm_x = 21.0
fm = latch(fm_x, 'fm',
           {'M11': ('out_n', 'fm_n', 4, 3.6, G3), 'M12': ('y_p', 'fm_n', 4, 3.6, G1), 'M13': ('vref', 'fm_p', 4, 3.6, G2)},
           {'M14': ('fm_n', 'fm_p', 3, 4.0, G1), 'M15': ('fm_p', 'fm_n', 3, 4.0, G3)},
           {'M16': ('ck_n', 'fm_sa', 4, 4.0), 'M17': ('ck_p', 'fm_ho', 4, 4.0)},
           (8, 6.0), {'fm_n': (3.35, 'n'), 'fm_p': (3.35, 'p')},
           pattern(['M11', 'M13', 'M12', 'M12', 'M13', 'M11'], {'M11': 'fm_n', 'M12': 'fm_n', 'M13': 'fm_p'}, 'fm_sa'),
           (['fm_p', 'fm_ho', 'fm_n', 'fm_ho', 'fm_p', 'fm_ho', 'fm_n'], ['M14', 'M15', 'M15', 'M14', 'M14', 'M15']),
           pattern(['M16', 'M17', 'M17', 'M16'], {'M16': 'fm_sa', 'M17': 'fm_ho'}, 'fm_tl'))


def next_column(right):
    """A substrate tie strip between two columns, from the rail up past the pair row."""
    ptap(right + 0.4, 1.5, 1.0, 22.0)
    return right + 1.8


ptap(19.6, 1.5, 1.0, 22.0)

# fs: the pair A B B A A B B A A B, hold pair and switch in A B B A order
fs_x = next_column(fm['right'])
fs = latch(fs_x, 'fs',
           {'M19': ('fm_p', 'out_n', 5, 4.32, G3), 'M20': ('fm_n', 'out_p', 5, 4.32, G1)},
           {'M21': ('out_p', 'out_n', 4, 4.5, G1), 'M22': ('out_n', 'out_p', 4, 4.5, G3)},
           {'M23': ('ck_p', 'fs_sa', 6, 4.0), 'M24': ('ck_n', 'fs_ho', 6, 4.0)},
           (12, 6.0), {'out_n': (2.13, 'n'), 'out_p': (2.13, 'p')},
           (['out_n', 'fs_sa', 'out_p', 'fs_sa', 'out_n', 'fs_sa', 'out_p', 'fs_sa', 'out_n', 'fs_sa', 'out_p'],
            ['M19', 'M20', 'M20', 'M19', 'M19', 'M20', 'M20', 'M19', 'M19', 'M20']),
           pattern(['M21', 'M22', 'M22', 'M21'], {'M21': 'out_n', 'M22': 'out_p'}, 'fs_ho'),
           pattern(['M23', 'M24', 'M24', 'M23', 'M23', 'M24'], {'M23': 'fs_sa', 'M24': 'fs_ho'}, 'fs_tl'))

# fm's hold gates run on into fs's pair on G1 and G3, apart from each other
for track_y, net in ((G1, 'fm_n'), (G3, 'fm_p')):
    hwire(2, fm['hold']['fingers'][0], first_finger(fs['in'], net), track_y, GATE_W, net)

# ---- mm and ms ----
mm_x = next_column(fs['right'])
mm = latch(mm_x, 'mm',
           {'M26': ('modin_n', 'mm_p', 4, 3.6, G1), 'M27': ('out_p', 'mm_p', 4, 3.6, G3), 'M28': ('vref', 'mm_n', 4, 3.6, G2)},
           {'M29': ('mm_p', 'mm_n', 3, 4.0, G1), 'M30': ('mm_n', 'mm_p', 3, 4.0, G3)},
           {'M31': ('ck_n', 'mm_sa', 4, 4.0), 'M32': ('ck_p', 'mm_ho', 4, 4.0)},
           (8, 6.0), {'mm_p': (2.75, 'n'), 'mm_n': (2.75, 'p')},
           pattern(['M26', 'M28', 'M27', 'M27', 'M28', 'M26'], {'M26': 'mm_p', 'M27': 'mm_p', 'M28': 'mm_n'}, 'mm_sa'),
           (['mm_n', 'mm_ho', 'mm_p', 'mm_ho', 'mm_n', 'mm_ho', 'mm_p'], ['M29', 'M30', 'M30', 'M29', 'M29', 'M30']),
           pattern(['M31', 'M32', 'M32', 'M31'], {'M31': 'mm_sa', 'M32': 'mm_ho'}, 'mm_tl'))

ms_x = next_column(mm['right'])
ms = latch(ms_x, 'ms',
           {'M34': ('mm_p', 'modout_n', 4, 3.6, G1), 'M35': ('mm_n', 'modout_p', 4, 3.6, G3)},
           {'M36': ('modout_p', 'modout_n', 3, 4.0, G1), 'M37': ('modout_n', 'modout_p', 3, 4.0, G3)},
           {'M38': ('ck_p', 'ms_sa', 4, 4.0), 'M39': ('ck_n', 'ms_ho', 4, 4.0)},
           (8, 6.0), {'modout_n': (3.35, 'n'), 'modout_p': (3.35, 'p')},
           pattern(['M34', 'M35', 'M35', 'M34'], {'M34': 'modout_n', 'M35': 'modout_p'}, 'ms_sa'),
           (['modout_n', 'ms_ho', 'modout_p', 'ms_ho', 'modout_n', 'ms_ho', 'modout_p'], ['M36', 'M37', 'M37', 'M36', 'M36', 'M37']),
           pattern(['M38', 'M39', 'M39', 'M38'], {'M38': 'ms_sa', 'M39': 'ms_ho'}, 'ms_tl'))

# mm's hold gates run on into ms's pair the same way
for track_y, net in ((G1, 'mm_p'), (G3, 'mm_n')):
    hwire(2, mm['hold']['fingers'][0], first_finger(ms['in'], net), track_y, GATE_W, net)

# ---- clock buffer ----
# The buffer stands at the right end, so the four latches sit side by side and ck_p and ck_n
# run from it along straight Metal2 tracks, ck_p under and ck_n over the clocked pairs.
x_clk = next_column(ms['right'])
clk_columns = ['vss' if k % 2 == 0 else 'ck_tl' for k in range(33)]
m5 = strip(x_clk, TAIL_Y0, 6.0, 0.5, ['ibias'] * 32, clk_columns, {'ck_tl': 6.0}, {'ibias': (IBIAS_Y, 'top')}, vss_down=True)
for k in range(1, 33, 2):
    via(1, m5['columns'][k], 6.0, 'ck_tl', ny=3)
hwire(2, m5['columns'][1], m5['columns'][-2], 6.0, 1.6, 'ck_tl')

# pair at the left end of its tail, next to the latches
x_pair_clk = x_clk + 1.0
clk_units = ['M3', 'M4', 'M4', 'M3'] * 4
columns, gates = pattern(clk_units, {'M3': 'ck_n', 'M4': 'ck_p'}, 'ck_tl')
m34 = strip(x_pair_clk, SW_Y0, 4.0, 0.13, ['clk_p' if g == 'M3' else 'clk_n' for g in gates], columns,
            {'ck_p': SW_LOW, 'ck_tl': SW_MID, 'ck_n': SW_HIGH}, {'clk_p': (CKN_Y, 'top'), 'clk_n': (CKP_Y, 'bot')})
for k in (6, 16, 26):
    jumper(m34['columns'][k], 6.0, SW_MID, 'ck_tl', width=0.7, cuts=2)
label(2, (m34['fingers'][0] + m34['fingers'][-1]) / 2, CKN_Y, 'clk_p')
label(2, (m34['fingers'][0] + m34['fingers'][-1]) / 2, CKP_Y, 'clk_n')

# one jog joins the buffer's drains to the clock tracks
x_jog = x_pair_clk - 0.8
hwire(2, x_jog, m34['columns'][1], SW_HIGH, 0.5, 'ck_n')
hwire(2, x_jog, m34['columns'][3], SW_LOW, 0.5, 'ck_p')
jumper(x_jog, SW_HIGH, CKN_Y, 'ck_n')
jumper(x_jog, SW_LOW, CKP_Y, 'ck_p')

# loads R3 (ck_n) and R2 (ck_p) mirrored over the pair; vdd comes down to them on Metal3
for net, x_load, track in (('ck_n', x_pair_clk + 4.32, SW_HIGH), ('ck_p', x_pair_clk + 12.3, SW_LOW)):
    centre, bottom, top_head = rppd(x_load - 1.0, 1.93, 2, net, bottom=19.6)
    stack(x_load, bottom, 1, 3, net)
    vwire(3, x_load, track, bottom, 0.4, net)
    via(2, x_load, track, net)
    stack(x_load, top_head, 1, 3, 'vdd')
    vwire(3, x_load, top_head, VDD_Y, 0.6, 'vdd')
    via(2, x_load, VDD_Y, 'vdd', nx=2, ny=2)
x_end = next_column(m5['right']) - 0.4

# ---- clock tracks across the latches ----
hwire(2, fm['switch']['fingers'][0], x_jog, CKN_Y, 0.5, 'ck_n')
hwire(2, fm['switch']['fingers'][0], x_jog, CKP_Y, 0.5, 'ck_p')

# ---- trunks between stages on Metal4 ----
fm_fingers, mm_fingers = fm['in']['fingers'], mm['in']['fingers']
for net, y_track, x_riser in (('y_p', G1, fm_fingers[5]), ('vref', G2, fm_fingers[2]),
                              ('vref', G2, mm_fingers[2]), ('out_p', G3, mm_fingers[5])):
    vwire(3, x_riser, y_track, TRUNK[net], 0.4, net)
    via(2, x_riser, y_track, net)
    via(3, x_riser, TRUNK[net], net)
hwire(4, x_yp, fm_fingers[5], TRUNK['y_p'], 0.4, 'y_p')
hwire(4, x_vref, mm_fingers[2], TRUNK['vref'], 0.4, 'vref')
x_out_p, x_out_n = fs['loads']['out_p'], fs['loads']['out_n']
via(3, x_out_p, TRUNK['out_p'], 'out_p')
hwire(4, x_out_p, mm_fingers[5], TRUNK['out_p'], 0.4, 'out_p')
# out_n back to fm's inputs on Metal4, clear of the fm_p track
via(3, x_out_n, TRUNK['out_n'], 'out_n')
x_drop = fm_fingers[11]
vwire(3, x_drop, G3, TRUNK['out_n'], 0.4, 'out_n')
via(2, x_drop, G3, 'out_n')
via(3, x_drop, TRUNK['out_n'], 'out_n')
hwire(4, x_drop, x_out_n, TRUNK['out_n'], 0.4, 'out_n')
x_modout_n, x_modout_p = ms['loads']['modout_n'], ms['loads']['modout_p']
via(3, x_modout_n, TRUNK['modout_n'], 'modout_n')
hwire(4, y_in['fingers'][5], x_modout_n, TRUNK['modout_n'], 0.4, 'modout_n')

# ---- rails and bias line ----
hwire(2, m10['fingers'][0], m5['right'], IBIAS_Y, 0.4, 'ibias')
ptap(4.7, 0.5, x_end - 4.7, 1.0)
metal(1, 4.5, 0.0, x_end, RAIL_W, 'vss')
metal(2, 4.5, 0.0, x_end, RAIL_W, 'vss')
metal(1, 0.0, VDD_Y0, x_end, VDD_Y0 + RAIL_W, 'vdd')
metal(2, 0.0, VDD_Y0, x_end, VDD_Y0 + RAIL_W, 'vdd')
x = 5.5
while x < x_end - 1.0:
    via(1, x, VSS_Y, 'vss', nx=2, ny=3)
    via(1, x, VDD_Y, 'vdd', nx=2, ny=3)
    x += 5.0

# ---- ports ----
label(2, 6.0, VSS_Y, 'vss')
label(2, 6.0, VDD_Y, 'vdd')
label(2, m5['right'] - 1.0, IBIAS_Y, 'ibias')
label(2, mm_fingers[0], G1, 'modin_n')
hwire(2, mm_fingers[0] - 0.2, mm_fingers[0] + 0.6, G1 - 0.9, 0.4, 'modin_p')
label(2, mm_fingers[0], G1 - 0.9, 'modin_p')
for x_port, name in ((x_out_p, 'out_p'), (x_out_n, 'out_n'), (x_modout_p, 'modout_p'), (x_modout_n, 'modout_n')):
    label(3, x_port, 27.4, name)


# ---- pads under the minimum area ----
# A via stack leaves a lone 0.29 um pad on its middle metals, under the 0.144 um2 minimum,
# so every such island is grown to a 0.38 um square of its own net.
for level in (2, 3, 4):
    region = pya.Region(top.begin_shapes_rec(layout.layer(*METAL[level]))).merged()
    for polygon in region.each():
        if polygon.area() * 1e-6 < 0.144:
            box = polygon.bbox()
            net = next(net for layer, shape, net in shapes if layer == METAL[level] and shape.overlaps(box))
            cx, cy = box.center().x / 1000, box.center().y / 1000
            metal(level, cx - 0.19, cy - 0.19, cx + 0.19, cy + 0.19, net)


root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
target = os.path.join(root, 'build', 'gds', 'div23_first.gds')
os.makedirs(os.path.dirname(target), exist_ok=True)
bbox = top.dbbox()
print(f'div23_first: {bbox.width():.2f} x {bbox.height():.2f} um')
layout.write(target)
