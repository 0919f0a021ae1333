import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KIT, KIT + "/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers the library SG13_dev

# DEVICES
# name, w, l (um), ng, drain, gate, source
# Every PMOS well is tied to its source.
SINKS = [
    ("dummy", 3, 12, 1, "VSS", "VSS", "VSS"),
    ("xsink1a", 3, 12, 1, "fold1", "nbias", "VSS"),
    ("xsink1c", 1.5, 12, 1, "fold1", "nbias", "VSS"),
    ("xsink2a", 3, 12, 1, "fold2", "nbias", "VSS"),
    ("xsink2c", 1.5, 12, 1, "fold2", "nbias", "VSS"),
    ("xsink1b", 3, 12, 1, "fold1", "nbias", "VSS"),
    ("dummy", 3, 12, 1, "VSS", "VSS", "VSS"),
    ("xnbias", 3, 12, 1, "nbias", "nbias", "VSS"),
    ("xatail1", 3, 12, 1, "atail", "nbias", "VSS"),
    ("xatail2", 3, 12, 1, "atail", "nbias", "VSS"),
    ("xasink", 4, 12, 1, "DROPOUT", "nbias", "VSS"),
]
CASCODES = [
    ("dummy", 2, 1, 1, "VSS", "VSS", "VSS"),
    ("xcasc1", 2, 1, 1, "mirror", "ncasc", "fold1"),
    ("xcasc2", 2, 1, 1, "VA", "ncasc", "fold2"),
    ("xcasc1", 2, 1, 1, "mirror", "ncasc", "fold1"),
    ("xcasc1", 2, 1, 1, "mirror", "ncasc", "fold1"),
    ("xcasc2", 2, 1, 1, "VA", "ncasc", "fold2"),
    ("xcasc1", 2, 1, 1, "mirror", "ncasc", "fold1"),
    ("dummy", 2, 1, 1, "VSS", "VSS", "VSS"),
    ("xncasc", 0.5, 8, 1, "ncasc", "ncasc", "VSS"),
    ("xadiode", 0.5, 4, 1, "DROPOUT", "DROPOUT", "VSS"),
    ("xaref", 4, 2, 1, "arefd", "REFSLOW", "atail"),
    ("xafb", 4, 2, 1, "fbside", "FB", "atail"),
    ("xssreset", 2, 0.45, 1, "REFSLOW", "HOLD", "VSS"),
]
BUFFER_NMOS = [
    ("xnb", 2, 4, 1, "nb", "nb", "VSS"),
    ("xns", 16, 4, 8, "x", "nb", "VSS"),
    ("xmd", 0.45, 2, 1, "x", "x", "VSS"),
    ("xm2", 4, 0.45, 2, "GATE", "x", "s2"),
    ("xms", 8, 0.45, 2, "s2", "hl", "VSS"),
    ("xnh", 0.45, 20, 1, "h", "VIN", "hs"),
    ("xi1n", 0.45, 1, 1, "HOLD", "h", "VSS"),
    ("xi2n", 0.45, 1, 1, "hl", "HOLD", "VSS"),
    ("xn3", 0.45, 0.45, 1, "p", "x", "VSS"),
    ("xi3n", 0.45, 0.45, 1, "q", "p", "VSS"),
    ("xpd", 25, 1, 4, "GATE", "DROPOUT", "VSS"),
    ("xpinh", 2.5, 4, 1, "p", "DROPOUT", "VSS"),
]
# in wells of their own, the input pair in common centroid and the follower on GATE
INPUT_PAIR = [
    ("xinfb", 10, 1, 2, "fold1", "FB", "tail1"),
    ("xinref", 10, 1, 2, "fold2", "REFSLOW", "tail2"),
    ("xinref", 10, 1, 2, "fold2", "REFSLOW", "tail2"),
    ("xinfb", 10, 1, 2, "fold1", "FB", "tail1"),
    ("xm1", 20, 0.45, 4, "x", "VA", "GATE"),
]
MIRROR = [
    ("dummy", 8, 16, 1, "VIN", "VIN", "VIN"),
    ("xmir1", 8, 16, 1, "mirror", "mirror", "VIN"),
    ("xmir2", 8, 16, 1, "VA", "mirror", "VIN"),
    ("xmir1", 8, 16, 1, "mirror", "mirror", "VIN"),
    ("xmir1", 8, 16, 1, "mirror", "mirror", "VIN"),
    ("xmir2", 8, 16, 1, "VA", "mirror", "VIN"),
    ("xmir1", 8, 16, 1, "mirror", "mirror", "VIN"),
    ("dummy", 8, 16, 1, "VIN", "VIN", "VIN"),
]
UNITS = [
    ("xibn1", 4, 2, 1, "IBN", "IBN", "VIN"),
    ("xibn2", 4, 2, 1, "IBN", "IBN", "VIN"),
    ("xtail1", 4, 4, 1, "tail1", "IBN", "VIN"),
    ("xtail2", 4, 4, 1, "tail2", "IBN", "VIN"),
    ("xpbn", 4, 2, 1, "nbias", "IBN", "VIN"),
    ("xpbc", 4, 2, 1, "ncasc", "IBN", "VIN"),
    ("xapd", 4, 2, 1, "arefd", "arefd", "VIN"),
    ("xapm", 4, 2, 1, "DROPOUT", "arefd", "VIN"),
    ("xafd", 4, 2, 1, "fbside", "fbside", "VIN"),
    ("xpb", 4, 2, 1, "nb", "IBN", "VIN"),
    ("xph", 8, 2, 1, "h", "IBN", "VIN"),
    ("xp3", 4, 8, 1, "p", "IBN", "VIN"),
    ("xpu", 104, 2, 26, "GATE", "IBN", "VIN"),
    ("xm4", 4, 0.45, 1, "GATE", "q", "VIN"),
    ("xsw", 10, 0.45, 2, "GATE", "hl", "VIN"),
    ("xgd", 2, 0.45, 1, "GATE", "GATE", "VIN"),
    ("xi1p", 0.45, 1, 1, "HOLD", "h", "VIN"),
    ("xi2p", 0.45, 1, 1, "hl", "HOLD", "VIN"),
    ("xi3p", 0.45, 0.45, 1, "q", "p", "VIN"),
]
# LARGE-SIGNAL RECOVERY
# at the right end of both rows, each matched group side by side
RECOVERY_NMOS = [
    ("xsinkdown", 2.5, 2, 1, "down", "reference", "VSS"),
    ("xreference", 2, 2, 1, "reference", "reference", "VSS"),
    ("xsinkup", 2.5, 2, 1, "up", "reference", "VSS"),
    ("xrectifydown", 2, 2, 1, "down", "down", "VSS"),
    ("xrectifyup", 2, 2, 1, "up", "up", "VSS"),
    ("xupcopy", 4, 2, 1, "upgate", "up", "VSS"),
    ("xdownshape", 2, 2, 1, "shape", "down", "VSS"),
    ("xdowncopy", 2, 2, 1, "downsource", "down", "VSS"),
    ("xpullreference", 2, 2, 1, "pullref", "pullref", "VSS"),
    ("xpullsink", 2.8, 2, 1, "pullexcess", "pullref", "VSS"),
    ("xpullrectify", 2, 2, 1, "pullexcess", "pullexcess", "VSS"),
    ("xpullcopy", 8, 2, 1, "pullsource", "pullexcess", "VSS"),
    ("xpullgatediode", 0.5, 20, 1, "pullgate", "pullgate", "VSS"),
    ("xpullleak", 0.5, 8, 1, "pullgate", "holdref", "VSS"),
    ("xholdref", 0.5, 8, 1, "holdref", "holdref", "VSS"),
    ("xpull", 100, 0.5, 20, "VOUT", "pullgate", "VSS"),
]
RECOVERY_UNITS = [
    ("xsenseva", 16, 1, 2, "down", "VA", "tail"),
    ("xsenseshape", 16, 1, 2, "up", "shape", "tail"),
    ("xsensemirror", 16, 1, 2, "VSS", "mirror", "tail"),
    ("xpullsenseva", 8, 1, 1, "VSS", "VA", "pulltail"),
    ("xpullsenseshape", 8, 1, 1, "pullexcess", "shape", "pulltail"),
    ("xtaila", 8, 2, 1, "tail", "IBN", "limita"),
    ("xtailref", 8, 2, 1, "reference", "IBN", "limitref"),
    ("xtailb", 8, 2, 1, "tail", "IBN", "limitb"),
    ("xlimita", 40, 0.45, 8, "limita", "GATE", "VIN"),
    ("xlimitref", 40, 0.45, 8, "limitref", "GATE", "VIN"),
    ("xlimitb", 40, 0.45, 8, "limitb", "GATE", "VIN"),
    ("xupdiode", 0.5, 40, 1, "upgate", "upgate", "VIN"),
    ("xupshape", 20, 1, 4, "shape", "upgate", "mirror"),
    ("xdowndiode", 8, 1, 1, "downsource", "downsource", "VIN"),
    ("xdownmirror", 8, 1, 1, "mirror", "downsource", "VIN"),
    ("xpulltaila", 4, 8, 1, "pulltail", "fbside", "VIN"),
    ("xpulltailref", 4, 8, 1, "pullref", "fbside", "VIN"),
    ("xpulltailb", 4, 8, 1, "pulltail", "fbside", "VIN"),
    ("xpullsourcediode", 2, 1, 1, "pullsource", "pullsource", "VIN"),
    ("xpullgatecopy", 32, 1, 4, "pullgate", "pullsource", "VIN"),
    ("xholdbias", 0.5, 8, 1, "holdref", "IBN", "VIN"),
    ("xholdpullsource", 0.5, 8, 1, "pullsource", "IBN", "VIN"),
]
# name, kind, w, l, b, first pin, second pin, bulk
RESISTORS = [
    ("xrdeg", "rppd", 0.5, 38.5, 9, "tail1", "tail2", "VSS"),
    ("xrh", "rhigh", 0.5, 40, 8, "hs", "VSS", "VSS"),
    ("xrsa", "rppd", 0.5, 96, 39, "VA", "shapemid", "VIN"),
    ("xrsb", "rppd", 0.5, 96, 39, "shapemid", "shape", "VIN"),
    ("xrsoft", "rhigh", 0.5, 50, 36, "VREF", "REFSLOW", "VSS"),
]
SHAPING_UNITS = 30  # xcs1..xcs30, 70 um each
SHAPING_COLUMNS = 6
SOFT_UNITS = 6  # xcsoft1..xcsoft6, 58 um each
# name, side (um), top plate, bottom plate
FEED_CAPS = [
    ("xcfold", 27, "fold1", "VIN"),
]

# CURRENT LIMIT
# A block of its own right of the spine, on the same rows and channel
LIMIT_NMOS = [
    ("xlift", 2, 1, 1, "VIN", "error", "VA"),
    ("xclear", 4, 1, 1, "DROPOUT", "error", "VSS"),
    ("xloada", 2, 4, 1, "sidea", "sidea", "VSS"),
    ("xsinka", 2, 4, 1, "error", "sidea", "VSS"),
    ("xloadb", 2, 4, 1, "sideb", "sideb", "VSS"),
    ("xcopyb", 2, 4, 1, "copyb", "sideb", "VSS"),
    ("xfastsense", 1, 2, 1, "fast", "sense", "VSS"),
    ("xleak", 0.45, 20, 1, "error", "threshold", "VSS"),
]
LIMIT_WELLS = [
    ("xfollow", 1, 1, 1, "follow", "follow", "VOUT"),
    ("xcascode", 50, 1, 10, "sense", "follow", "ISNS"),
    ("xpairsense", 4, 2, 1, "sidea", "sense", "ctail"),
    ("xpairref", 4, 2, 1, "sideb", "threshold", "ctail"),
]
LIMIT_UNITS = [
    ("xtail", 2, 2, 1, "ctail", "IBN", "VIN"),
    ("xmirb", 2, 2, 1, "copyb", "copyb", "VIN"),
    ("xsourceb", 2, 2, 1, "error", "copyb", "VIN"),
    ("xfastdiode", 1, 1, 1, "fast", "fast", "VIN"),
    ("xfastcopy", 4, 1, 1, "error", "fast", "VIN"),
]
LIMIT_RESISTORS = [
    ("xrsense", "rppd", 2, 25, 1, "sense", "VSS"),
    ("xfollowbias", "rhigh", 0.5, 50, 12, "follow", "VSS"),
    ("xrth4", "rhigh", 0.5, 96, 18, "threshold", "VSS"),
    ("xrth3", "rhigh", 0.5, 96, 18, "th2", "threshold"),
    ("xrth2", "rhigh", 0.5, 96, 18, "th1", "th2"),
    ("xrth1", "rhigh", 0.5, 96, 18, "VREF", "th1"),
]
# The limit's own nets take the track heights of core nets that end left of the spine.
LIMIT_SHARED = ["VSS", "VIN", "VREF", "IBN", "VA", "DROPOUT", "VOUT"]
# These reach the block on Metal5 beside the spine, so their tracks do not run
# along the spine's mirror and shape tracks and risers.
LIMIT_BRIDGED = ["VREF", "IBN", "VA", "DROPOUT", "VOUT"]
LIMIT_NETS = ["ISNS", "error", "sense", "follow", "threshold", "th1", "th2", "ctail",
              "sidea", "sideb", "copyb", "fast"]

# CHANNEL TRACKS
NETS = ["VSS", "VIN", "VREF", "FB", "IBN", "GATE", "REFSLOW", "tail1", "tail2", "fold1", "fold2",
        "nbias", "ncasc", "mirror", "VA", "shape", "atail", "arefd", "DROPOUT", "HOLD",
        "nb", "x", "s2", "h", "hs", "hl", "p", "q",
        "VOUT", "limita", "limitb", "limitref", "tail", "reference", "down", "up",
        "upgate", "downsource", "pulltail", "pullref", "pullexcess", "pullsource", "pullgate", "fbside", "holdref"]
PORTS = ["VIN", "VSS", "VREF", "FB", "IBN", "GATE", "ISNS", "VOUT"]
PITCH = 0.8
WIRE = 0.3
PAD = 0.4

# FLOORPLAN
DEPTH = 10.0  # from active top to the tap strip, past the widest finger (8 um)
GAP = 1.2
WELL_GAP = 4.0
CHANNEL = 2.0 + len(NETS) * PITCH + 1.0
PMOS_ROW = CHANNEL + 2.0
CAP_GAP = 6.0
WELL_MARGIN = 1.0  # NWell beyond a resistor body

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("core")
LAYERS = {name: layout.layer(*number) for name, number in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1.pin": (8, 2), "Metal3.text": (30, 25)}.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]


def rect(layer, x1, y1, x2, y2, trans=db.DCplxTrans()):
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(LAYERS[layer]).insert(box.transformed(trans))


def place(name, params, trans):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return cell


def pins(cell, trans):
    found = cell.begin_shapes_rec(LAYERS["Metal1.pin"])
    centres = []
    while not found.at_end():
        centres.append(found.shape().dbbox().transformed(found.dtrans()).center())
        found.next()
    return [trans * point for point in centres]


def via(x, y, lower, upper):
    first, last = METALS.index(lower), METALS.index(upper)
    for metal in METALS[first:last + 1]:
        rect(metal, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    for cut in CUTS[first:last]:
        rect(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def tap(kind, x1, x2, y):
    length = round(x2 - x1, 2)
    place(kind, {"w": "1u", "l": f"{length}u"}, db.DCplxTrans(1, 90, False, db.DVector(x2, y)))


def column_tap(x, y1, y2):
    """An upright ntap1 from y1 to y2, 1 um wide from x; returns the top of its Metal1."""
    length = round(y2 - y1, 2)
    place("ntap1", {"w": "1u", "l": f"{length}u"}, db.DCplxTrans(db.DVector(x, y1)))
    return db.DPoint(x + 0.5, y2 - 0.5)


# ROUTING TABLE
ends = {net: [] for net in NETS}  # x of every vertical that lands on a track
track = {net: 2.0 + index * PITCH for index, net in enumerate(NETS)}


def nmos_rise(point, net):
    via(point.x, point.y, "Metal1", "Metal2")
    rect("Metal2", point.x - WIRE / 2, point.y, point.x + WIRE / 2, track[net])
    via(point.x, track[net], "Metal2", "Metal3")
    ends[net].append(point.x)


def pmos_drop(point, net):
    via(point.x, point.y, "Metal1", "Metal4")
    rect("Metal4", point.x - WIRE / 2, point.y, point.x + WIRE / 2, track[net])
    via(point.x, track[net], "Metal3", "Metal4")
    ends[net].append(point.x)


def riser(net, metal, x, height, edge):
    """An M4 riser at x from the net's track up to a capacitor plate stub at height, reaching left to edge."""
    via(x, track[net], "Metal3", "Metal4")
    ends[net].append(x)
    rect("Metal4", x - 1.0, track[net], x + 1.0, height)
    if metal == "Metal5":
        stack = {"b_layer": "Metal4", "t_layer": "Metal5", "vn_columns": 3, "vn_rows": 3}
        rect("Metal5", edge, height - 1.0, x, height + 1.0)
    else:
        stack = {"b_layer": "Metal4", "t_layer": "TopMetal1", "vn_columns": 3, "vn_rows": 3,
                 "vt1_columns": 2, "vt1_rows": 2}
        rect("TopMetal1", edge - 1.0, height - 1.0, x, height + 1.0)
    place("via_stack", stack, db.DCplxTrans(db.DVector(x, height)))


# TRANSISTORS
def transistor(kind, w, l, ng, drain, gate, source, x, tie):
    """One PCell with its gate strap, drawn with the gate towards the channel."""
    finger = w / ng
    pitch = l + 0.38
    cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
    left = x + 1.0
    if kind == "nmosHV":
        trans = db.DCplxTrans(1, 0, False, db.DVector(left, -finger))
        rise = nmos_rise
    else:
        trans = db.DCplxTrans(1, 0, True, db.DVector(left, PMOS_ROW + finger))
        rise = pmos_drop
    top.insert(db.DCellInstArray(cell.cell_index(), trans))

    # gate strap
    last = 0.34 + (ng - 1) * pitch + l
    rect("GatPoly", -0.7, finger + 0.18, last, finger + 0.48, trans)
    rect("Cont", -0.63, finger + 0.25, -0.47, finger + 0.41, trans)
    rise(trans * db.DPoint(-0.55, finger + 0.33), gate)

    # source and drain columns
    strip = finger - DEPTH
    for column in range(ng + 1):
        centre = 0.15 + column * pitch
        net = source if column % 2 == 0 else drain
        if net == tie:
            rect("Metal1", centre - 0.15, 0.0, centre + 0.15, strip - 0.5, trans)
        if net != tie or (column == 0 and tie not in ("VSS", "VIN")):
            rise(trans * db.DPoint(centre, max(finger - 0.2, finger / 2)), net)

    if tie not in ("VSS", "VIN"):
        right = cell.dbbox().right
        tap_box = db.DBox(-1.0, strip - 1.0, right, strip).transformed(trans)
        tap("ntap1", tap_box.left, tap_box.right, tap_box.bottom)
        rect("NWell", -1.2, strip - 1.4, right, finger + 0.62, trans)
        return x + 1.0 + right + WELL_GAP
    return x + 1.0 + cell.dbbox().right + GAP


def row(kind, devices, x, tie=None):
    for name, w, l, ng, drain, gate, source in devices:
        x = transistor(kind, w, l, ng, drain, gate, source, x, tie or source)
    return x


def nmos_ties(start, end):
    """Substrate tie strip under an NMOS row from start to end, its riser to the VSS track, and the oxide."""
    tap("ptap1", start - 1.0, end, -DEPTH - 1.0)
    rect("Metal2", start - 0.5 - WIRE / 2, -DEPTH - 0.5, start - 0.5 + WIRE / 2, track["VSS"])
    via(start - 0.5, -DEPTH - 0.5, "Metal1", "Metal2")
    via(start - 0.5, track["VSS"], "Metal2", "Metal3")
    ends["VSS"].append(start - 0.5)
    rect("ThickGateOx", start - 0.5, -DEPTH + 1.0, end, 1.0)


def vin_well(start, end, oxide_start):
    """The shared NWell of the PMOS devices on VIN from start to end, its tie strip and drop, and the oxide."""
    tap("ntap1", start - 1.0, end, PMOS_ROW + DEPTH)
    rect("NWell", start - 1.2, PMOS_ROW - 1.0, end + 0.24, PMOS_ROW + DEPTH + 1.24)
    pmos_drop(db.DPoint(end - 0.5, PMOS_ROW + DEPTH + 0.5), "VIN")
    rect("ThickGateOx", oxide_start, PMOS_ROW - 1.0, end, PMOS_ROW + DEPTH - 1.0)


def resistor(kind, w, l, b, x):
    """A resistor PCell hung below the NMOS row with its left edge at x; returns the cell, its placement and box."""
    cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "b": str(b)})
    box = cell.dbbox()
    if b % 2:
        trans = db.DCplxTrans(1, 180, False, db.DVector(x + box.right, -1.0 + box.bottom))
    else:
        trans = db.DCplxTrans(1, 0, False, db.DVector(x - box.left, -1.0 - box.top))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return cell, trans, box


# NMOS ROW
x = 2.0
nmos_start = x
x = row("nmosHV", SINKS + CASCODES + BUFFER_NMOS + RECOVERY_NMOS, x, tie="VSS")
nmos_end = x
nmos_ties(nmos_start, nmos_end)

# RESISTORS
# A pin net without a channel track is strapped in Metal1 to its neighbour's pin.
# Resistors on a bulk other than VSS share one NWell, tied at the right of the last.
x += 2.0
strap = {}
well = None
for index, (name, kind, w, l, b, first, second, bulk) in enumerate(RESISTORS):
    if bulk != "VSS" and well is None:
        x += WELL_MARGIN
    cell, trans, box = resistor(kind, w, l, b, x)
    for point, net in zip(sorted(pins(cell, trans), key=lambda p: p.x), (first, second)):
        if net in track:
            nmos_rise(point, net)
        elif net in strap:
            rect("Metal1", strap.pop(net).x, point.y - 0.25, point.x, point.y + 0.25)
        else:
            strap[net] = point
    body = box.transformed(trans)
    x += box.width() + 3.0

    # The well carries the body capacitance of the resistors to their bulk net.
    if bulk != "VSS":
        well = body if well is None else well + body
        if index + 1 == len(RESISTORS) or RESISTORS[index + 1][7] != bulk:
            tap_x = well.right + 1.0
            nmos_rise(column_tap(tap_x, well.bottom + 1.0, well.top - 0.6), bulk)
            rect("NWell", well.left - WELL_MARGIN, well.bottom - WELL_MARGIN,
                 tap_x + 1.24 + WELL_MARGIN, well.top + WELL_MARGIN)
            x += 2.24 + 2 * WELL_MARGIN
            well = None
resistor_end = x

# PMOS ROW
x = 2.0
x = row("pmosHV", INPUT_PAIR, x)
vin_start = x
x = row("pmosHV", MIRROR + UNITS + RECOVERY_UNITS, x, tie="VIN")
vin_end = x
vin_well(vin_start, vin_end, 1.0)

# CAPACITORS
cap_bottom = PMOS_ROW + DEPTH + CAP_GAP
soft_pitch = 58 + 1.7  # the 58 um unit's TopMetal1 reaches almost to its MIM edge
for index in range(SOFT_UNITS):
    place("cmim", {"w": "58u", "l": "58u"}, db.DCplxTrans(db.DVector(2.0 + index * soft_pitch, cap_bottom)))
    if index:
        edge = 2.0 + index * soft_pitch
        rect("TopMetal1", edge - 2.7, cap_bottom + 24, edge + 1.0, cap_bottom + 34)
soft_right = 2.0 + SOFT_UNITS * soft_pitch - 1.7
rect("Metal5", 1.4, cap_bottom - 0.6, soft_right + 0.6, cap_bottom + 58.6)

shaping_bottom = cap_bottom + soft_pitch + CAP_GAP
shaping_pitch = 70 + 1.2
for index in range(SHAPING_UNITS):
    column, line = index % SHAPING_COLUMNS, index // SHAPING_COLUMNS
    place("cmim", {"w": "70u", "l": "70u"},
          db.DCplxTrans(db.DVector(2.0 + column * shaping_pitch, shaping_bottom + line * shaping_pitch)))
    left, bottom = 2.0 + column * shaping_pitch, shaping_bottom + line * shaping_pitch
    if column:
        rect("TopMetal1", left - 2.2, bottom + 30, left + 1.0, bottom + 40)
    if line:
        rect("TopMetal1", left + 30, bottom - 2.2, left + 40, bottom + 1.0)
shaping_right = 2.0 + SHAPING_COLUMNS * shaping_pitch - 1.2

# FEED CAPACITORS
# in a row right of the soft start, below its VSS plate stub
feed_bottom = cap_bottom - 2.0
feed_left = soft_right + 4.0
feed_plates = []
for name, side, top_net, bottom_net in FEED_CAPS:
    place("cmim", {"w": f"{side}u", "l": f"{side}u"}, db.DCplxTrans(db.DVector(feed_left, feed_bottom)))
    right = feed_left + side
    feed_plates += [(bottom_net, "Metal5", feed_bottom + side * 0.3, right),
                    (top_net, "TopMetal1", feed_bottom + side * 0.7, right)]
    feed_left = right + 4.0
feed_right = feed_left - 4.0

# SPINE
# M4 risers at the right edge carry the capacitor nets up from the channel
spine = max(nmos_end, resistor_end, vin_end, feed_right, shaping_right) + 4.0
plates = [("VSS", "Metal5", cap_bottom + 29, soft_right), ("REFSLOW", "TopMetal1", cap_bottom + 35, soft_right),
          ("mirror", "Metal5", shaping_bottom + 47, shaping_right), ("shape", "TopMetal1", shaping_bottom + 53, shaping_right)]
for index, (net, metal, height, edge) in enumerate(plates + feed_plates):
    riser(net, metal, spine + 3.0 * index, height, edge)

# CURRENT LIMIT BLOCK
free = [net for net in NETS if net not in LIMIT_SHARED]
assert len(LIMIT_NETS) <= len(free), "too few free track heights for the limit"
for net, slot in zip(LIMIT_NETS, free):
    track[net] = track[slot]
    ends[net] = []
limit_start = spine + 3.0 * len(plates + feed_plates) + 5.0
core_ends = {net: ends[net] for net in LIMIT_BRIDGED}
ends.update({net: [] for net in LIMIT_BRIDGED})

# limit NMOS and resistors
x = row("nmosHV", LIMIT_NMOS, limit_start, tie="VSS")
nmos_ties(limit_start, x)
x += 2.0
for name, kind, w, l, b, first, second in LIMIT_RESISTORS:
    cell, trans, box = resistor(kind, w, l, b, x)
    for point, net in zip(sorted(pins(cell, trans), key=lambda p: p.x), (first, second)):
        nmos_rise(point, net)
    x += box.width() + 3.0

# limit PMOS
x = row("pmosHV", LIMIT_WELLS, limit_start)
limit_vin_start = x
x = row("pmosHV", LIMIT_UNITS, x, tie="VIN")
vin_well(limit_vin_start, x, limit_start)
limit_pmos_end = x

# limit capacitor, top plate on the error node
place("cmim", {"w": "58u", "l": "58u"}, db.DCplxTrans(db.DVector(limit_start, cap_bottom)))
edge = limit_start + 58.0
limit_riser = max(limit_pmos_end, edge) + 4.0
for index, (net, metal) in enumerate([("VSS", "Metal5"), ("error", "TopMetal1")]):
    riser(net, metal, limit_riser + 3.0 * index, cap_bottom + 29 + 6.0 * index, edge)

# limit bridges
# Each bridged net leaves its core track past the last PMOS drop, where the
# channel has no Metal4, and lands left of the limit block on a stub of its own.
land = limit_start - 2.5
for net in LIMIT_BRIDGED:
    start = max(core_ends[net] + [vin_end + 2.0]) + 1.0
    via(start, track[net], "Metal3", "Metal5")
    via(land, track[net], "Metal3", "Metal5")
    rect("Metal5", start - PAD / 2, track[net] - PAD / 2, land + PAD / 2, track[net] + PAD / 2)
    rect("Metal3", land - PAD / 2, track[net] - PAD / 2, max(ends[net]) + PAD / 2, track[net] + PAD / 2)
    ends[net] = core_ends[net] + [start]

# TRACKS AND PORTS
for net, xs in ends.items():
    rect("Metal3", min(xs) - PAD / 2, track[net] - PAD / 2, max(xs) + PAD / 2, track[net] + PAD / 2)
    if net in PORTS:
        top.shapes(LAYERS["Metal3.text"]).insert(db.DText(net, db.DTrans(min(xs), track[net])))

os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/core.gds")
