"""Write the own extracted netlist of a cell that holds inductor2 spirals.

Magic shorts a spiral's pins, so its extraction runs on a copy of the cell with
the spirals cut out and their pins kept. Each spiral comes back as an inductor2
line with its drawn sizes and oxide=0, and its oxide shunts as elements.
"""

import argparse
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from extblock import ExtblockError  # noqa: E402
from extblock import read_layout as read_gds  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

IND = (27, 0)
IND_PIN = (27, 2)
IND_TEXT = (27, 25)
TEXT = (63, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1_FILL = (126, 22)
TOPMETAL1_SLIT = (126, 24)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
TOPMETAL2_PIN = (134, 2)
TOPMETAL2_FILL = (134, 22)
TOPMETAL2_SLIT = (134, 24)
TOPMETAL2_TEXT = (134, 25)

PIN_TEXT_LAYERS = (IND_TEXT, IND_PIN, TOPMETAL2_PIN, TOPMETAL2_TEXT)

# Layers allowed within the clearance besides the spiral's metal and leads:
# IND, TEXT and the boundary, nofill, slit and text datatypes, and PWell:block,
# which the kit's inductor2 takes as its substrate under IND.
MARKER_LAYERS = {27, 63, 189}
MARKER_DATATYPES = {23, 24, 25}
NOFILL_DATATYPE = 23
SUBSTRATE_MARKER = (46, 21)

LAYER_NAMES = {
    1: "Activ", 5: "GatPoly", 6: "Cont", 7: "nSD", 8: "Metal1", 10: "Metal2", 14: "pSD",
    19: "Via1", 28: "SalBlock", 29: "Via2", 30: "Metal3", 31: "NWell", 36: "MIM",
    40: "Substrate", 46: "PWell", 49: "Via3", 50: "Metal4", 66: "Via4", 67: "Metal5",
    111: "EXTBlock", 125: "TopVia1", 126: "TopMetal1", 128: "PolyRes", 133: "TopVia2",
    134: "TopMetal2",
}

CLEARANCE_UM = 30.0
MATCH_TOLERANCE = 0.01
MAGIC_TIMEOUT_S = 1800
PROBE_ROOM_UM = 0.2

# the end shunt elements that inductor2 leaves out at oxide=0
SHUNT_NAMES = ("end_c_ox", "end_r_sub", "end_c_sub")

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
               "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$",
                          re.IGNORECASE)

# Magic's settings for parasitics "rc", and "c" for the unchanged cell
MAGIC_SCRIPT = """\
crashbackups stop
drc off
if {[catch {
    gds read $env(OWN_EXTRACTED_GDS)
    if {[lsearch -exact [cellname list allcells] $env(OWN_EXTRACTED_CELL)] < 0} {
        error "no cell $env(OWN_EXTRACTED_CELL) in the GDS"
    }
    load $env(OWN_EXTRACTED_CELL)
    select top cell
    expand
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    if {$env(OWN_EXTRACTED_RESISTANCE)} {
        extresist simplify off
        extract all
        extresist threshold 0
        extresist tolerance 1e-6
        extresist all
        ext2spice extresist on
    } else {
        extract no resistance
        extract all
    }
    ext2spice -o $env(OWN_EXTRACTED_SPICE)
} problem]} {
    puts "own_extracted: magic failed: $problem"
} else {
    puts "own_extracted: magic finished"
}
quit -noprompt
"""


class OwnExtractedError(Exception):
    pass


def point_text(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"


def layer_name(spec):
    name = LAYER_NAMES.get(spec[0])
    return f"{name} ({spec[0]}/{spec[1]})" if name else f"layer {spec[0]}/{spec[1]}"


def spice_value(text):
    match = SPICE_NUMBER.match(text)
    if not match:
        raise ValueError(text)
    value = float(match.group(1)) * SPICE_SCALE.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


# layout

def read_layout(path):
    try:
        return read_gds(str(path))
    except ExtblockError as error:
        raise OwnExtractedError(str(error)) from None


def find_cell(layout, name, path):
    cell = layout.cell(name)
    if cell is None:
        raise OwnExtractedError(f"{path}: no cell {name}")
    return cell


def flat_region(layout, cell, *specs):
    region = db.Region()
    for spec in specs:
        index = layout.find_layer(*spec)
        if index is not None:
            region += db.Region(cell.begin_shapes_rec(index))
    return region


def flat_texts(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return []
    texts = []
    shapes = cell.begin_shapes_rec(index)
    shapes.shape_flags = db.Shapes.STexts
    while not shapes.at_end():
        texts.append(shapes.shape().text.transformed(shapes.trans()))
        shapes.next()
    return texts


def topmetal2(layout, cell):
    return (flat_region(layout, cell, TOPMETAL2, TOPMETAL2_FILL)
            - flat_region(layout, cell, TOPMETAL2_SLIT)).merged()


def topmetal1(layout, cell):
    return (flat_region(layout, cell, TOPMETAL1, TOPMETAL1_FILL)
            - flat_region(layout, cell, TOPMETAL1_SLIT)).merged()


# spirals

class Spiral:
    def __init__(self, marker, where):
        self.marker = marker
        self.where = where
        self.pins = {}
        self.instance = None

    def label(self):
        if self.instance:
            return f"spiral {self.instance['name']} at {self.where} um"
        return f"spiral at {self.where} um"

    def figures(self):
        return f"w={self.w:.3f}u s={self.s:.3f}u d={self.d:.3f}u nr_r={self.nr_r}"

    def sizes(self, source):
        """w, s, d in um and nr_r as drawn, or as the matched schematic instance gives them."""
        if source == "schematic":
            return {key: self.instance[key] for key in ("w", "s", "d")} | {"nr_r": round(self.instance["nr_r"])}
        return {"w": self.w, "s": self.s, "d": self.d, "nr_r": self.nr_r}


def find_pins(layout, cell, spiral, pin_shapes, pin_texts, metal):
    dbu = layout.dbu
    marker = db.Region(spiral.marker)
    for piece in pin_shapes.interacting(marker).each():
        names = {text.string.upper() for text in pin_texts
                 if text.string.upper() in ("LA", "LB") and piece.inside(text.position())}
        if not names:
            continue
        if len(names) > 1:
            raise OwnExtractedError(f"{spiral.label()}: one pin holds both LA and LB")
        name = names.pop()
        if name in spiral.pins:
            raise OwnExtractedError(f"{spiral.label()}: two pins named {name}")
        pin = db.Region(piece)
        if pin.interacting(marker.edges()).is_empty():
            raise OwnExtractedError(f"{spiral.label()}: pin {name} at "
                                    f"{point_text(piece.bbox().center(), dbu)} um is not at the marker's edge")
        if (pin & metal).is_empty():
            raise OwnExtractedError(f"{spiral.label()}: pin {name} has no TopMetal2 under it")
        spiral.pins[name] = pin
    for name in ("LA", "LB"):
        if name not in spiral.pins:
            raise OwnExtractedError(f"{spiral.label()}: no IND pin (27/2) with the text {name}")


def measure(spiral, tm2, tm1, dbu):
    """w, s, d and nr_r as the kit's LVS deck takes them (calc_ind_params)."""
    marker = db.Region(spiral.marker)
    core = ((tm2 + tm1) & marker).merged()
    core = core.interacting(spiral.pins["LA"]).interacting(spiral.pins["LB"])
    if core.is_empty():
        raise OwnExtractedError(f"{spiral.label()}: TopMetal2 and TopMetal1 inside the marker do not join LA to LB")
    spiral.core = core

    # checks reach as far as the marker's longest edge
    reach = max(edge.length() for edge in spiral.marker.each_edge())
    pieces = (tm2 & core).merged()
    widths = [pair.distance() for pair in
              pieces.width_check(reach, metrics=db.Metrics.Projection, min_projection=10).each()]
    widths = [width for width in widths if width > 0]
    spaces = [pair.distance() for pair in
              pieces.space_check(reach, metrics=db.Metrics.Projection).each()]
    if not widths or not spaces:
        raise OwnExtractedError(f"{spiral.label()}: no TopMetal2 width or space to measure")
    spiral.w = min(widths) * dbu
    spiral.s = min(spaces) * dbu
    spiral.nr_r = pieces.count()

    # d from the core's extent along the side that holds the pins
    box = core.bbox()
    offset = (spiral.pins["LA"] + spiral.pins["LB"]).bbox().center() - box.center()
    if abs(offset.y) >= abs(offset.x):
        across = box.width()
        turns_box = db.Box(box.left, box.top - across, box.right, box.top) if offset.y < 0 \
            else db.Box(box.left, box.bottom, box.right, box.bottom + across)
    else:
        across = box.height()
        turns_box = db.Box(box.right - across, box.bottom, box.right, box.top) if offset.x < 0 \
            else db.Box(box.left, box.bottom, box.left + across, box.top)
    spiral.d = max(0.0, across * dbu - 2 * (spiral.nr_r - 1) * spiral.s - 2 * spiral.nr_r * spiral.w)

    # the turns, as wide as they are tall, without the leads' stubs
    spiral.turns = core & db.Region(turns_box)


def find_spirals(layout, cell):
    dbu = layout.dbu
    markers = flat_region(layout, cell, IND).merged()
    labels = flat_texts(layout, cell, TEXT)
    pin_shapes = flat_region(layout, cell, IND_PIN).merged()
    pin_texts = [text for spec in PIN_TEXT_LAYERS for text in flat_texts(layout, cell, spec)]
    tm2 = topmetal2(layout, cell)
    tm1 = topmetal1(layout, cell)

    spirals = []
    for polygon in sorted(markers.each(), key=lambda item: (item.bbox().left, item.bbox().bottom)):
        spiral = Spiral(polygon, point_text(polygon.bbox().center(), dbu))
        if not any(text.string.lower().startswith("inductor2") and polygon.inside(text.position())
                   for text in labels):
            raise OwnExtractedError(f"IND marker at {spiral.where} um holds no inductor2 text (63/0); "
                                    f"only inductor2 spirals can be cut out")
        find_pins(layout, cell, spiral, pin_shapes, pin_texts, tm2)
        measure(spiral, tm2, tm1, dbu)
        spirals.append(spiral)
    return spirals


# schematic

def spice_lines(path):
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = line.split(";")[0].split("$ ")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance_model(words):
    nodes = [word for word in words[1:] if "=" not in word]
    return nodes, (nodes[-1].lower() if nodes else None)


def holds_inductor(model, bodies, seen=()):
    if model not in bodies or model in seen:
        return False
    for words in bodies[model]:
        if not words[0].lower().startswith("x"):
            continue
        _, inner = instance_model(words)
        if inner == "inductor2" or holds_inductor(inner, bodies, seen + (model,)):
            return True
    return False


def read_schematic(path, cell):
    bodies = {}
    ports = {}
    current = None
    for line in spice_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise OwnExtractedError(f"{path}: .subckt without a name")
            current = words[1].lower()
            ports[current] = [word for word in words[2:] if "=" not in word]
            bodies[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None:
            bodies[current].append(words)
    if current is not None:
        raise OwnExtractedError(f"{path}: subcircuit {current} has no .ends")
    if cell.lower() not in bodies:
        raise OwnExtractedError(f"{path}: no subcircuit {cell}")

    instances = []
    for words in bodies[cell.lower()]:
        if not words[0].lower().startswith("x"):
            continue
        nodes, model = instance_model(words)
        if model is None:
            raise OwnExtractedError(f"{path}: {words[0]} names no subcircuit")
        if holds_inductor(model, bodies):
            raise OwnExtractedError(f"{path}: {words[0]} holds an inductor2 inside subcircuit {model}; "
                                    f"call inductor2 directly in {cell}")
        if model != "inductor2":
            continue
        if len(nodes) != 4:
            raise OwnExtractedError(f"{path}: {words[0]} needs the nodes la lb sub before inductor2")
        instance = {"name": words[0], "la": nodes[0], "lb": nodes[1], "sub": nodes[2]}
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        parameters = {key.lower(): value for key, value in parameters.items()}
        for key in ("w", "s", "d", "nr_r"):
            if key not in parameters:
                raise OwnExtractedError(f"{path}: {words[0]} has no {key}")
            try:
                value = spice_value(parameters[key])
            except ValueError:
                raise OwnExtractedError(f"{path}: {words[0]} has {key}={parameters[key]}, not a number") from None
            instance[key] = value if key == "nr_r" else value * 1e6
        instances.append(instance)
    return ports[cell.lower()], instances


def differences(spiral, instance):
    found = []
    for key in ("w", "s", "d", "nr_r"):
        drawn = getattr(spiral, key)
        wanted = instance[key]
        if abs(drawn - wanted) > MATCH_TOLERANCE * abs(wanted):
            if key == "nr_r":
                found.append(f"drawn nr_r {drawn} against {wanted:g}")
            else:
                found.append(f"drawn {key} {drawn:.3f} um against {wanted:.3f} um")
    return found


def match_spirals(spirals, instances, schematic):
    free = list(instances)
    unmatched = []
    for spiral in spirals:
        for instance in free:
            if not differences(spiral, instance):
                spiral.instance = instance
                free.remove(instance)
                break
        else:
            unmatched.append(spiral)
    problems = []
    for spiral in unmatched:
        if len(free) == 1:
            problems.append(f"{spiral.label()} ({spiral.figures()}) does not match {free[0]['name']} of "
                            f"{schematic}: {', '.join(differences(spiral, free[0]))}")
        else:
            problems.append(f"{spiral.label()} ({spiral.figures()}) matches no inductor2 of {schematic}")
    if not problems:
        problems = [f"{instance['name']} of {schematic} has no spiral in the layout" for instance in free]
    if problems:
        raise OwnExtractedError("; ".join(problems))


def pair_by_nets(spirals, pins):
    """Among spirals of equal sizes, each takes the schematic instance whose
    nodes its pins reach by name, such as the ports, so that two alike spirals
    are not named in the order the layout lists them."""
    # the orders are tried in full, which stays quick up to a few spirals
    if len(spirals) > 8:
        return
    instances = [spiral.instance for spiral in spirals]

    def agreement(spiral, instance):
        la, lb = pins[spiral]
        return (la.lower() == instance["la"].lower()) + (lb.lower() == instance["lb"].lower())

    best = instances
    best_score = sum(agreement(spiral, instance) for spiral, instance in zip(spirals, instances))
    for order in itertools.permutations(instances):
        if any(differences(spiral, instance) for spiral, instance in zip(spirals, order)):
            continue
        score = sum(agreement(spiral, instance) for spiral, instance in zip(spirals, order))
        if score > best_score:
            best, best_score = list(order), score
    for spiral, instance in zip(spirals, best):
        spiral.instance = instance


# clearance

def point_distance(point, edge):
    dx, dy = edge.dx(), edge.dy()
    length = dx * dx + dy * dy
    along = 0.0 if length == 0 else ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length
    along = min(1.0, max(0.0, along))
    return math.hypot(point.x - edge.p1.x - along * dx, point.y - edge.p1.y - along * dy)


def segment_distance(first, second):
    if first.intersects(second):
        return 0.0
    return min(point_distance(first.p1, second), point_distance(first.p2, second),
               point_distance(second.p1, first), point_distance(second.p2, first))


def least_distance(area, shapes):
    """Least distance between two regions in database units, 0 where they touch."""
    if not shapes.interacting(area).is_empty():
        return 0.0
    return min(segment_distance(first, second)
               for first in area.edges().each() for second in shapes.edges().each())


def check_clearance(layout, cell, spirals):
    dbu = layout.dbu
    reach = round(CLEARANCE_UM / dbu)
    markers = flat_region(layout, cell, IND).merged()
    tm2_all = flat_region(layout, cell, TOPMETAL2, TOPMETAL2_PIN, TOPMETAL2_FILL).merged()
    vias = flat_region(layout, cell, TOPVIA2).merged()

    for spiral in spirals:
        marker = db.Region(spiral.marker)
        pins = spiral.pins["LA"] + spiral.pins["LB"]
        leads = (tm2_all - markers).interacting(pins)
        own_vias = vias & marker & spiral.core
        allowed = {134: spiral.core + leads + pins, 126: spiral.core, 133: own_vias}

        # Distances are taken from the turns. The leads' stubs inside the marker
        # must cross whatever rings the spiral, such as its substrate ties.
        area = (spiral.turns + (own_vias & spiral.turns)).merged().hulls()
        near = area.sized(reach, reach, 4)

        violations = []
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if info.layer in MARKER_LAYERS or info.datatype in MARKER_DATATYPES \
                    or (info.layer, info.datatype) == SUBSTRATE_MARKER:
                continue
            shapes = db.Region(cell.begin_shapes_rec_touching(index, near.bbox()))
            if info.layer in allowed:
                shapes -= allowed[info.layer]
            shapes = shapes.merged().interacting(near)
            if shapes.is_empty():
                continue
            distance = least_distance(area, shapes) * dbu
            if distance < CLEARANCE_UM:
                violations.append((distance, layer_name((info.layer, info.datatype))))
        if violations:
            found = ", ".join(f"{name} at {distance:.3f} um" for distance, name in sorted(violations))
            raise OwnExtractedError(f"{spiral.label()}: {found} from the spiral's turns, "
                                    f"inside the {CLEARANCE_UM:.0f} um clearance")


# copies for Magic

def probe_point(piece, texts, dbu):
    """A point on a pin's metal at least PROBE_ROOM_UM from the pin's edge and its texts."""
    room = round(PROBE_ROOM_UM / dbu)
    for inner in db.Region(piece).sized(-room).each():
        box = inner.bbox()
        for point in (box.p1, db.Point(box.left, box.top), box.p2, db.Point(box.right, box.bottom), box.center()):
            if inner.inside(point) and all(point.distance(text) >= room for text in texts):
                return point
    return None


def place_probes(layout, cell, spirals):
    """Name a text for each pin, where Magic will read it as a plain label."""
    metal = topmetal2(layout, cell)
    texts = [shape.text.position() for index in layout.layer_indexes()
             for shape in cell.shapes(index).each(db.Shapes.STexts)]
    for number, spiral in enumerate(spirals, 1):
        spiral.probes = {}
        for name, pin in spiral.pins.items():
            point = None
            for piece in (pin & metal).each():
                point = probe_point(piece, texts, layout.dbu)
                if point:
                    break
            if point is None:
                raise OwnExtractedError(f"{spiral.label()}: pin {name} has no room for a probe text")
            spiral.probes[name] = (f"own_spiral{number}_{name.lower()}", point)


def flat_copy(layout, cell, spirals, cut):
    """The cell flattened with its own texts only, since texts of subcells would
    come up as ports of the top cell. With cut, the spirals' top metals and
    TopVia2 inside their markers go, except under their pins, and each pin gets
    a probe text that names its net in Magic's .ext file."""
    copy = db.Layout()
    copy.dbu = layout.dbu
    top = copy.create_cell(cell.name)
    removed = db.Region()
    holes = db.Region()
    pin_metal = db.Region()
    if cut:
        place_probes(layout, cell, spirals)
        room = round(PROBE_ROOM_UM / layout.dbu)
        for spiral in spirals:
            pins = spiral.pins["LA"] + spiral.pins["LB"]
            removed += db.Region(spiral.marker) - pins
            pin_metal += flat_region(layout, cell, TOPMETAL2_PIN) & pins
            for _, point in spiral.probes.values():
                holes.insert(db.Box(point, point).enlarged(room // 2, room // 2))

    for index in layout.layer_indexes():
        info = layout.get_info(index)
        spec = (info.layer, info.datatype)
        # Magic reads a nofill marker as an obstruction type on its metal's
        # plane, which shields what lies above from the substrate and has no
        # capacitance of its own. The markers hold no material, so they stay out.
        if info.datatype == NOFILL_DATATYPE:
            continue
        target = top.shapes(copy.layer(info))
        shapes = db.Region(cell.begin_shapes_rec(index))
        if cut and info.layer in (TOPMETAL1[0], TOPVIA2[0], TOPMETAL2[0]) and info.datatype in (0, 22):
            shapes -= removed
        # Magic makes a port of any label that lies on a pin shape, so each probe
        # sits in a small hole of TopMetal2's pin layer with the drawn metal under it.
        if cut and spec == TOPMETAL2:
            shapes += pin_metal
        if cut and spec == TOPMETAL2_PIN:
            shapes -= holes
        target.insert(shapes)
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            if cut and spec == TEXT and any(spiral.marker.inside(shape.text.position()) for spiral in spirals):
                continue
            target.insert(shape.text)

    if cut:
        probes = top.shapes(copy.layer(*TOPMETAL2_TEXT))
        for spiral in spirals:
            for probe, point in spiral.probes.values():
                probes.insert(db.Text(probe, db.Trans(point.x, point.y)))
    return copy


def write_gds(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise OwnExtractedError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not path.is_file():
        raise OwnExtractedError(f"{path}: no such file")
    return path


def run_magic(gds, cell, folder, resistance, rcfile):
    script = folder / "extract.tcl"
    script.write_text(MAGIC_SCRIPT)
    spice = folder / f"{cell}.spice"
    log = folder / "magic.log"
    environment = dict(os.environ, OWN_EXTRACTED_GDS=str(gds.resolve()), OWN_EXTRACTED_CELL=cell,
                       OWN_EXTRACTED_SPICE=spice.name, OWN_EXTRACTED_RESISTANCE="1" if resistance else "0")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name]
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                    stdout=stream, stderr=subprocess.STDOUT, timeout=MAGIC_TIMEOUT_S)
    except FileNotFoundError:
        raise OwnExtractedError("magic: command not found") from None
    except subprocess.TimeoutExpired:
        raise OwnExtractedError(f"magic timed out after {MAGIC_TIMEOUT_S} s on {gds} (log {log})") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "own_extracted: magic finished" not in text or not spice.is_file():
        tail = "\n".join(text.splitlines()[-8:])
        raise OwnExtractedError(f"magic failed on {gds} (exit {result.returncode}, log {log}):\n{tail}")
    return spice, folder / f"{cell}.ext"


# Magic's netlist

def read_magic_netlist(path, cell):
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    starts = [number for number, line in enumerate(lines)
              if line.lower().startswith(".subckt ") and line.split()[1:2] == [cell]]
    if len(starts) != 1:
        raise OwnExtractedError(f"{path}: no single subcircuit {cell} in Magic's netlist")
    start = starts[0]
    ends = [number for number in range(start + 1, len(lines)) if lines[number].lower().startswith(".ends")]
    if not ends:
        raise OwnExtractedError(f"{path}: subcircuit {cell} has no .ends")
    body = [line for line in lines[start + 1:ends[0]] if line.strip()]
    return lines[start].split()[2:], body


def capacitance(lines, path):
    total = 0.0
    for line in lines:
        words = line.split()
        if not words or not words[0][0] in "cC":
            continue
        if len(words) < 4:
            raise OwnExtractedError(f"{path}: capacitor line '{line}' has no value")
        try:
            total += spice_value(words[3])
        except ValueError:
            raise OwnExtractedError(f"{path}: capacitor line '{line}' has no value") from None
    return total


def net_names(ext):
    """Each name in a Magic .ext file mapped to the name of its node."""
    if not ext.is_file():
        raise OwnExtractedError(f"{ext}: Magic wrote no .ext file")
    parent = {}

    def root(name):
        while parent.setdefault(name, name) != name:
            name = parent[name]
        return name

    nodes = set()
    for line in ext.read_text().splitlines():
        words = re.findall(r'"([^"]*)"|(\S+)', line)
        words = [quoted or plain for quoted, plain in words]
        if not words:
            continue
        if words[0] in ("node", "substrate") and len(words) > 1:
            nodes.add(words[1])
            root(words[1])
        elif words[0] == "equiv" and len(words) > 2:
            first, second = root(words[1]), root(words[2])
            if first != second:
                parent[second] = first
    named = {}
    for node in nodes:
        named[root(node)] = node
    return {name: named.get(root(name)) for name in list(parent)}


def order_ports(magic_ports, schematic_ports, path):
    spelled = {port.lower(): port for port in magic_ports}
    missing = [port for port in schematic_ports if port.lower() not in spelled]
    extra = [port for port in magic_ports if port.lower() not in {name.lower() for name in schematic_ports}]
    if missing or extra:
        found = []
        if missing:
            found.append(f"schematic ports missing: {' '.join(missing)}")
        if extra:
            found.append(f"ports not in the schematic: {' '.join(extra)}")
        raise OwnExtractedError(f"{path}: Magic's ports differ from the schematic's ({'; '.join(found)})")
    return [spelled[port.lower()] for port in schematic_ports]


# inductor values

def inductor_values(tool, sizes):
    arguments = [f"{sizes['w']:.3f}", f"{sizes['s']:.3f}", f"{sizes['d']:.3f}", str(sizes["nr_r"])]
    command = ["tclsh", str(tool), "inductor-values"] + arguments
    if not Path(tool).is_file():
        raise OwnExtractedError(f"{tool}: no such file")
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise OwnExtractedError("tclsh: command not found") from None
    except subprocess.TimeoutExpired:
        raise OwnExtractedError(f"{' '.join(command)}: timed out") from None
    if result.returncode != 0:
        raise OwnExtractedError(f"{' '.join(command)} failed: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        if not line.strip():
            continue
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError(line)
            values[words[0]] = float(words[1])
        except ValueError:
            raise OwnExtractedError(f"{' '.join(command)}: unreadable line '{line}'") from None
    for name in SHUNT_NAMES:
        if name not in values:
            raise OwnExtractedError(f"{' '.join(command)}: no {name}")
        if not math.isfinite(values[name]) or values[name] <= 0:
            raise OwnExtractedError(f"{' '.join(command)}: {name} {values[name]} is not a positive value")
    return values


# netlist

def find_net(names, probe, ext, spiral, pin):
    net = names.get(probe)
    if not net:
        raise OwnExtractedError(f"{ext}: no net for pin {pin} of {spiral.label()}")
    return net


def floating_nets(body, ports):
    """Nets that only capacitors touch: pieces of metal that Magic finds on no
    device and no port. Each gets a DC path, or ngspice's operating point
    falls back on a transient."""
    touched = {}
    for line in body:
        words = line.split()
        if not words or words[0][0] in "*+.":
            continue
        kind = words[0][0].upper()
        if kind in "RC":
            nets = words[1:3]
        elif kind in "XM":
            nets = [word for word in words[1:] if "=" not in word][:-1]
        else:
            nets = []
        for net in nets:
            touched.setdefault(net, set()).add(kind)
    return sorted(net for net, kinds in touched.items() if kinds == {"C"} and net not in ports)


def compose(cell, generator, ports, body, spirals, nets, values, source):
    lines = [f"* {cell}: own extracted netlist, generated by {generator}",
             f".subckt {cell} {' '.join(ports)}"]
    lines += body
    # a teraohm to the substrate net for each floating piece
    if spirals:
        sub = nets[spirals[0]][2]
        for index, net in enumerate(floating_nets(body, ports)):
            lines.append(f"Rfloating{index} {net} {sub} 1e12")
    for spiral in spirals:
        name = spiral.instance["name"]
        la, lb, sub = nets[spiral]
        sizes = spiral.sizes(source)
        lines.append(f"{name} {la} {lb} {sub} inductor2 w={sizes['w']:.3f}u s={sizes['s']:.3f}u "
                     f"d={sizes['d']:.3f}u nr_r={sizes['nr_r']} oxide=0")
        shunt = values[spiral]
        for end, net in (("la", la), ("lb", lb)):
            inner = f"{name}_{end}_ox"
            lines.append(f"C{name}_{end}_ox {net} {inner} {shunt['end_c_ox']:.6g}")
            lines.append(f"R{name}_{end}_sub {inner} {sub} {shunt['end_r_sub']:.6g}")
            lines.append(f"C{name}_{end}_sub {inner} {sub} {shunt['end_c_sub']:.6g}")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def build(gds, cell_name, schematic, output, work, tool, source):
    for path, what in ((gds, "GDS"), (schematic, "schematic")):
        if not path.is_file():
            raise OwnExtractedError(f"{path}: no such file ({what})")
    rcfile = magicrc()
    layout = read_layout(gds)
    cell = find_cell(layout, cell_name, gds)
    schematic_ports, instances = read_schematic(schematic, cell_name)

    spirals = find_spirals(layout, cell)
    if not spirals:
        raise OwnExtractedError(f"{gds}: {cell_name} holds no IND marker (27/0); Magic extracts it alone")
    match_spirals(spirals, instances, schematic)

    folders = {name: work / name for name in ("spiralless", "unchanged")}
    for folder in folders.values():
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
    cut_gds = folders["spiralless"] / f"{cell_name}.gds"
    whole_gds = folders["unchanged"] / f"{cell_name}.gds"
    write_gds(flat_copy(layout, cell, spirals, cut=True), cut_gds)
    write_gds(flat_copy(layout, cell, spirals, cut=False), whole_gds)

    # Magic's resistance extraction crashes on a spiral's net (a segmentation
    # fault in extresist), so the unchanged cell is extracted without it. Note
    # that extresist adds capacitance at device terminals, so an "rc" total of
    # a cell with devices would come out higher than this one.
    cut_spice, cut_ext = run_magic(cut_gds, cell_name, folders["spiralless"], True, rcfile)
    whole_spice, _ = run_magic(whole_gds, cell_name, folders["unchanged"], False, rcfile)

    magic_ports, body = read_magic_netlist(cut_spice, cell_name)
    ports = order_ports(magic_ports, schematic_ports, cut_spice)
    _, whole_body = read_magic_netlist(whole_spice, cell_name)
    magic_total = capacitance(whole_body, whole_spice)

    names = net_names(cut_ext)
    known = {word.lower(): word for line in body for word in line.split()[1:]}
    known.update({port.lower(): port for port in ports})
    pins = {}
    for spiral in spirals:
        la = find_net(names, spiral.probes["LA"][0], cut_ext, spiral, "LA")
        lb = find_net(names, spiral.probes["LB"][0], cut_ext, spiral, "LB")
        if la == lb:
            raise OwnExtractedError(f"{cut_spice}: pins LA and LB of {spiral.label()} are still one net ({la})")
        pins[spiral] = (la, lb)
    pair_by_nets(spirals, pins)
    check_clearance(layout, cell, spirals)
    values = {spiral: inductor_values(tool, spiral.sizes(source)) for spiral in spirals}
    nets = {}
    for spiral in spirals:
        sub = spiral.instance["sub"]
        if sub.lower() not in known:
            raise OwnExtractedError(f"{cut_spice}: no net {sub} for the substrate of {spiral.label()}")
        nets[spiral] = pins[spiral] + (known[sub.lower()],)

    generator = "layout/own_extracted.py"
    text = compose(cell_name, generator, ports, body, spirals, nets, values, source)
    total = capacitance(text.splitlines(), output)
    if total < 0.5 * magic_total:
        raise OwnExtractedError(f"{cell_name}: the netlist holds {total * 1e15:.2f} fF, under half of "
                                f"Magic's {magic_total * 1e15:.2f} fF for the unchanged cell")

    partial = output.with_name(output.name + ".partial")
    partial.write_text(text)
    os.replace(partial, output)
    return spirals, total, magic_total


def main(argv):
    parser = argparse.ArgumentParser(prog="own_extracted.py",
                                     description="own extracted netlist of a cell with inductor2 spirals")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("schematic", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--work", type=Path, help="folder for the copies and Magic's runs "
                        "(default build/own_extracted/CELL)")
    parser.add_argument("--values-tool", type=Path, default=ROOT / "tool" / "gomatt",
                        help="Tcl script that answers 'inductor-values W S D NR_R'")
    parser.add_argument("--sizes", choices=("drawn", "schematic"), default="drawn",
                        help="sizes of the inductor2 lines and of the shunt values: as drawn, or as the "
                        "schematic instance that each spiral matches within 1%%")
    arguments = parser.parse_args(argv[1:])
    work = arguments.work or ROOT / "build" / "own_extracted" / arguments.cell
    output = arguments.output
    partial = output.with_name(output.name + ".partial")

    try:
        spirals, total, magic_total = build(arguments.gds, arguments.cell, arguments.schematic,
                                            output, work, arguments.values_tool, arguments.sizes)
    except (OwnExtractedError, OSError, RuntimeError) as error:
        partial.unlink(missing_ok=True)
        stale = output.exists()
        output.unlink(missing_ok=True)
        print(f"own_extracted: {error}", file=sys.stderr)
        if stale:
            print(f"own_extracted: removed the old {output}", file=sys.stderr)
        return 1

    for spiral in spirals:
        print(f"own_extracted: {spiral.label()}: {spiral.figures()}")
    print(f"own_extracted: {arguments.cell}: {total * 1e15:.2f} fF in the netlist, "
          f"{magic_total * 1e15:.2f} fF in Magic's extraction of the unchanged cell; wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
