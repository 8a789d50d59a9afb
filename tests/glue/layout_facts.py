import json
import os
import re
from pathlib import Path

import klayout.db as db

REPO = Path(__file__).resolve().parents[2]

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
NWELL = (31, 0)
BOUNDARY = (189, 4)

LAYER_NAMES = {
    ACTIV: "Activ",
    GATPOLY: "GatPoly",
    CONT: "Cont",
    METAL1: "Metal1",
    METAL1_PIN: "Metal1 pin",
    METAL1_TEXT: "Metal1 text",
    PSD: "pSD",
    NWELL: "NWell",
    BOUNDARY: "prBoundary",
}

NET_ATTRIBUTE = 1
SUPPLIES = ("VDD", "VSS")

# TEMPLATE (nm)
HEIGHT = 5040
SITE = 480
RAILS = {"VSS": (-220, 220), "VDD": (4820, 5260)}
NWELL_Y = (2100, 5430)
PSD_BAND_Y = (2400, 4860)
NMOS_BAND = (480, 1460)
PMOS_BAND = (2740, 4560)
TRACK_OFFSET = 240
TRACK_TOLERANCE = 55
TAP_INSET = 240
TAPS = {"VSS": (-150, 150), "VDD": (4890, 5190)}
TAP_CONTACT_OFFSET = 160

# Every shape but the two rails keeps half of its layer spacing from the left and right cell edges.
EDGE_RULES = {ACTIV: "Act_b", GATPOLY: "Gat_b", CONT: "Cnt_b", METAL1: "M1_b"}


# KIT RULES
def rule_file():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    assert path.is_file(), f"no rule file at {path}"
    return path


def kit_rules(path=None):
    with open(path or rule_file()) as stream:
        return json.load(stream)["drc_rules"]


def nm(microns):
    return round(microns * 1000)


# CELL SOURCES
def cdl_nets(path):
    node_counts = {"M": 4, "R": 2, "C": 2, "D": 2}
    ports = None
    nets = set()
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            if ports is not None or len(words) < 2:
                raise ValueError(f"{path}:{number}: unexpected .SUBCKT line")
            ports = words[2:]
            nets.update(ports)
        elif keyword == ".ENDS":
            continue
        elif keyword[0] in node_counts and len(words) > node_counts[keyword[0]] + 1:
            nets.update(words[1:node_counts[keyword[0]] + 1])
        else:
            raise ValueError(f"{path}:{number}: cannot parse {line.strip()!r}")
    if ports is None:
        raise ValueError(f"{path}: no .SUBCKT line")
    return ports, nets


def cell_kind(sym_path):
    match = re.search(r"^kind\s+(\S+)", Path(sym_path).read_text(), re.MULTILINE)
    return match.group(1) if match else "logic"


# LAYOUT ACCESS
class MissingLayer(Exception):
    pass


def read_layout(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


# A check that needs a layer must not pass on a layout that lacks it, so only
# callers that pass optional=True get an empty list back.
def shapes_on(layout, layer, optional=False):
    index = layout.find_layer(*layer)
    shapes = []
    if index is not None and layout.top_cells():
        shapes = list(layout.top_cells()[0].shapes(index).each())
    if not shapes and not optional:
        raise MissingLayer(f"no {LAYER_NAMES[layer]} shapes in the layout")
    return shapes


def net_of(layout, shape):
    if not shape.prop_id:
        return None
    return layout.properties_hash(shape.prop_id).get(NET_ATTRIBUTE)


def region_on(layout, layer):
    region = db.Region()
    for shape in shapes_on(layout, layer):
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            region.insert(shape.polygon)
    return region.merged()


def label_point(shape):
    return shape.text.trans.disp.to_p()


def where(layer, box):
    return f"{LAYER_NAMES[layer]} {box}"


def cell_width(layout):
    boxes = [shape.bbox() for shape in shapes_on(layout, BOUNDARY)]
    return boxes[0].right if len(boxes) == 1 else None


def is_rail(layout, shape, width):
    net = net_of(layout, shape)
    if net not in RAILS or not shape.is_box():
        return False
    bottom, top = RAILS[net]
    return shape.box == db.Box(0, bottom, width, top)


# CHECKS
# Every check returns a list of faults, empty when the layout meets it.
def check_top_cell(layout, name):
    faults = []
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [name]:
        faults.append(f"top cells are {tops}, expected [{name!r}]")
    if abs(layout.dbu - 0.001) > 1e-9:
        faults.append(f"database unit is {layout.dbu} um, expected 0.001")

    # The other checks read the top cell's own shapes, so a placed subcell would go unchecked.
    for top in layout.top_cells():
        if top.child_instances():
            faults.append(f"top cell {top.name} places {top.child_instances()} subcells, expected a flat cell")
    return faults


def check_nets(layout, nets):
    faults = []
    for layer in (ACTIV, GATPOLY, CONT, METAL1):
        for shape in shapes_on(layout, layer, optional=layer != METAL1):
            net = net_of(layout, shape)
            if net is None:
                faults.append(f"{where(layer, shape.bbox())} has no net")
            elif net not in nets:
                faults.append(f"{where(layer, shape.bbox())} is on {net!r}, which the CDL does not have")
    for shape in shapes_on(layout, NWELL):
        net = net_of(layout, shape)
        if net != "VDD":
            faults.append(f"{where(NWELL, shape.bbox())} is on {net!r}, expected 'VDD'")
    for layer in (PSD, BOUNDARY):
        for shape in shapes_on(layout, layer):
            net = net_of(layout, shape)
            if net is not None:
                faults.append(f"{where(layer, shape.bbox())} carries net {net!r}")
    return faults


def check_template(layout):
    boxes = [shape.bbox() for shape in shapes_on(layout, BOUNDARY)]
    if len(boxes) != 1:
        return [f"{len(boxes)} prBoundary shapes, expected one"]
    width = boxes[0].right
    faults = []
    if boxes[0] != db.Box(0, 0, width, HEIGHT) or width <= 0 or width % SITE:
        faults.append(f"prBoundary is {boxes[0]}, expected (0,0;{SITE}k,{HEIGHT})")

    # rails, pins and labels
    for net, (bottom, top) in RAILS.items():
        rail = db.Box(0, bottom, width, top)
        drawn = [s for s in shapes_on(layout, METAL1) if s.is_box() and s.box == rail and net_of(layout, s) == net]
        if not drawn:
            faults.append(f"no {net} rail {rail} on Metal1")
        if not any(s.bbox() == rail for s in shapes_on(layout, METAL1_PIN)):
            faults.append(f"no {net} pin {rail} on Metal1 pin")
        if not any(s.is_text() and s.text.string == net and rail.contains(label_point(s))
                   for s in shapes_on(layout, METAL1_TEXT)):
            faults.append(f"no {net} label on the {net} rail")

    # wells and implant
    nwell = db.Box(0, NWELL_Y[0], width, NWELL_Y[1])
    nwell_region = region_on(layout, NWELL)
    if nwell_region.bbox() != nwell or not (db.Region(nwell) - nwell_region).is_empty():
        faults.append(f"NWell covers {nwell_region.bbox()}, expected {nwell}")
    band = db.Box(0, PSD_BAND_Y[0], width, PSD_BAND_Y[1])
    if not (db.Region(band) - region_on(layout, PSD)).is_empty():
        faults.append(f"pSD does not contain {band}")
    return faults


def check_active_bands(layout):
    faults = []
    for shape in shapes_on(layout, ACTIV):
        box = shape.bbox()
        if not any(low <= box.bottom and box.top <= high for low, high in (NMOS_BAND, PMOS_BAND)):
            faults.append(f"{where(ACTIV, box)} is outside the NMOS band {NMOS_BAND} and the PMOS band {PMOS_BAND}")
    return faults


def check_edge_clearance(layout, rules):
    width = cell_width(layout)
    if width is None:
        return ["no single prBoundary to measure the edges from"]
    faults = []
    for layer, rule in EDGE_RULES.items():
        margin = nm(rules[rule]) / 2
        for shape in shapes_on(layout, layer):
            if layer == METAL1 and is_rail(layout, shape, width):
                continue
            box = shape.bbox()
            if box.left < margin or box.right > width - margin:
                faults.append(f"{where(layer, box)} is closer than {margin:g} ({rule} / 2) to a cell edge of 0..{width}")
    return faults


def check_pin_labels(layout, ports):
    faults = []
    labels = [s for s in shapes_on(layout, METAL1_TEXT) if s.is_text()]
    for port in ports:
        if port in SUPPLIES:
            continue
        port_metal = [s.bbox() for s in shapes_on(layout, METAL1) if net_of(layout, s) == port]
        points = [label_point(s) for s in labels if s.text.string == port]
        if not points:
            faults.append(f"port {port} has no Metal1 label")
        for point in points:
            pins = [s.bbox() for s in shapes_on(layout, METAL1_PIN)
                    if s.bbox().contains(point) and any(s.bbox().inside(metal) for metal in port_metal)]
            if not pins:
                faults.append(f"label {port} at {point} is not on a Metal1 pin of net {port}")
            for pin in pins:
                offset = (pin.left + pin.right) / 2 - TRACK_OFFSET
                miss = abs(offset - SITE * round(offset / SITE))
                if miss > TRACK_TOLERANCE:
                    faults.append(f"pin {port} {pin} has its centre {miss:g} from a Metal2 track")
    return faults


def check_tap(layout):
    width = cell_width(layout)
    if width is None:
        return ["no single prBoundary to place the taps from"]
    faults = []
    for net, (bottom, top) in TAPS.items():
        tap = db.Box(TAP_INSET, bottom, width - TAP_INSET, top)
        if not any(s.bbox() == tap and net_of(layout, s) == net for s in shapes_on(layout, ACTIV)):
            faults.append(f"no {net} tap Activ {tap}")
        contacts = [s.bbox() for s in shapes_on(layout, CONT) if s.bbox().inside(tap)]
        if not contacts:
            faults.append(f"no contacts on the {net} tap")
        for shape in shapes_on(layout, CONT):
            if shape.bbox().inside(tap) and net_of(layout, shape) != net:
                faults.append(f"tap contact {shape.bbox()} is on {net_of(layout, shape)!r}, expected {net!r}")
        for contact in contacts:
            if (contact.left - TAP_CONTACT_OFFSET) % SITE:
                faults.append(f"tap contact {contact} is off the {SITE} nm grid at {TAP_CONTACT_OFFSET}")
    return faults


def check_fill(layout):
    faults = []
    for layer in (ACTIV, GATPOLY, CONT):
        count = len(shapes_on(layout, layer, optional=True))
        if count:
            faults.append(f"fill cell has {count} {LAYER_NAMES[layer]} shapes")
    return faults
