import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from ankpsr.layout.drawing import LAYERS, Drawing, micro, shapes_of  # noqa: E402
from ankpsr.layout.geometry import GeometryError, is_closed_ring, ring  # noqa: E402

# PLAN, NM FROM THE DEVICE'S ACTIV CORNER
POLY_BAR = (-1000, -500)    # gate strap
GATE_M1 = (-950, -550)
TAP_GAP = 600               # device Activ to body tap Activ, so Magic's p-well joins them
TAP_WIDTH = 500
TAP_PSD = 100
STRIP = 300                 # source and drain Metal1 above the device, wide enough for Via1
SOURCE_BAR = (800, 1300)    # Metal2, above the device
DRAIN_BAR = (1800, 2300)    # Metal1, above the source bar
TGO_MARGIN = 300
TGO_TOP = 700               # past the 520 nm that the PCell draws above its Activ

# ISOLBOX AND SUBSTRATE RING
WELL_WIDTH = 1050           # the PCell's n-ring, which it draws outside its origin box
BOX_CLEARANCE = 1500        # inner NWell edge to anything drawn inside
RING_GAP = 1000             # outer NWell edge to the substrate ring
RING_WIDTH = 800
RING_INSET = 400            # contacts kept off the ring's corners
ISO_M1 = (-680, -400)       # the PCell's contact ring on Metal1, from its origin

GRID = 10                   # nm, the step of a finger width


# SIZING
def sizing(settings):
    """w and l in um and the finger count, from the -rd values; refuses what is missing or not a size."""
    missing = [name for name in ("w", "l", "fingers") if not settings.get(name)]
    if missing:
        raise GeometryError(f"give {' '.join('-rd ' + name + '=...' for name in missing)}")
    try:
        w, l = float(settings["w"]), float(settings["l"])
        fingers = int(settings["fingers"])
    except ValueError:
        raise GeometryError(f"w={settings['w']!r}, l={settings['l']!r} and fingers={settings['fingers']!r} "
                            "must be numbers in um and a whole number") from None
    if not (math.isfinite(w) and math.isfinite(l)) or w <= 0 or l <= 0 or fingers < 1:
        raise GeometryError(f"w={w}, l={l} and fingers={fingers} must be positive")
    finger_nm = w * 1000 / fingers
    if abs(finger_nm - round(finger_nm / GRID) * GRID) > 1e-6 or finger_nm < 300:
        raise GeometryError(f"a finger of {finger_nm:g} nm is under 300 nm or off the {GRID} nm grid")
    return w, l, fingers


# DEVICE
def draw_device(drawing, w, l, fingers, x0, y0):
    layout = drawing.layout
    device = layout.create_cell("nmosHV", "SG13_dev", {"model": "sg13_hv_nmos", "w": micro(w), "l": micro(l), "ng": str(fingers)})
    if device is None:
        raise GeometryError("the SG13_dev library has no nmosHV PCell; is KLAYOUT_PATH set to the kit?")
    activ = db.Region(device.begin_shapes_rec(layout.layer(*LAYERS["Activ"]))).merged()
    if activ.count() != 1 or activ.bbox().left != 0 or activ.bbox().bottom != 0:
        raise GeometryError(f"nmosHV drew its Activ as {activ.count()} regions from {activ.bbox()}, expected one from the origin")
    width, height = activ.bbox().width(), activ.bbox().height()
    gates = [box for box in shapes_of(device, layout.layer(*LAYERS["GatPoly"])) if box.height() > height]
    strips = [box for box in shapes_of(device, layout.layer(*LAYERS["Metal1"])) if box.height() == height]
    if len(gates) != fingers or len(strips) != fingers + 1:
        raise GeometryError(f"nmosHV drew {len(gates)} fingers and {len(strips)} Metal1 strips for ng={fingers}")
    drawing.place(device, x0, y0)
    top = y0 + height

    # gate strap
    for gate in gates:
        drawing.box("GatPoly", (x0 + gate.left, y0 + POLY_BAR[1], x0 + gate.right, y0))
        middle = x0 + (gate.left + gate.right) // 2
        drawing.box("Cont", (middle - 80, y0 - 830, middle + 80, y0 - 670))
    drawing.box("GatPoly", (x0 + gates[0].left, y0 + POLY_BAR[0], x0 + gates[-1].right, y0 + POLY_BAR[1]))
    gate_bar = (x0 + gates[0].left, y0 + GATE_M1[0], x0 + gates[-1].right, y0 + GATE_M1[1])
    drawing.box("Metal1", gate_bar)

    # sources up to the Metal2 bar, drains over it
    columns = [(x0 + (strip.left + strip.right) // 2 - STRIP // 2, x0 + (strip.left + strip.right) // 2 + STRIP // 2) for strip in strips]
    for index, (left, right) in enumerate(columns):
        if index % 2 == 0:
            drawing.box("Metal1", (left, top, right, top + SOURCE_BAR[1]))
            drawing.cuts("Via1", (left, top + SOURCE_BAR[0], right, top + SOURCE_BAR[1]))
        else:
            drawing.box("Metal1", (left, top, right, top + DRAIN_BAR[1]))
    drains = columns[1::2]
    drain_bar = (drains[0][0], top + DRAIN_BAR[0], drains[-1][1], top + DRAIN_BAR[1])
    drawing.box("Metal1", drain_bar)

    # body taps either side, joined to the sources
    taps = [(x0 - TAP_GAP - TAP_WIDTH, x0 - TAP_GAP), (x0 + width + TAP_GAP, x0 + width + TAP_GAP + TAP_WIDTH)]
    for left, right in taps:
        tap = (left, y0, right, top)
        drawing.box("Activ", tap)
        drawing.box("pSD", (left - TAP_PSD, y0 - TAP_PSD, right + TAP_PSD, top + TAP_PSD))
        drawing.box("Metal1", (left, y0, right, top + SOURCE_BAR[1]))
        drawing.cuts("Cont", tap)
        drawing.cuts("Via1", (left, top + SOURCE_BAR[0], right, top + SOURCE_BAR[1]))
    source_bar = (taps[0][0], top + SOURCE_BAR[0], taps[1][1], top + SOURCE_BAR[1])
    drawing.box("Metal2", source_bar)

    outline = (taps[0][0] - TAP_PSD - TGO_MARGIN, y0 + POLY_BAR[0] - TGO_MARGIN, taps[1][1] + TAP_PSD + TGO_MARGIN, top + DRAIN_BAR[1])
    drawing.box("ThickGateOx", (outline[0], outline[1], outline[2], top + TGO_TOP))
    return {"G": gate_bar, "S": source_bar, "D": drain_bar, "outline": outline}


# ISOLBOX
def draw_isolbox(drawing, inside):
    """The isolbox PCell with its contact ring, its opening around inside; returns its outer box."""
    opening = (inside[0] - BOX_CLEARANCE, inside[1] - BOX_CLEARANCE, inside[2] + BOX_CLEARANCE, inside[3] + BOX_CLEARANCE)
    length = opening[2] - opening[0] + 2 * WELL_WIDTH
    width = opening[3] - opening[1] + 2 * WELL_WIDTH
    box = drawing.layout.create_cell("isolbox", "SG13_dev", {"l": micro(length / 1000), "w": micro(width / 1000), "cont_ring": "O"})
    if box is None:
        raise GeometryError("the SG13_dev library has no isolbox PCell")
    drawing.place(box, opening[0], opening[1])
    outer = (opening[0] - WELL_WIDTH, opening[1] - WELL_WIDTH, opening[2] + WELL_WIDTH, opening[3] + WELL_WIDTH)
    well = db.Region(box.begin_shapes_rec(drawing.index["NWell"])).bbox().moved(opening[0], opening[1])
    if (well.left, well.bottom, well.right, well.top) != outer:
        raise GeometryError(f"the isolbox NWell spans {well}, expected {outer}")
    iso = (opening[0], opening[1] + ISO_M1[0], opening[2], opening[1] + ISO_M1[1])
    drawing.box("Metal1", iso)
    return outer, iso, length, width


# SUBSTRATE RING
def draw_substrate_ring(drawing, outer):
    inner = (outer[0] - RING_GAP, outer[1] - RING_GAP, outer[2] + RING_GAP, outer[3] + RING_GAP)
    sides = ring(inner, RING_WIDTH)
    if not is_closed_ring(sides, inner):
        raise GeometryError("substrate ring is not closed")
    for index, side in enumerate(sides):
        drawing.box("Activ", side)
        drawing.box("pSD", (side[0] - TAP_PSD, side[1] - TAP_PSD, side[2] + TAP_PSD, side[3] + TAP_PSD))
        drawing.box("Metal1", side)
        inset = RING_INSET if index >= 2 else 0
        drawing.cuts("Cont", (side[0], side[1] + inset, side[2], side[3] - inset))
    bottom = sides[0]
    return (bottom[0] + RING_WIDTH, bottom[1], bottom[2] - RING_WIDTH, bottom[3])


def build(w, l, fingers, out_path):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("iso_nmos")
    drawing = Drawing(layout, top)

    ports = draw_device(drawing, w, l, fingers, 0, 0)
    outer, ports["ISO"], length, width = draw_isolbox(drawing, ports.pop("outline"))
    ports["VSS"] = draw_substrate_ring(drawing, outer)
    for net, box in ports.items():
        drawing.pin("Metal2" if net == "S" else "Metal1", box, net)

    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out_path))
    box = top.dbbox()
    print(f"iso_nmos: {box.width():.2f} x {box.height():.2f} um; sg13_hv_nmos w={w:g}u l={l:g}u ng={fingers}; "
          f"isolbox l={length / 1000:g}u w={width / 1000:g}u")


def main():
    settings = globals()
    try:
        w, l, fingers = sizing({name: settings.get(name) for name in ("w", "l", "fingers")})
        if not settings.get("out"):
            raise GeometryError("give -rd out=PATH")
        build(w, l, fingers, settings["out"])
    except GeometryError as error:
        print(f"iso_nmos: {error}", file=sys.stderr)
        return 1
    return 0


sys.exit(main())
