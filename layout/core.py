#!/usr/bin/env python3
"""Draws the integrator core from Magic's sky130 device cells and writes its GDS and a PNG."""
import math
import os
import subprocess
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "layout")
DEVICES = os.path.join(BUILD, "devices")
PNG = os.path.join(ROOT, "doc", "plots", "core_layout.png")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PORTS = "vdd vss pd chop dem otap otan intp intn ib_ota ib_cmfb vcmo".split()

NWELL, DIFF, TAP, LI, MCON = (64, 20), (65, 20), (65, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
VIA3, MET4, VIA4, MET5 = (70, 44), (71, 20), (71, 44), (72, 20)
LABEL = {MET2: (69, 5), MET3: (70, 5)}

GRID = 0.005
TRACK_PITCH = 0.8
SPINE_PITCH = 0.8
SAME_GAP = 0.4
CLASS_GAP = 1.5
MAX_FINGER = 12.0
REST_WIDTH = 110.0
CAP_NETS = ["vss", "intp", "intn"]

# The dem drive nets swing rail to rail at every period. Charge that they couple
# into a swapped node lands on one side at one edge and on the other at the next,
# so it does not cancel and acts as an offset (4.7 nA a side from 7.7 fF of spine
# beside xota.sink2). Their spines keep QUIET_PITCHES from these nets, and their
# tracks never run in a lane next to one.
SIDED_NETS = {"xota." + n for n in "sink1 sink2 source1 source2 g1 g2 t1 t2 f1 f2 kt kn kp".split()}
SIDED_NETS |= {"op", "on", "gp", "gn", "intp", "intn", "cmc", "xcmfb.a"}
QUIET_PITCHES = 3

# Floorplan, top to bottom. "d:" is a dummy with every terminal on the bulk
# of the device it copies, "/n" draws 1/n of the width (the parts merge in LVS).
FLOORPLAN = [
    # tail units as a 3 x 3 Latin square, tail of the opposing cell on the diagonal
    ("xota", "d:xmt1a xmt1a xmt2a xmtc1 d:xmt1a xmpbb xmpc1 xmpc2"),
    ("xota", "d:xmt1a xmt2b xmpba xmt1b d:xmt1a xmpn "
             "d:xm3a1 xm3a1 xm3a2 xm4a1 xm4a2 xm4b1 xm4b2 xm3b1 xm3b2 d:xm3a1"),
    ("xota", "d:xmt1a xmtc2 xmt1c xmt2c d:xmt1a xmpnc "
             "d:xmc3a xmc3a xmc4a xmc4b xmc3b d:xmc3a"),
    # input pairs ABBA, each half in a well on its own source
    ("xota", "d:xm1/2 xm1/2 xm2/2 xm2/2 xm1/2 d:xm1/2 "
             "d:xmc1/2 xmc1/2 xmc2/2 xmc2/2 xmc1/2 d:xmc1/2"),
    # fixed output sources with their diode at the ends
    ("xota", "d:xmp1a/2 xmpbt/2 xmp1a/2 xmp2a/2 xmp2a/2 xmp1a/2 xmpbt/2 d:xmp1a/2"),
    # controlled output sources with the CMFB loads that copy them, then the dem
    # source crossing with its straight pair outside and its crossed pair inside
    ("xota", "d:xmp1b/2 xcmfb.xmla/2 xmp1b/2 xmp2b/2 xcmfb.xmlb/2 "
             "xcmfb.xmlb/2 xmp2b/2 xmp1b/2 xcmfb.xmla/2 d:xmp1b/2 "
             "d:xota.xdem.xsource_s1 xota.xdem.xsource_s1 xota.xdem.xsource_x1 "
             "xota.xdem.xsource_x2 xota.xdem.xsource_s2 "
             "d:xota.xdem.xsource_s1"),
    # dem drivers between the two crossings, pfets then nfets
    ("xota.xdem", "xdly1p xdly2p xsnand_p1 xsnand_p2 xsinv_p xxnor_p1 xxnor_p2 xxinv_p "
                  "xdly1n xdly2n xsnand_n1 xsnand_n2 xsinv_n xxnor_n1 xxnor_n2 xxinv_n"),
    ("", "rest pfet"),
    # dem sink crossing above the sinks, laid out as the source crossing
    ("xota.xdem", "d:xsink_s1 xsink_s1 xsink_x1 xsink_x2 xsink_s2 d:xsink_s1"),
    # fold sinks, cross-coupled over three rows
    ("xota", "d:xmn1a xmn1a xmn2a xmn2b xmn1b d:xmn1a xmnb"),
    ("xota", "d:xmn1a xmn2c xmn1c xmn1d xmn2d d:xmn1a xmnpc"),
    ("xota", "d:xmn1a xmn1e xmn2e xmn2f xmn1f d:xmn1a xmnbt"),
    # sink and output cascodes, CMFB tails ABBA on the nodes a and cmc
    ("xota", "xmnl1 xmnl2 xmnc1 xmnc2 "
             "d:xcmfb.xmta1 xcmfb.xmcna xcmfb.xmta1 xcmfb.xmta2 xcmfb.xmtb2 xcmfb.xmtb1 "
             "xcmfb.xmcnb d:xcmfb.xmta1"),
    # CMFB sensing pairs ABBA on the same nodes, degeneration resistors
    ("xcmfb", "d:xma1 xma1 xma2 xmb2 xmb1 d:xma1 xra xrb"),
    ("", "rest nfet"),
]

# MIM units, intp (p) and intn (n) in a common-centroid 2 x 4 array. No dummy
# units: a dummy MIM would be a new device in LVS.
CAPS = ["p n n p", "n p p n"]


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, half):
    rect(cell, layer, x - half, y - half, x + half, y + half)


# netlist

def read_subckts(path, subckts):
    folder = os.path.dirname(path)
    lines = []
    for raw in open(path):
        raw = raw.split("$")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw and not raw.startswith("*"):
            lines.append(raw)
    current = None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".include":
            read_subckts(os.path.join(folder, words[1].strip("\"'")), subckts)
        elif key == ".subckt":
            current = subckts[words[1]] = {"ports": words[2:], "items": []}
        elif key == ".ends":
            current = None
        elif current is not None and key.startswith("x"):
            nets = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=") for w in words[1:] if "=" in w)
            current["items"].append((words[0], nets[:-1], nets[-1], params))
    return subckts


def flatten(subckts, name, prefix="", netmap=None):
    devices = {}
    body = subckts[name]
    netmap = netmap or {p: p for p in body["ports"]}
    for inst, nets, model, params in body["items"]:
        local = [netmap.get(n, prefix + n) for n in nets]
        if model in subckts:
            inner = dict(zip(subckts[model]["ports"], local))
            devices.update(flatten(subckts, model, prefix + inst + ".", inner))
        else:
            devices[prefix + inst] = {"model": model, "nets": local,
                                      "w": float(params.get("w", 0)),
                                      "l": float(params.get("l", 0))}
    return devices


# device cells

def fingers(width):
    count = max(1, math.ceil(width / MAX_FINGER - 1e-9))
    while abs(width / count * 100 - round(width / count * 100)) > 1e-6:
        count += 1
    return count


def cell_name(model, w, l, nf):
    short = model.replace("sky130_fd_pr__", "")
    return f"{short}_w{w:g}_l{l:g}_nf{nf}".replace(".", "p")


def device_script(name, model, params):
    lines = [f"load {name} -force",
             f"set p [sky130::{model}_defaults]"]
    lines += [f"dict set p {k} {v}" for k, v in params.items()]
    lines += [f"sky130::{model}_draw $p", f"gds write {name}.gds"]
    return lines


def generate(specs):
    os.makedirs(DEVICES, exist_ok=True)
    script = []
    for name, (model, params) in sorted(specs.items()):
        if not os.path.exists(os.path.join(DEVICES, name + ".gds")):
            script += device_script(name, model, params)
    if script:
        with open(os.path.join(DEVICES, "gen.tcl"), "w") as out:
            out.write("\n".join(script + ["quit -noprompt", ""]))
        rc = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
        with open(os.path.join(DEVICES, "gen.log"), "w") as log:
            subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "gen.tcl"],
                           cwd=DEVICES, check=True, stdout=log, stderr=subprocess.STDOUT)
    cells = {}
    for name in specs:
        cells[name] = gdstk.read_gds(os.path.join(DEVICES, name + ".gds")).top_level()[0]
    return cells


def boxes(cell, layer):
    return [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]


def union_box(found):
    return (min(b[0][0] for b in found), min(b[0][1] for b in found),
            max(b[1][0] for b in found), max(b[1][1] for b in found))


def unit_info(cell, kind):
    """Terminal geometry of one generated cell, in its own coordinates."""
    info = {"cell": cell, "kind": kind}
    shapes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) != (235, 4)]
    info["box"] = union_box(shapes)
    ring = union_box(boxes(cell, TAP))
    info["ring"] = (ring[0] + 0.085, ring[1] + 0.085)
    wells = boxes(cell, NWELL)
    info["well"] = union_box(wells) if wells else None
    if kind == "res":
        ends = [b for b in boxes(cell, LI) if abs(b[1][0] - b[0][0] - 0.35) < 0.01
                and b[1][1] - b[0][1] < 5]
        info["ends"] = sorted(((b[0][0] + b[1][0]) / 2, b[0][1]) for b in ends)
        return info
    diff = union_box(boxes(cell, DIFF))
    metal = boxes(cell, MET1)
    info["stripes"] = sorted(((b[0][0] + b[1][0]) / 2, b[0][1]) for b in metal
                             if b[1][1] <= diff[3] + 0.01)
    info["gates"] = sorted(b for b in metal if b[0][1] > diff[3])
    return info


# placement

def parse_slot(token, prefix):
    dummy = token.startswith("d:")
    token = token[2:] if dummy else token
    name, _, parts = token.partition("/")
    if "." not in name and prefix:
        name = prefix + "." + name
    return name, int(parts or 1), dummy


def slot_spec(device, parts):
    model = device["model"]
    if "res_high_po" in model:
        # Magic reads a snake of n segments of length l as n (l + 0.13) - 4.29 um
        # (fitted at n = 10 and 20), so l is solved for the schematic's length. The
        # generator rounds l badly off the 10 nm grid.
        segments = 20
        length = (device["l"] + 4.29) / segments - 0.13
        return ("res", "sky130_fd_pr__res_high_po_0p35",
                {"l": round(length, 2), "nx": segments, "snake": 1})
    w = device["w"] / parts
    nf = fingers(w)
    kind = "pfet" if "pfet" in model else "nfet"
    return (kind, model, {"w": snap(w / nf), "l": device["l"], "nf": nf, "botc": 0})


def build_rows(devices):
    rows = []
    placed = {}
    for prefix, text in FLOORPLAN:
        if text.startswith("rest"):
            rows.append(text)
            continue
        row = []
        for token in text.split():
            name, parts, dummy = parse_slot(token, prefix)
            row.append((name, parts, dummy))
            if not dummy:
                placed[name] = placed.get(name, 0) + 1 / parts
        rows.append(row)
    for name, share in placed.items():
        if abs(share - 1) > 1e-6:
            sys.exit(f"layout: {name} is placed {share:g} times")
    expanded = []
    for row in rows:
        if not isinstance(row, str):
            expanded.append(row)
            continue
        kind = row.split()[1]
        rest = sorted((devices[n]["model"], n) for n in devices
                      if n not in placed and kind in devices[n]["model"])
        line, width = [], 0.0
        for model, name in rest:
            placed[name] = 1
            size = devices[name]["l"] + 2.0
            if width + size > REST_WIDTH:
                expanded.append(line)
                line, width = [], 0.0
            line.append((name, 1, False))
            width += size
        if line:
            expanded.append(line)
    missing = [n for n in devices if n not in placed and "cap_mim" not in devices[n]["model"]]
    if missing:
        sys.exit("layout: not in the floorplan: " + " ".join(missing))
    return expanded


class Slot:
    def __init__(self, name, device, unit, dummy):
        self.name, self.device, self.unit, self.dummy = name, device, unit, dummy
        self.x = 0.0

    @property
    def bulk(self):
        return self.device["nets"][-1]

    def net(self, terminal):
        if self.dummy or terminal == "b":
            return self.bulk
        if self.unit["kind"] == "res":
            return self.device["nets"][terminal]
        d, g, s, b = self.device["nets"]
        return {"d": d, "g": g, "s": s, "b": b}[terminal]

    def group(self):
        return (self.device["model"], self.bulk if self.unit["kind"] == "pfet" else "")


def noisy(net):
    return net == "dem" or net.startswith("xota.xdem.")


def clash(net, other):
    return (noisy(net) and other in SIDED_NETS) or (net in SIDED_NETS and noisy(other))


def main():
    subckts = read_subckts(os.path.join(ROOT, "cells", "core.spice"), {})
    devices = flatten(subckts, "core")
    rows = build_rows(devices)

    specs = {}
    row_slots = []
    for row in rows:
        slots = []
        for name, parts, dummy in row:
            kind, model, params = slot_spec(devices[name], parts)
            unit = cell_name(model, params.get("w", 0.35), params["l"], params.get("nf", params.get("nx")))
            specs[unit] = (model, params)
            slots.append((name, unit, kind, dummy))
        row_slots.append(slots)
    caps = [d for d in devices.values() if "cap_mim" in d["model"]]
    for net, key in zip(CAP_NETS[1:], "pn"):
        if sum(d["nets"][0] == net for d in caps) != " ".join(CAPS).split().count(key):
            sys.exit(f"layout: the MIM array does not match the units on {net}")
    cap = caps[0]
    cap_unit = cell_name(cap["model"], cap["w"], cap["l"], 1)
    specs[cap_unit] = (cap["model"], {"w": cap["w"], "l": cap["l"]})
    cells = generate(specs)
    units = {}

    top = gdstk.Cell("core")
    library = gdstk.Library("core_lib", unit=1e-6, precision=1e-9)

    # rows in x
    layout_rows = []
    for slots in row_slots:
        row, cursor, last = [], 0.0, None
        for name, unit_name, kind, dummy in slots:
            if unit_name not in units:
                units[unit_name] = unit_info(cells[unit_name], kind)
            slot = Slot(name, devices[name], units[unit_name], dummy)
            box = slot.unit["box"]
            if last is not None:
                cursor += SAME_GAP if slot.group() == last.group() else CLASS_GAP
            slot.x = snap(cursor - box[0])
            cursor = slot.x + box[2]
            row.append(slot)
            last = slot
        layout_rows.append(row)
    width = max(row[-1].x + row[-1].unit["box"][2] for row in layout_rows)

    # terminals per channel: gates go up into channel 2i, the rest down into 2i+1
    channels = [[] for _ in range(2 * len(layout_rows))]
    for index, row in enumerate(layout_rows):
        for slot in row:
            unit = slot.unit
            down = channels[2 * index + 1]
            down.append((slot.net("b"), slot.x + unit["ring"][0], slot, "ring"))
            if unit["kind"] == "res":
                for terminal, (x, _) in enumerate(unit["ends"]):
                    down.append((slot.net(terminal), slot.x + x, slot, ("end", terminal)))
                continue
            for k, (x, _) in enumerate(unit["stripes"]):
                down.append((slot.net("s" if k % 2 == 0 else "d"), slot.x + x, slot, ("stripe", k)))
            gates = unit["gates"]
            middle = (gates[0][0][0] + gates[-1][1][0]) / 2
            channels[2 * index].append((slot.net("g"), slot.x + middle, slot, "gate"))

    # spines: the capacitor nets in a column right of the rows, every other net
    # that spans channels near the middle of its terminals
    seen, where = {}, {}
    for index, terminals in enumerate(channels):
        for net, x, *_ in terminals:
            seen.setdefault(net, set()).add(index)
            where.setdefault(net, []).append(x)
    # intp and intn sit two pitches apart to keep their coupling down
    spine_x = {net: snap(width + 3 + k * SPINE_PITCH) for k, net in zip((0, 1, 3), CAP_NETS)}
    taken = []
    for net in sorted(seen, key=lambda n: min(seen[n]) - max(seen[n])):
        if net in spine_x or len(seen[net]) < 2:
            continue
        low, high = min(seen[net]), max(seen[net])
        xs = sorted(where[net])
        home = round(xs[len(xs) // 2] / SPINE_PITCH)
        for step in range(1000):
            k = home + (step + 1) // 2 * (1 if step % 2 else -1)
            x = snap(k * SPINE_PITCH)
            near = [(tx, tnet) for tx, tl, th, tnet in taken if low <= th and tl <= high]
            if 1 < x < width - 1 and not any(
                    x == tx or (clash(net, tnet) and abs(x - tx) < QUIET_PITCHES * SPINE_PITCH - 1e-6)
                    for tx, tnet in near):
                break
        taken.append((x, low, high, net))
        spine_x[net] = x

    # tracks: left-edge packing of each net's span
    tracks = []
    for terminals in channels:
        spans = {}
        for net, x, *_ in terminals:
            lo, hi = spans.get(net, (x, x))
            spans[net] = (min(lo, x), max(hi, x))
        for net in spans:
            if net in spine_x:
                spans[net] = (min(spans[net][0], spine_x[net]), max(spans[net][1], spine_x[net]))
        lanes, assigned = [], {}
        for net, (lo, hi) in sorted(spans.items(), key=lambda item: item[1][0]):
            def free(lane):
                if lanes[lane] and lanes[lane][-1][1] + 1.0 >= lo:
                    return False
                return not any(clash(net, other) and olo <= hi and lo <= ohi
                               for side in (lane - 1, lane + 1) if 0 <= side < len(lanes)
                               for olo, ohi, other in lanes[side])
            lane = next((k for k in range(len(lanes)) if free(k)), None)
            while lane is None:
                lanes.append([])
                lane = len(lanes) - 1 if free(len(lanes) - 1) else None
            lanes[lane].append((lo, hi, net))
            assigned[net] = (lane, lo, hi)
        tracks.append((len(lanes), assigned))

    # rows and channels in y, top down
    y = 0.0
    lane_y, row_bottom = [], []
    for index, row in enumerate(layout_rows):
        count, _ = tracks[2 * index]
        y -= 1.0
        lane_y.append([snap(y - k * TRACK_PITCH) for k in range(count)][::-1])
        y -= max(count - 1, 0) * TRACK_PITCH + 1.2
        height = max(s.unit["box"][3] - s.unit["box"][1] for s in row)
        y = snap(y - height)
        row_bottom.append(y)
        count, _ = tracks[2 * index + 1]
        y -= 1.2
        lane_y.append([snap(y - k * TRACK_PITCH) for k in range(count)])
        y -= max(count - 1, 0) * TRACK_PITCH + 1.0
    bottom = y

    # devices, well bridges between neighbours of one group
    for index, row in enumerate(layout_rows):
        for k, slot in enumerate(row):
            slot.y = snap(row_bottom[index] - slot.unit["box"][1])
            top.add(gdstk.Reference(slot.unit["cell"], (slot.x, slot.y)))
            if k and slot.unit["well"] and row[k - 1].group() == slot.group():
                left, right = row[k - 1], slot
                lw, rw = left.unit["well"], right.unit["well"]
                rect(top, NWELL, left.x + lw[2] - 0.01, max(left.y + lw[1], right.y + rw[1]),
                     right.x + rw[0] + 0.01, min(left.y + lw[3], right.y + rw[3]))

    # jumpers from each terminal to its track
    spine_span, labelled = {}, set()
    for index, terminals in enumerate(channels):
        _, assigned = tracks[index]
        for net, (lane, lo, hi) in assigned.items():
            ty = lane_y[index][lane]
            rect(top, MET2, lo - 0.25, ty - 0.2, hi + 0.25, ty + 0.2)
            if net in PORTS and net not in spine_x and net not in labelled:
                labelled.add(net)
                top.add(gdstk.Label(net, (snap(lo), ty), layer=LABEL[MET2][0], texttype=LABEL[MET2][1]))
            if net in spine_x:
                square(top, VIA2, spine_x[net], ty, 0.1)
                low, high = spine_span.get(net, (ty, ty))
                spine_span[net] = (min(low, ty), max(high, ty))
        for net, x, slot, what in terminals:
            ty = lane_y[index][assigned[net][0]]
            unit = slot.unit
            if what == "gate":
                gates = unit["gates"]
                g0, g1 = gates[0], gates[-1]
                rect(top, MET1, slot.x + g0[0][0], slot.y + g0[0][1], slot.x + g1[1][0], slot.y + g0[1][1])
                rect(top, MET1, x - 0.13, slot.y + g0[0][1], x + 0.13, ty)
            elif what == "ring":
                rx, ry = unit["ring"]
                square(top, MCON, x, slot.y + ry, 0.085)
                rect(top, MET1, x - 0.145, slot.y + ry + 0.145, x + 0.145, ty)
            elif what[0] == "end":
                end_y = slot.y + unit["ends"][what[1]][1] + 0.3
                square(top, MCON, x, end_y, 0.085)
                rect(top, MET1, x - 0.145, end_y + 0.145, x + 0.145, ty)
            else:
                start = slot.y + unit["stripes"][what[1]][1]
                rect(top, MET1, x - 0.115, start + 0.1, x + 0.115, ty)
            square(top, MET1, x, ty, 0.16)
            square(top, VIA1, x, ty, 0.075)

        # Pads of one net on neighbouring stripes of a short device (a dummy's source
        # and drain) sit closer than the met1 spacing, so they are joined.
        pads = sorted((net, x) for net, x, *_ in terminals)
        for (net, x), (other, next_x) in zip(pads, pads[1:]):
            if net == other and next_x - x < 0.6:
                ty = lane_y[index][assigned[net][0]]
                rect(top, MET1, x - 0.16, ty - 0.16, next_x + 0.16, ty + 0.16)

    # capacitor array under the rows, bottom plates on one met3 sheet with a strap to the vss spine
    cap_cell = cells[cap_unit]
    library.add(cap_cell)
    cbox = union_box([p.bounding_box() for p in cap_cell.polygons])
    top_plate = union_box([b for b in boxes(cap_cell, MET4) if b[0][0] < 0])
    plate_x = (top_plate[0] + top_plate[2]) / 2
    pitch_x, pitch_y = cbox[2] - cbox[0] + 1.5, cbox[3] - cbox[1] + 1.5
    left, upper = -cbox[0], bottom - 3.0 - cbox[3]
    centers = {"p": [], "n": []}
    for r, line in enumerate(CAPS):
        for c, net in enumerate(line.split()):
            cx, cy = snap(left + c * pitch_x), snap(upper - r * pitch_y)
            top.add(gdstk.Reference(cap_cell, (cx, cy)))
            centers[net].append((r, cx + plate_x, cy))
    array = (0, upper - pitch_y + cbox[1], left + 3 * pitch_x + cbox[2], upper + cbox[3])
    rect(top, MET3, array[0], array[1], array[2], array[3])
    middle = snap((array[1] + array[3]) / 2)
    rect(top, MET3, array[2] - 1.0, middle - 0.5, spine_x["vss"] + 0.2, middle + 0.5)
    low, high = spine_span["vss"]
    spine_span["vss"] = (min(low, middle - 0.3), high)

    # intp on met4 buses above and below the array
    for r, bus_y in ((0, array[3] + 1.0), (1, array[1] - 1.0)):
        plates = [(x, y) for row, x, y in centers["p"] if row == r]
        for x, y in plates:
            edge = y + (top_plate[3] if r == 0 else top_plate[1])
            rect(top, MET4, x - 1.0, edge, x + 1.0, bus_y)
        rect(top, MET4, min(x for x, _ in plates) - 1.0, bus_y - 0.5, spine_x["intp"] + 0.3, bus_y + 0.5)
        square(top, VIA3, spine_x["intp"], bus_y, 0.1)
        low, high = spine_span["intp"]
        spine_span["intp"] = (min(low, bus_y - 0.3), high)

    # intn on met5 straps through the middle of each row
    for r in (0, 1):
        plates = [(x, y) for row, x, y in centers["n"] if row == r]
        strap_y = plates[0][1]
        for x, y in plates:
            square(top, VIA4, x, y, 0.4)
        rect(top, MET5, min(x for x, _ in plates) - 0.8, strap_y - 0.8, spine_x["intn"] + 0.8, strap_y + 0.8)
        square(top, VIA4, spine_x["intn"], strap_y, 0.4)
        square(top, MET4, spine_x["intn"], strap_y, 0.6)
        square(top, VIA3, spine_x["intn"], strap_y, 0.1)
        low, high = spine_span["intn"]
        spine_span["intn"] = (min(low, strap_y - 0.3), high)

    # spines and port labels
    for net, x in spine_x.items():
        low, high = spine_span[net]
        rect(top, MET3, x - 0.2, low - 0.3, x + 0.2, high + 0.3)
        if net in PORTS:
            top.add(gdstk.Label(net, (x, snap(high)), layer=LABEL[MET3][0], texttype=LABEL[MET3][1]))

    # lower left corner to the origin
    (x0, y0), _ = top.bounding_box()
    shift = (-snap(x0), -snap(y0))
    for polygon in top.polygons:
        polygon.translate(shift)
    for item in top.references + top.labels:
        item.origin = (snap(item.origin[0] + shift[0]), snap(item.origin[1] + shift[1]))

    for unit in units.values():
        library.add(unit["cell"])
    library.add(top)
    os.makedirs(BUILD, exist_ok=True)
    library.write_gds(os.path.join(BUILD, "core.gds"))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"core: {x1 - x0:.1f} x {y1 - y0:.1f} um, {sum(len(r) for r in layout_rows)} device slots, "
          f"{len(spine_x)} spines")
    draw_png(top)


def draw_png(top):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    colours = [(NWELL, "#c8c8a0"), (DIFF, "#3c9c3c"), ((66, 20), "#d04040"), (LI, "#a070c0"),
               (MET1, "#4060e0"), (MET2, "#e0a020"), (MET3, "#20b0b0"), ((89, 44), "#a0a0a0"),
               (MET4, "#8040a0"), (MET5, "#c06080")]
    flat = top.copy("flat").flatten()
    (x0, y0), (x1, y1) = flat.bounding_box()
    figure, axes = plt.subplots(figsize=(1.5 + 9 * (x1 - x0) / (y1 - y0), 9.5), dpi=120)
    for layer, colour in colours:
        shapes = [p.points for p in flat.polygons if (p.layer, p.datatype) == layer]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.45))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("Integrator core, SKY130")
    figure.tight_layout()
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    figure.savefig(PNG)


if __name__ == "__main__":
    main()
