#!/usr/bin/env python3
"""Pump core layout"""

import math
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "met2.pin": (69, 16), "met2.label": (69, 5), "met3.pin": (70, 16), "met3.label": (70, 5),
}

# finger and track pitches
FINGER_MAX = 4.0
SD = 0.45
TRACK = 0.3
TRACK_PITCH = 0.46
# The top channel's tracks run hundreds of micrometres, so they are spaced 1 um apart to cut the
# coupling that loads the ring nodes.
TOP_PITCH = 1.3
WIDE = {"gnd": 0.5, "vin": 0.5, "vout": 0.5, "vssg_drive": 0.5, "vssg_ring": 0.5}
TOP_WIDE = 2.0
DEVICE_GAP = 1.2
WELL_GAP = 2.0
CAP_GAP = 2.0
FINGER3 = 0.4
FINGER3_PITCH = 0.8
TAP_SPAN = 6.0
CHUNK = 8
ROW_MAX = 60.0
LABEL_CELLS = False
# ring stages along the row, stage 2 first, beside the clk_a and clk_b pins
RING_FOLD = [2, 1, 3, 0, 4]
PLATE_GAP = 1.4
UNIT_GAP = 1.2

layout = db.Layout()
layout.dbu = 0.001
LAYER = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return int(round(snap(value) * 1000))


def rect(cell, layer, x0, y0, x1, y1):
    cell.shapes(LAYER[layer]).insert(db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))


def cut_array(cell, layer, x0, y0, x1, y1, size, space, enclosure):
    """Square cuts centred in a box, as many as fit with the given enclosure."""
    count_x = max(1, int((x1 - x0 - 2 * enclosure + space + 1e-9) // (size + space)))
    count_y = max(1, int((y1 - y0 - 2 * enclosure + space + 1e-9) // (size + space)))
    start_x = snap((x0 + x1 - count_x * size - (count_x - 1) * space) / 2)
    start_y = snap((y0 + y1 - count_y * size - (count_y - 1) * space) / 2)
    for i in range(count_x):
        for j in range(count_y):
            x, y = start_x + i * (size + space), start_y + j * (size + space)
            rect(cell, layer, x, y, x + size, y + size)


def via1(cell, x, y):
    rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(cell, x, y):
    rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "met2", x - 0.185, y - 0.15, x + 0.185, y + 0.15)


# Netlist reading

def read_subcircuits(path, found=None):
    """Subcircuits of a SPICE file and the files it includes, as {name: (ports, elements, defaults)}."""
    found = {} if found is None else found
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text and not text.startswith("*"):
            lines.append(text)
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            read_subcircuits(Path(path).parent / words[1].strip("'\""), found)
        elif keyword == ".subckt":
            current = words[1]
            defaults = dict(word.lower().split("=", 1) for word in words[2:] if "=" in word)
            found[current] = ([word for word in words[2:] if "=" not in word], [], defaults)
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            found[current][1].append((words[0], nodes[:-1], nodes[-1], params))
    return found


def evaluate(text, scope):
    """A parameter value: a number, or a {expression} of the enclosing subcircuit's parameters."""
    if text.startswith("{") and text.endswith("}"):
        return float(eval(text[1:-1], {"__builtins__": {}}, scope))
    return number(text)


def devices(circuits, name, nets, prefix="", overrides=None):
    """The kit devices of a subcircuit, flattened, with evaluated sizes and the caller's nets."""
    ports, elements, defaults = circuits[name]
    scope = {key: evaluate(value, {}) for key, value in defaults.items()}
    scope.update(overrides or {})
    local = dict(zip(ports, nets))
    found = []
    for instance, nodes, model, params in elements:
        mapped = [local.get(node, prefix + node) for node in nodes]
        values = {key: evaluate(value, scope) for key, value in params.items()}
        if model.startswith("sky130_fd_pr__"):
            copies = int(values.pop("m", 1))
            found += [(prefix + instance + (f"_{k}" if copies > 1 else ""), mapped, model, values) for k in range(copies)]
        elif model in circuits:
            found += devices(circuits, model, mapped, prefix + instance + ".", values)
        else:
            raise SystemExit(f"{name}: unknown subcircuit {model}")
    return found


def number(text):
    if isinstance(text, float):
        return text
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    match = re.fullmatch(r"([0-9.eE+-]+)([a-z]*)", text)
    value = float(match.group(1))
    return value * scale.get(match.group(2)[:1], 1.0) if match.group(2) else value


# Devices

def mos(cell, x, y, w, l, fingers, model):
    """A MOS of equal fingers, drain and source strips pointing up, gate contact below on the left.
    Returns the terminals as (role, x centre, bottom of their metal) and the right edge."""
    def shape(layer, x0, y0, x1, y1):
        rect(cell, layer, x0, y + y0, x1, y + y1)

    def cuts(layer, x0, y0, x1, y1, size, space, enclosure):
        cut_array(cell, layer, x0, y + y0, x1, y + y1, size, space, enclosure)

    total = SD * (fingers + 1) + l * fingers
    shape("diff", x, 0, x + total, w)
    shape("nsdm" if "nfet" in model else "psdm", x - 0.125, -0.125, x + total + 0.125, w + 0.125)
    if "lvt" in model:
        shape("lvtn", x - 0.18, -0.18, x + total + 0.18, w + 0.18)
    terminals = []
    for k in range(fingers + 1):
        left = x + k * (SD + l)
        cuts("licon", left, 0, left + SD, w, 0.17, 0.17, 0.06)
        shape("li", left + 0.055, 0, left + SD - 0.055, w)
        cuts("mcon", left + 0.055, 0, left + SD - 0.055, w, 0.17, 0.19, 0.06)
        terminals.append(("s" if k % 2 == 0 else "d", left + SD / 2, y))

    # gate fingers on a bar below, contacted left of the diffusion
    for k in range(fingers):
        gate = x + SD + k * (SD + l)
        shape("poly", gate, -0.25, gate + l, w + 0.13)
    shape("poly", x - 0.9, -0.58, x + total - SD, -0.25)
    shape("licon", x - 0.76, -0.5, x - 0.59, -0.33)
    shape("npc", x - 0.86, -0.6, x - 0.49, -0.23)
    shape("li", x - 0.8, -0.58, x - 0.55, -0.25)
    shape("mcon", x - 0.76, -0.5, x - 0.59, -0.33)
    terminals.append(("g", x - 0.675, y - 0.56))
    return terminals, x + total


def tap(cell, x, y, kind):
    """A substrate or well tap strip, contacted, with its strip pointing up."""
    rect(cell, "tap", x, y, x + SD, y + 1.0)
    rect(cell, "psdm" if kind == "p" else "nsdm", x - 0.125, y - 0.125, x + SD + 0.125, y + 1.125)
    cut_array(cell, "licon", x, y, x + SD, y + 1.0, 0.17, 0.17, 0.12)
    rect(cell, "li", x + 0.055, y, x + SD - 0.055, y + 1.0)
    cut_array(cell, "mcon", x + 0.055, y, x + SD - 0.055, y + 1.0, 0.17, 0.19, 0.06)
    return [("b", x + SD / 2, y)], x + SD


def mim(cell, x, y, w, l):
    """A MIM unit: capm on a met3 bottom plate, met4 top plate. Returns the finger anchors."""
    rect(cell, "met3", x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)
    rect(cell, "capm", x, y, x + w, y + l)
    cut_array(cell, "via3", x, y, x + w, y + l, 0.2, 0.2, 0.2)
    rect(cell, "met4", x - 0.0, y, x + w, y + l)
    return x, x + w


# Cells

def device_plan(elements):
    """The row items of a block in order: substrate taps among the nfets, then each well with its taps."""
    items = []
    nfets = [e for e in elements if "nfet" in e[2]]
    pfets = [e for e in elements if "pfet" in e[2]]
    for element in nfets:
        items += [("n", element[1][3], chunk) for chunk in chunks(element)]
    wells = {}
    for element in pfets:
        wells.setdefault(element[1][3], []).append(element)
    for well, group in wells.items():
        items += [("p", well, chunk) for element in group for chunk in chunks(element)]
    return items


def chunks(element):
    """A wide device as parallel pieces of at most CHUNK fingers, so that a tap is never far from its diffusion."""
    instance, nodes, model, params = element
    w, l, fingers = mos_shape(params)
    pieces = []
    while fingers > 0:
        count = min(CHUNK, fingers)
        pieces.append((instance, nodes, model, {"w": w * count, "l": l, "fingers": count}))
        fingers -= count
    return pieces


def mos_shape(params):
    w, l = number(params["w"]), number(params["l"])
    if "fingers" in params:
        return snap(w / params["fingers"]), l, params["fingers"]
    fingers = max(1, math.ceil(w / FINGER_MAX - 1e-9))
    while abs(snap(w / fingers) - w / fingers) > 1e-6 and fingers < 4 * math.ceil(w / FINGER_MAX) + 4:
        fingers += 1
    return snap(w / fingers), l, fingers


def twin_last(nets):
    """A sort key that moves the second net of each differential pair (x_n after x_p, x_b after x_a) to
    the end, so the two nets of a pair never run side by side."""
    def second(net):
        return (net[-1] == "n" and net[:-1] + "p" in nets) or (net.endswith("_b") and net[:-1] + "a" in nets)
    return lambda net: (second(net), net)


def mos_length(params):
    w, l, fingers = mos_shape(params)
    return 0.9 + SD * (fingers + 1) + l * fingers + DEVICE_GAP


def draw_cell(name, ports, elements, children):
    """One block: rows of devices, each under a channel of one met2 track a net, capacitors above the last
    channel, and a met3 spine a net at the left joining its tracks. Ports leave at the bottom edge."""
    cell = layout.create_cell(name)
    mos_elements = [e for e in elements if "fet" in e[2]]
    caps = [e for e in elements if "cap_mim" in e[2]]
    unknown = [e for e in elements if e not in mos_elements and e not in caps]
    if unknown:
        raise SystemExit(f"{name}: no layout for {[e[0] for e in unknown]}")

    # cut the device list into rows of about ROW_MAX, keeping a well's devices together where they fit
    items = device_plan(mos_elements)
    rows, current, length = [], [], 0.0
    for item in items:
        step = mos_length(item[2][3]) + (WELL_GAP if item[0] == "p" else 0.0)
        if current and length + step > ROW_MAX:
            rows.append(current)
            current, length = [], 0.0
        current.append(item)
        length += step
    if current:
        rows.append(current)

    # every net that must reach more than one channel, or a port, gets a spine at the left
    places_of = {}
    for index, row in enumerate(rows):
        for kind, bulk, (_, nodes, _, _) in row:
            for node in set(nodes[:3]) | {bulk}:
                places_of.setdefault(node, set()).add(index)
    for _, nodes, _, _ in caps:
        for node in nodes:
            places_of.setdefault(node, set()).add("caps")
    spine_count = len({net for net, where in places_of.items() if len(where) > 1} | set(ports))
    row_left = 0.6 + FINGER3_PITCH * spine_count + 1.0
    y_base = 0.0
    channels = []   # (track_y by net, stubs of the row)
    for row in rows:
        x = row_left
        stubs, tops = [], [1.0]
        well, well_start, last_tap = None, None, -1e9
        for kind, bulk, (instance, nodes, model, params) in row:
            if (kind, bulk) != well:
                if well is not None and well[0] == "p":
                    rect(cell, "nwell", well_start - 0.3, y_base - 0.9, x - DEVICE_GAP + 0.3, y_base + max(tops) + 0.3)
                if kind == "p":
                    x += WELL_GAP
                well, well_start, last_tap = (kind, bulk), x, -1e9
            if x - last_tap > TAP_SPAN:
                terminals, right = tap(cell, x, y_base, "p" if kind == "n" else "n")
                stubs.append((bulk, terminals[0][1], terminals[0][2]))
                last_tap, x = x, right + DEVICE_GAP
            w, l, fingers = mos_shape(params)
            terminals, right = mos(cell, x + 0.9, y_base, w, l, fingers, model)
            drain, gate, source, _ = nodes
            for role, tx, ty in terminals:
                stubs.append(({"d": drain, "s": source, "g": gate}[role], tx, ty))
            tops.append(w)
            x = right + DEVICE_GAP
        if well is not None and well[0] == "p":
            rect(cell, "nwell", well_start - 0.3, y_base - 0.9, x - DEVICE_GAP + 0.3, y_base + max(tops) + 0.3)
        row_nets = {net for net, _, _ in stubs}
        row_nets = sorted(row_nets, key=twin_last(row_nets))
        y = y_base + max(tops) + 0.8
        track_y = {}
        for net in row_nets:
            width = WIDE.get(net, TRACK)
            track_y[net] = (y, y + width)
            y += width + TRACK_PITCH - TRACK
        channels.append((track_y, stubs, x))
        y_base = y + 1.5

    # capacitor blocks in a row above the last channel, one block a pair of nets, units on shared plates
    # The top-plate landing sits PLATE_GAP below the bottom plate, which must clear unrelated met3 by 1.2 um.
    blocks = {}
    for instance, nodes, model, params in caps:
        size = (number(params["w"]), number(params["l"]))
        blocks.setdefault((nodes[0], nodes[1], size), []).append(instance)
    cap_nets = {net for key in blocks for net in key[:2]}
    cap_nets = sorted(cap_nets, key=twin_last(cap_nets))
    y = y_base - 1.5 + 0.8 if rows else 0.0
    cap_track = {}
    for net in cap_nets:
        width = WIDE.get(net, TRACK)
        cap_track[net] = (y, y + width)
        y += width + TRACK_PITCH - TRACK
    cap_fingers = []
    cap_x = row_left
    landing = y + 1.0
    plate = landing + 0.4 + PLATE_GAP
    cap_right, cap_top = cap_x, plate
    for (top_net, bottom_net, (w, l)), units in blocks.items():
        columns = min(2, len(units))
        rows_here = math.ceil(len(units) / columns)
        width = columns * w + (columns - 1) * UNIT_GAP
        height = rows_here * l + (rows_here - 1) * UNIT_GAP
        left, right = cap_x, cap_x + width
        rect(cell, "met3", left - 0.14, plate, right + 0.14, plate + height + 0.28)
        rect(cell, "met4", left, plate + 0.14, right, plate + 0.14 + height)
        for k in range(len(units)):
            ux = left + (k % columns) * (w + UNIT_GAP)
            uy = plate + 0.14 + (k // columns) * (l + UNIT_GAP)
            rect(cell, "capm", ux, uy, ux + w, uy + l)
            cut_array(cell, "via3", ux, uy, ux + w, uy + l, 0.2, 0.2, 0.2)
        bottom_x = left + 0.2
        low, high = cap_track[bottom_net]
        rect(cell, "met3", bottom_x - FINGER3 / 2, low - 0.1, bottom_x + FINGER3 / 2, plate + 0.2)
        via2(cell, bottom_x, (low + high) / 2)
        cap_fingers.append((bottom_net, bottom_x))
        top_x = right - 0.6
        low, high = cap_track[top_net]
        rect(cell, "met4", top_x - 0.4, landing - 0.1, top_x + 0.4, plate + 0.5)
        rect(cell, "via3", top_x - 0.1, landing + 0.1, top_x + 0.1, landing + 0.3)
        rect(cell, "met3", top_x - FINGER3 / 2, low - 0.1, top_x + FINGER3 / 2, landing + 0.4)
        via2(cell, top_x, (low + high) / 2)
        cap_fingers.append((top_net, top_x))
        cap_x = right + CAP_GAP
        cap_right, cap_top = max(cap_right, right), max(cap_top, plate + height)

    # stubs to their tracks
    places = {}   # net: [(track low, high, extent xs)]
    for track_y, stubs, _ in channels:
        extent = {net: [] for net in track_y}
        for net, sx, sy in stubs:
            low, high = track_y[net]
            rect(cell, "met1", sx - 0.16, sy, sx + 0.16, high + 0.05)
            via1(cell, sx, (low + high) / 2)
            extent[net].append(sx)
        for net, xs in extent.items():
            places.setdefault(net, []).append((*track_y[net], xs))
    if cap_nets:
        extent = {net: [] for net in cap_nets}
        for net, fx in cap_fingers:
            extent[net].append(fx)
        for net, xs in extent.items():
            places.setdefault(net, []).append((*cap_track[net], xs))

    # spines at the left join a net's tracks and carry ports down to the bottom edge
    bottom = -1.5
    port_x = {}
    spine_nets = [net for net in sorted(places, key=lambda net: (net not in ports, *twin_last(places)(net)))
                  if net in ports or len(places[net]) > 1]
    for net in ports:
        if net not in places:
            raise SystemExit(f"{name}: port {net} touches nothing")
    for k, net in enumerate(spine_nets):
        fx = 0.6 + k * FINGER3_PITCH
        lows = [low for low, _, _ in places[net]]
        highs = [high for _, high, _ in places[net]]
        rect(cell, "met3", fx - FINGER3 / 2, bottom if net in ports else min(lows) - 0.1, fx + FINGER3 / 2, max(highs) + 0.1)
        for low, high, xs in places[net]:
            via2(cell, fx, (low + high) / 2)
            xs.append(fx)
        if net in ports:
            port_x[net] = fx
            if LABEL_CELLS:
                rect(cell, "met3.pin", fx - FINGER3 / 2, bottom, fx + FINGER3 / 2, bottom + 0.8)
                cell.shapes(LAYER["met3.label"]).insert(db.Text(net, db.Trans(um(fx), um(bottom + 0.4))))
    for net, tracks in places.items():
        for low, high, xs in tracks:
            rect(cell, "met2", min(xs) - 0.2, low, max(xs) + 0.2, high)
    right_edge = max([cap_right] + [x for _, _, x in channels]) + 1.0
    return cell, port_x, bottom, right_edge


def flatten(circuits, name, nets, prefix, leaves, found):
    """Instances of the drawn leaf cells under a subcircuit, with top-level nets, and the devices between."""
    ports, elements, _ = circuits[name]
    local = dict(zip(ports, nets))
    glue = []
    for instance, nodes, model, params in elements:
        mapped = [local.get(node, prefix + node) for node in nodes]
        if model in leaves:
            found.append((prefix + instance, model, mapped))
        elif model in circuits:
            glue += flatten(circuits, model, mapped, prefix + instance + ".", leaves, found)
        else:
            glue.append((prefix + instance, mapped, model, {key: evaluate(value, {}) for key, value in params.items()}))
    return glue


def assemble(circuits, top_name, leaves):
    """Doublers in a row above a channel of top-level tracks, the ring stages mirrored below it."""
    ports = circuits[top_name][0]
    instances = []
    glue = flatten(circuits, top_name, ports, "", set(leaves), instances)
    drawn = {name: draw_cell(name, circuits[name][0], devices(circuits, name, circuits[name][0]), circuits) for name in leaves}
    if glue:
        glue_ports = sorted({node for _, nodes, _, _ in glue for node in nodes})
        local = [(name, [glue_ports.index(node) for node in nodes], model, params) for name, nodes, model, params in glue]
        drawn["glue"] = draw_cell("glue", [f"n{k}" for k in range(len(glue_ports))],
                                  [(name, [f"n{k}" for k in nodes], model, params) for name, nodes, model, params in local], circuits)
        instances.append(("glue", "glue", glue_ports))
    top = layout.create_cell(top_name)

    # place the rows: three doublers above the channel, the ring between the other two below it
    doublers = [item for item in instances if item[1] == "doubler"]
    stages = [item for item in instances if item[1] == "ring_stage"]
    ring = [stages[k] for k in RING_FOLD if k < len(stages)] + [item for item in instances if item[1] == "glue"]
    split = (len(doublers) + 1) // 2
    upper = doublers[:split]
    lower = doublers[split:split + 1] + ring + doublers[split + 1:]
    fingers = []   # (net, x, +1 from the upper row, -1 from the lower row)
    gap = 3.0
    x = 0.0
    for name, cell_name, nets in upper:
        cell, port_x, bottom, width = drawn[cell_name]
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(um(x), um(-bottom)))))
        for port, net in zip(port_names(circuits, cell_name, nets), nets):
            fingers.append((net, x + port_x[port], +1))
        x += width + gap
    upper_width = x
    lower_width = sum(drawn[cell_name][3] + gap for _, cell_name, _ in lower)
    x = max(0.0, (upper_width - lower_width) / 2)
    for name, cell_name, nets in lower:
        cell, port_x, bottom, width = drawn[cell_name]
        names = port_names(circuits, cell_name, nets)
        while any(abs(x + port_x[port] - other) < FINGER3_PITCH for port in names for _, other, side in fingers if side > 0):
            x += FINGER3_PITCH
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.M0, db.Point(um(x), um(bottom)))))
        for port, net in zip(names, nets):
            fingers.append((net, x + port_x[port], -1))
        x += width + gap
    return top, fingers, max(upper_width, x)


def port_names(circuits, cell_name, nets):
    return circuits[cell_name][0] if cell_name in circuits else [f"n{k}" for k in range(len(nets))]


def route_top(top, fingers, width, ports):
    """One met2 track a net between the rows. Phases run the whole width, ports start at the left edge."""
    nets = {net for net, _, _ in fingers} | set(ports)
    nets = sorted(nets, key=lambda net: (net not in ports, *twin_last(nets)(net)))
    heights = {net: (TOP_WIDE if net in WIDE else TRACK) for net in nets}
    depth = sum(heights[net] + TOP_PITCH - TRACK for net in nets) + 2.0
    y, track_y = 1.0, {}
    for net in nets:
        track_y[net] = (y, y + heights[net])
        y += heights[net] + TOP_PITCH - TRACK
    # the upper row sits above the channel: shift its fingers' edge, the lower row's edge is at -depth
    extent = {net: [] for net in nets}
    for net, fx, side in fingers:
        low, high = track_y[net]
        if side > 0:
            rect(top, "met3", fx - FINGER3 / 2, low - 0.1, fx + FINGER3 / 2, depth)
        else:
            rect(top, "met3", fx - FINGER3 / 2, 0.0, fx + FINGER3 / 2, high + 0.1)
        via2(top, fx, (low + high) / 2)
        extent[net].append(fx)
    for net in nets:
        low, high = track_y[net]
        full = re.fullmatch(r"ph\d", net)
        left = -4.0 if net in ports else (0.0 if full else min(extent[net]) - 0.2)
        right = width if full else max(extent[net]) + 0.2
        rect(top, "met2", left, low, right, high)
        if net in ports:
            rect(top, "met2.pin", left, low, left + 1.0, high)
            top.shapes(LAYER["met2.label"]).insert(db.Text(net, db.Trans(um(left + 0.5), um((low + high) / 2))))
    return depth


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "build/gds/pump_core.gds"
    circuits = read_subcircuits(ROOT / "circuits/pump_core.sp")
    top, fingers, width = assemble(circuits, "pump_core", ["ring_stage", "doubler"])
    depth = route_top(top, fingers, width, circuits["pump_core"][0])
    # move the upper row above the channel
    for instance in list(top.each_inst()):
        trans = instance.trans
        if not trans.is_mirror():
            instance.transform(db.Trans(db.Point(0, um(depth))))
    top.flatten(False) if False else None
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv)
