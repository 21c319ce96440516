# Nagrin preamplifier layout

import os

import pya

# device sizes, as in cells/nagrin_preamp.spice
DEVICES = {
    "xq1": ("npn13G2", {"Nx": 10}),
    "xmsrc": ("pmosHV", {"w": "50u", "l": "1u", "ng": 10}),
    "xmcas": ("pmosHV", {"w": "40u", "l": "0.5u", "ng": 8}),
    "xmfc": ("pmosHV", {"w": "80u", "l": "0.5u", "ng": 16}),
    "xmsink": ("nmosHV", {"w": "80u", "l": "2u", "ng": 16}),
    "xmfol": ("pmos", {"w": "96u", "l": "0.2u", "ng": 24}),
    "xmfs": ("pmosHV", {"w": "120u", "l": "2u", "ng": 24}),
    "xmlim": ("nmosHV", {"w": "30u", "l": "0.5u", "ng": 6}),
    "xrsrc": ("rppd", {"w": "2u", "l": "49.6u"}),
    "xrsink": ("rppd", {"w": "2u", "l": "30.4u"}),
    "xrfd": ("rppd", {"w": "2u", "l": "15.5u"}),
    "xrf": ("rhigh", {"w": "0.5u", "l": "30.8u"}),
    "xcc": ("cmim", {"w": "23u", "l": "23u"}),
    "xcf": ("cmim", {"w": "11.5u", "l": "11.5u"}),
    "xct": ("cmim", {"w": "3.55u", "l": "3.55u"}),
}
RF_UNITS = 10
RF_PITCH = 1.6

OUTPUT = globals().get("out", "build/gds/nagrin_preamp.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
# size, space, space in arrays of 3 x 3 and more, margin to the metal's edge
CUTS = {"Cont": (0.16, 0.18, 0.2, 0.07), "Via1": (0.19, 0.22, 0.29, 0.05), "Via2": (0.19, 0.22, 0.29, 0.05),
        "Via3": (0.19, 0.22, 0.29, 0.05), "Via4": (0.19, 0.22, 0.29, 0.05), "TopVia1": (0.42, 0.42, 0.42, 0.42)}
GRID = 0.005

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("nagrin_preamp")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x1, y1, x2, y2):
    box = pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
    top.shapes(index[layer]).insert(box)
    return box


def cuts(layer, box, margin=None):
    size, space, wide_space, edge = CUTS[layer]
    edge = edge if margin is None else margin

    def counts(space):
        return [max(1, int((length - 2 * edge + space) / (size + space) + 1e-6)) for length in (box.width(), box.height())]

    columns, rows = counts(space)
    if min(columns, rows) >= 3:
        space = wide_space
        columns, rows = counts(space)
    pitch = size + space
    left = snap(box.center().x - (columns * pitch - space) / 2)
    bottom = snap(box.center().y - (rows * pitch - space) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            rect(layer, x, y, x + size, y + size)


def stack(box, low, high):
    """Metal pads over box from level low to level high (1 is Metal1), with the cuts between them."""
    for level in range(low, high + 1):
        rect(METALS[level - 1], box.left, box.bottom, box.right, box.top)
    for level in range(low, high):
        cuts(VIAS[level - 1], box)


def join(lower, upper, via):
    overlap = lower & upper
    if overlap.empty() or min(overlap.width(), overlap.height()) < 0.2:
        raise ValueError(f"{via} cannot join {lower} and {upper}")
    cuts(via, overlap)


def trunk(x, y1, y2, width=0.8):
    return rect("Metal3", x - width / 2, y1, x + width / 2, y2)


def label(layer, text, x, y):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, snap(x), snap(y)))
    top.shapes(layout.layer(number, 2)).insert(pya.DBox(snap(x) - 0.1, snap(y) - 0.1, snap(x) + 0.1, snap(y) + 0.1))


def place(name, params, x, y, rotation=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    trans = pya.DCplxTrans(1, rotation, False, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def shapes(cell, trans, layer):
    """The merged boxes of one layer of a placed cell, in the top cell's coordinates."""
    region = pya.Region(cell.begin_shapes_rec(index[layer])).merged()
    return [polygon.bbox().to_dtype(layout.dbu).transformed(trans) for polygon in region.each()]


def device(key, x, y, rotation=0):
    name, params = DEVICES[key]
    return place(name, params, x, y, rotation)


def width_of(key):
    return float(DEVICES[key][1]["w"].rstrip("u"))


def tie(kind, x, y, length):
    cell, trans = place(kind, {"w": f"{length:g}u", "l": "1u"}, x, y)
    metal = shapes(cell, trans, "Metal1")[0]
    bar = rect("Metal2", metal.left, metal.bottom, metal.right, metal.top)
    cuts("Via1", bar)
    return bar


def mos(key, x, y, thick=True, pmos=True):
    """A transistor with its gates joined by a poly bar on top. Its even source and drain strips
    go to a Metal2 bus over the lower half of the fingers, its odd strips to one over the upper half."""
    cell, trans = device(key, x, y)
    strips = sorted(shapes(cell, trans, "Metal1"), key=lambda box: box.left)
    gates = sorted(shapes(cell, trans, "GatPoly"), key=lambda box: box.left)
    active = max(shapes(cell, trans, "Activ"), key=lambda box: box.area())
    ceiling, middle = active.top, active.center().y

    # join the gates
    left, right = gates[0].left - 0.1, gates[-1].right + 0.1
    rect("GatPoly", left, ceiling + 0.18, right, ceiling + 0.68)
    rect("Metal1", left, ceiling + 0.25, right, ceiling + 0.61)
    bar = rect("Metal2", left, ceiling + 0.25, right, ceiling + 0.61)
    for gate in gates:
        centre = gate.center().x
        rect("Cont", centre - 0.08, ceiling + 0.35, centre + 0.08, ceiling + 0.51)
        rect("Via1", centre - 0.095, ceiling + 0.335, centre + 0.095, ceiling + 0.525)
    # cover the bar with the device's own implant and oxide
    if pmos:
        rect("pSD", active.left - 0.18, ceiling, active.right + 0.18, ceiling + 0.98)
    if thick:
        rect("ThickGateOx", active.left - 0.62, ceiling, active.right + 0.62, ceiling + 1.1)

    # bring the strips to their buses
    halves = [(active.bottom + 0.2, middle - 0.2), (middle + 0.2, ceiling - 0.2)]
    for number, strip in enumerate(strips):
        low, high = halves[number % 2]
        centre = strip.center().x
        cuts("Via1", rect("Metal1", centre - 0.125, low, centre + 0.125, high), 0.03)
    buses = [rect("Metal2", group[0].center().x - 0.125, low, group[-1].center().x + 0.125, high)
             for group, (low, high) in zip((strips[0::2], strips[1::2]), halves)]
    return {"even": buses[0], "odd": buses[1], "gate": bar, "active": active}


AMP_X = 46.0
NMOS_Y = 2.0
FOLD_WELL = (9.0, 18.2)
SUPPLY_WELL = (20.2, 29.4)

print("placing the amplifier rows")

# place the sink and limiter row
sink = mos("xmsink", AMP_X, NMOS_Y, pmos=False)
limiter = mos("xmlim", sink["active"].right + 0.62, NMOS_Y, pmos=False)
# The two oxide outlines are closer than TGO.e allows, so the gap between them is filled.
rect("ThickGateOx", sink["active"].right, NMOS_Y - 0.52, limiter["active"].left, sink["active"].top + 1.1)

# place the fold row, with the follower in its own well
cascode = mos("xmcas", AMP_X, FOLD_WELL[0] + 2.7)
clamp = mos("xmfc", cascode["active"].right + 1.16, FOLD_WELL[0] + 2.7)
fold_well = rect("NWell", AMP_X - 0.9, FOLD_WELL[0], clamp["active"].right + 0.72, FOLD_WELL[1])
# The follower's well is placed 3.0 from the fold well to meet NBL.c and NBL.d between the taps' nBuLay.
# The kit's deck took the two wells for one net only while the follower drain was on vss.
follower_x = fold_well.right + 3.0
follower = mos("xmfol", follower_x, FOLD_WELL[0] + 2.7, thick=False)
rect("NWell", follower_x - 0.6, FOLD_WELL[0], follower["active"].right + 0.6, FOLD_WELL[1])

# place the supply row
source = mos("xmsrc", AMP_X, SUPPLY_WELL[0] + 2.7)
follower_source = mos("xmfs", source["active"].right + 1.0, SUPPLY_WELL[0] + 2.7)
right_edge = follower_source["active"].right
rect("NWell", AMP_X - 0.9, SUPPLY_WELL[0], right_edge + 0.9, SUPPLY_WELL[1])

# tie the wells and the substrate
fold_tie = tie("ntap1", AMP_X, FOLD_WELL[0] + 0.7, clamp["active"].right - AMP_X)
out_tie = tie("ntap1", follower_x, FOLD_WELL[0] + 0.7, follower["active"].width())
supply_tie = tie("ntap1", AMP_X, SUPPLY_WELL[0] + 0.7, right_edge - AMP_X)
rail = tie("ptap1", 0.0, 0.0, right_edge)

print("placing the resistors")

# place xrsrc above the supply row and xrsink under the rail
cell, trans = device("xrsrc", right_edge - 20.9, SUPPLY_WELL[1] + 1.2, 90)
source_heads = sorted(shapes(cell, trans, "Metal1"), key=lambda box: box.left)
cell, trans = device("xrsink", AMP_X + 35.4, -3.2, 90)
sink_heads = sorted(shapes(cell, trans, "Metal1"), key=lambda box: box.left)

# place xrfd on the level of the follower drains, to the right of its well
drain_right = follower["active"].right + 4.3 + float(DEVICES["xrfd"][1]["l"].rstrip("u"))
cell, trans = device("xrfd", drain_right, follower["odd"].center().y - 1.0, 90)
drain_heads = sorted(shapes(cell, trans, "Metal1"), key=lambda box: box.left)

# place the Rf units between two dummies
units = []
for number in range(RF_UNITS + 2):
    cell, trans = device("xrf", 1.0 + number * RF_PITCH, 3.0)
    units.append(sorted(shapes(cell, trans, "Metal1"), key=lambda box: box.bottom))

print("placing the input device and the capacitors")

# place the npn
cell, trans = device("xq1", 24.5, 35.6)
npn_metal = sorted(shapes(cell, trans, "Metal1"), key=lambda box: box.bottom)
base, collector = npn_metal[0], npn_metal[-1]
emitter = shapes(cell, trans, "Metal2")[0]
ring = max(shapes(cell, trans, "Activ"), key=lambda box: box.area())

# contact its substrate ring
# The PCell draws the ring as bare Activ in pSD, so it becomes the guard ring only with these contacts.
RING = 0.5
sides = [pya.DBox(ring.left, ring.bottom, ring.right, ring.bottom + RING),
         pya.DBox(ring.left, ring.top - RING, ring.right, ring.top),
         pya.DBox(ring.left, ring.bottom + RING, ring.left + RING, ring.top - RING),
         pya.DBox(ring.right - RING, ring.bottom + RING, ring.right, ring.top - RING)]
for side in sides:
    rect("Metal1", side.left, side.bottom, side.right, side.top)
    cuts("Cont", side)

# place Cc under the npn, Cf and Ct over the Rf units
cell, trans = device("xcc", 21.1, 4.6)
cc_plate, cc_top = shapes(cell, trans, "Metal5")[0], shapes(cell, trans, "TopMetal1")[0]
# A small Cf is centred on the line of Ct, a large one kept clear of the in via stack below it.
cell, trans = device("xcf", 2.5, max(38.0, 43.75 - width_of("xcf") / 2))
cf_plate, cf_top = shapes(cell, trans, "Metal5")[0], shapes(cell, trans, "TopMetal1")[0]
cell, trans = device("xct", max(16.0, cf_plate.right + 1.4), 42.0)
ct_plate, ct_top = shapes(cell, trans, "Metal5")[0], shapes(cell, trans, "TopMetal1")[0]
top_edge = max(cf_plate.top, ct_plate.top + 2.0)

print("wiring")

# chain the Rf units
# Node n joins units n and n + 1, at their bottom ends for odd n, so fb and in are both on top.
for node in range(1, RF_UNITS):
    end = 0 if node % 2 else 1
    a, b = units[node][end], units[node + 1][end]
    rect("Metal1", a.left, a.bottom, b.right, b.top)

# short the dummies to vss
first, last = units[0], units[-1]
rect("Metal1", first[0].left, rail.center().y, first[0].right, first[0].top)
rect("Metal1", 0.1, first[1].bottom, first[1].right, first[1].top)
rect("Metal1", 0.1, rail.center().y, 0.5, first[1].top)
rect("Metal1", last[0].left, rail.center().y, last[0].right, last[0].top)
rect("Metal1", last[1].left, last[1].bottom, ring.left + RING, last[1].top)

# tie the guard ring to the rail
rect("Metal1", ring.left, rail.center().y, ring.left + 0.8, ring.bottom + RING)

# wire in: Rf, the base, the top plates of Cf and Ct
rf_in = units[RF_UNITS][1]
base_pad = rect("Metal1", base.left - 1.125, base.center().y - 0.25, base.left, base.center().y + 0.25)
# The base pad's Metal2 stops 0.375 short of the emitter strap, which is wide metal.
base_via = rect("Metal2", base_pad.left, base_pad.bottom, base_pad.right - 0.325, base_pad.top)
cuts("Via1", pya.DBox(base_via.left, base.bottom, base_via.right, base.top), 0.0)
rect("Metal2", rf_in.left, rf_in.bottom, base_via.right, rf_in.bottom + 0.55)
cuts("Via1", rf_in, 0.0)
in_stack = pya.DBox(16.9, rf_in.bottom + 0.05, 18.9, rf_in.bottom + 2.05)
stack(in_stack, 2, 6)
# The in column is widened onto a Cf or Ct top plate that ends closer to it than TM1.b, to leave no notch.
column_left = cf_top.right - 0.5 if in_stack.left - 1.64 < cf_top.right < in_stack.left else in_stack.left
column_right = ct_top.left + 0.5 if in_stack.right < ct_top.left < in_stack.right + 1.64 else in_stack.right
rect("TopMetal1", column_left, in_stack.bottom, column_right, ct_top.bottom + 0.6)
# strap Cf to in at the height of Ct, as far as the Cf top plate allows
# The strap covers the whole top plate, which the kit draws narrower than TM1.a for a cap under about 2.7u.
low, high = sorted((cf_top.bottom + 1.0, cf_top.top - 1.0))
strap_y = min(max(ct_top.center().y, low), high)
rect("TopMetal1", cf_top.left, strap_y - 1.0, max(ct_top.left + 0.5, in_stack.right), strap_y + 1.0)
label("Metal2", "in", 20.0, rf_in.bottom + 0.25)

# wire fb: Rf to the Cf bottom plate
rf_fb = units[1][1]
fb_stack = pya.DBox(rf_fb.left - 0.2, rf_fb.bottom, rf_fb.right + 0.2, rf_fb.bottom + 0.8)
stack(fb_stack, 1, 5)
rect("Metal5", fb_stack.left, fb_stack.bottom, fb_stack.right, cf_plate.bottom + 0.5)
label("Metal4", "fb", fb_stack.center().x, fb_stack.center().y)

# bring cal from the Ct bottom plate to the top edge
rect("Metal5", ct_plate.center().x - 0.8, ct_plate.top - 0.5, ct_plate.center().x + 0.8, top_edge)
label("Metal5", "cal", ct_plate.center().x, top_edge - 0.5)

# strap the emitter over the ring to the vssq pad
vssq_pad = pya.DBox(ring.right + 0.5, emitter.bottom + 0.2, ring.right + 1.7, emitter.top - 0.2)
rect("Metal2", emitter.right - 0.5, vssq_pad.bottom, vssq_pad.right, vssq_pad.top)
stack(vssq_pad, 2, 3)
rect("Metal3", vssq_pad.left, vssq_pad.bottom, vssq_pad.right, top_edge)
label("Metal3", "vssq", vssq_pad.center().x, top_edge - 0.5)

# wire fold: collector, source drain, cascode and clamp sources, fold well
collector_bar = rect("Metal2", collector.left, collector.bottom, collector.right, collector.top)
cuts("Via1", collector_bar)
collector_stack = pya.DBox(collector.right - 2.0, collector.bottom, collector.right, collector.top)
stack(collector_stack, 2, 3)
fold_x = source["odd"].right - 1.3
fold_link = rect("Metal4", collector_stack.left, collector.center().y - 0.4, fold_x + 0.4, collector.center().y + 0.4)
join(collector_stack, fold_link, "Via3")
fold_trunk = trunk(fold_x, fold_tie.bottom, fold_link.top)
join(fold_trunk, fold_link, "Via3")
fold_bus = rect("Metal2", cascode["even"].left, cascode["even"].bottom, clamp["even"].right, cascode["even"].top)
for bus in (fold_tie, fold_bus, source["odd"]):
    join(bus, fold_trunk, "Via2")

# wire hz: cascode and sink drains, follower gate, Cc top plate
hz_trunk = trunk(max(cascode["odd"].left, sink["odd"].left) + 0.6, sink["odd"].bottom, cascode["odd"].top)
for bus in (sink["odd"], cascode["odd"]):
    join(bus, hz_trunk, "Via2")
gate_x = follower["gate"].center().x
hz_link = rect("Metal4", hz_trunk.left, follower["gate"].center().y - 0.4, gate_x + 0.4, follower["gate"].center().y + 0.4)
join(hz_trunk, hz_link, "Via3")
gate_pad = trunk(gate_x, hz_link.bottom, hz_link.top)
join(follower["gate"], gate_pad, "Via2")
join(gate_pad, hz_link, "Via3")
island_y = min(12.5, cc_top.center().y)
cc_island = pya.DBox(cc_plate.right + 0.7, island_y - 1.0, cc_plate.right + 3.1, island_y + 1.0)
stack(cc_island, 4, 6)
# The strap covers the whole top plate, as the one on Cf does.
rect("TopMetal1", cc_top.left, cc_island.bottom, cc_island.right, cc_island.top)
cc_link = rect("Metal4", cc_island.left, cc_island.bottom, hz_trunk.right, cc_island.top)
join(hz_trunk, cc_link, "Via3")

# wire ssrc: source to xrsrc
head = source_heads[0]
head_pad = rect("Metal2", head.left, head.bottom, head.right, head.top)
cuts("Via1", head_pad)
ssrc_trunk = trunk(head.center().x, source["even"].bottom, head.top)
join(source["even"], ssrc_trunk, "Via2")
join(head_pad, ssrc_trunk, "Via2")

# wire vdd: supply tie, follower source, xrsrc
head = source_heads[-1]
head_pad = rect("Metal2", head.left, head.bottom, head.right, head.top)
cuts("Via1", head_pad)
join(head_pad, trunk(head.center().x, supply_tie.bottom, head.top), "Via2")
for x in (66.0, 80.0, head.center().x, 111.0):
    column = trunk(x, supply_tie.bottom, follower_source["even"].top)
    join(supply_tie, column, "Via2")
    join(follower_source["even"], column, "Via2")
label("Metal2", "vdd", 100.0, supply_tie.center().y)

# wire fs: follower source drain to the limiter drain
fs_trunk = trunk(limiter["odd"].right - 0.9, limiter["odd"].bottom, follower_source["odd"].top)
join(limiter["odd"], fs_trunk, "Via2")
join(follower_source["odd"], fs_trunk, "Via2")

# wire out: follower source and well, limiter source
out_trunk = trunk((limiter["even"].left + follower["even"].right) / 2, limiter["even"].bottom, follower["even"].top)
for bus in (limiter["even"], out_tie, follower["even"]):
    join(bus, out_trunk, "Via2")
label("Metal3", "out", out_trunk.center().x, out_trunk.center().y)

# wire fd: follower drains to xrfd, whose other end is on the rail
head = drain_heads[0]
drain_link = rect("Metal2", follower["odd"].right - 0.5, follower["odd"].bottom, head.right, follower["odd"].top)
cuts("Via1", head & drain_link)
head = drain_heads[-1]
rect("Metal1", head.left, rail.center().y, head.right + 0.7, head.top)

# wire vss: clamp drains, Cc bottom plate
column = trunk(clamp["odd"].right - 1.0, rail.bottom, clamp["odd"].top)
join(clamp["odd"], column, "Via2")
join(rail, column, "Via2")
tab_x = min(cc_plate.left + 3.1, cc_plate.center().x)
cc_tab = pya.DBox(tab_x - 1.0, rail.bottom, tab_x + 1.0, rail.top)
stack(cc_tab, 2, 5)
rect("Metal5", cc_tab.left, cc_tab.bottom, cc_tab.right, cc_plate.bottom + 0.5)
label("Metal2", "vss", 10.0, rail.center().y)

# wire ssink: sink source to xrsink, whose other end is on the rail
head = sink_heads[-1]
head_pad = rect("Metal2", head.left - 0.9, head.bottom, head.right, head.top)
cuts("Via1", head)
ssink_trunk = trunk(head.left - 0.5, head_pad.bottom, sink["even"].top)
join(head_pad, ssink_trunk, "Via2")
join(sink["even"], ssink_trunk, "Via2")
head = sink_heads[0]
rect("Metal1", head.left, head.bottom, head.right, rail.center().y)

# label the bias gates
for bias, name in ((source, "vsrc"), (follower_source, "vbp"), (cascode, "vcasc"), (clamp, "vclf"), (sink, "vsink"), (limiter, "vlim")):
    label("Metal2", name, bias["gate"].left + 0.4, bias["gate"].center().y)

# write the GDS
os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print(f"wrote {OUTPUT}: {box.width():.2f} x {box.height():.2f} um")
