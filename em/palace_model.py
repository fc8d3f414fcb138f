"""Mesh and Palace configurations of the drawn port inductor, from its GDS and the kit's stack files."""

import argparse
import json
import os
import re
import sys

import klayout.db as kdb

EPSILON_SILICON = 11.9
KIT_LAYERS = {
    "TopMetal2": (134, 0),
    "TopVia2": (133, 0),
    "TopMetal1": (126, 0),
    "Metal1": (8, 0),
    "Activ": (1, 0),
}
PIN_LAYER = (134, 2)
PIN_TEXT_LAYERS = [(134, 2), (134, 25)]
RING_TEXT_LAYERS = [(8, 0), (8, 2), (8, 25)]

# mesh settings, fixed for every run
METAL_SIZE_UM = 3.0
PORT_SIZE_UM = 1.0
FAR_SIZE_UM = 50.0
GRADING_DISTANCE_UM = 100.0
MARGIN_UM = 60.0
AIR_UM = 150.0
SUBSTRATE_UM = 150.0
VIA_CLOSING_UM = 1.0
RING_WIDTH_UM = 3.0
LEAD_STUB_LIMIT_UM = 5.0

# domain and boundary attributes
SUBSTRATE, LOWER_OXIDE, UPPER_OXIDE, AIR = 1, 2, 3, 4
TOP_METAL2, TOP_METAL1, RING, VIA_FIRST = 11, 12, 13, 21
OUTER = 102
PORT_ACROSS, PORT_LA, PORT_LB = 111, 121, 122


class ModelError(Exception):
    pass


# kit stack

def read_lyd25(path):
    heights = {}
    pattern = re.compile(r'^\s*z\(\s*(\w+)\s*,.*?zstart:\s*([-\d.]+)\s*,\s*height:\s*([-\d.]+)')
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line)
            if match:
                heights[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    for name in ("TopMetal2", "TopVia2", "TopMetal1", "Metal1"):
        if name not in heights:
            raise ModelError(f"{path}: no z() line for {name}")
    return heights


def read_itf(path):
    entries = []
    pattern = re.compile(r'^\s*(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{(.*)\}\s*$')
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("$"):
                continue
            match = pattern.match(text)
            if match:
                fields = dict(re.findall(r'(\w+)\s*=\s*(\S+)', match.group(3)))
                entries.append({"kind": match.group(1), "name": match.group(2), **fields})
            elif not re.match(r'^\w+\s*=\s*\S+$', text):
                raise ModelError(f"{path}:{number}: cannot read '{text}'")
    return entries


def number(entry, key, path):
    try:
        return float(entry[key])
    except (KeyError, ValueError):
        raise ModelError(f"{path}: {entry['kind']} {entry['name']} has no number {key}")


def build_stack(lyd25_path, itf_path, substrate_ohm_cm):
    heights = read_lyd25(lyd25_path)
    entries = read_itf(itf_path)

    # ITF lists top down, and a conductor sits on the dielectric listed below it
    z = 0.0
    layers = []
    conductors = {}
    for entry in reversed(entries):
        if entry["kind"] == "DIELECTRIC":
            thickness = number(entry, "THICKNESS", itf_path)
            layers.append({"name": entry["name"], "bottom": z, "top": z + thickness,
                           "er": number(entry, "ER", itf_path)})
            z += thickness
        elif entry["kind"] == "CONDUCTOR":
            conductors[entry["name"]] = {"bottom": z, "thickness": number(entry, "THICKNESS", itf_path),
                                         "rpsq": number(entry, "RPSQ", itf_path)}
    vias = {entry["name"]: entry for entry in entries if entry["kind"] == "VIA"}
    for name in ("TopMetal2", "TopMetal1"):
        if name not in conductors:
            raise ModelError(f"{itf_path}: no CONDUCTOR {name}")
    if "TopVia2" not in vias:
        raise ModelError(f"{itf_path}: no VIA TopVia2")

    # anchor the ITF on TopMetal2 and hold it to the 2.5D stack
    shift = heights["TopMetal2"][0] - conductors["TopMetal2"]["bottom"]
    for layer in layers:
        layer["bottom"] += shift
        layer["top"] += shift
    for name in ("TopMetal2", "TopMetal1"):
        bottom = conductors[name]["bottom"] + shift
        if abs(bottom - heights[name][0]) > 0.01 or abs(conductors[name]["thickness"] - heights[name][1]) > 0.01:
            raise ModelError(f"{name}: ITF gives {bottom:.3f} um, {conductors[name]['thickness']} um thick, "
                             f"the 2.5D stack {heights[name][0]} um, {heights[name][1]} um thick")
    via_bottom, via_height = heights["TopVia2"]
    if abs(via_bottom - sum(heights["TopMetal1"])) > 0.01 or abs(via_bottom + via_height - heights["TopMetal2"][0]) > 0.01:
        raise ModelError("TopVia2 does not span TopMetal1 to TopMetal2 in the 2.5D stack")

    # two dielectric bands: series mean below the spiral (vertical field),
    # thickness-weighted mean around it (field between turns)
    tm2_bottom = heights["TopMetal2"][0]
    for name in ("Metal1", "Activ"):
        if name not in conductors:
            raise ModelError(f"{itf_path}: no CONDUCTOR {name}")
    if not layers or layers[-1]["er"] != 1.0:
        raise ModelError(f"{itf_path}: the top dielectric is not air (ER 1.0)")
    below = [layer for layer in layers if layer["top"] <= tm2_bottom + 1e-6]
    around = [layer for layer in layers[:-1] if layer["bottom"] >= tm2_bottom - 1e-6]
    if not below or not around or abs(below[-1]["top"] - tm2_bottom) > 1e-6:
        raise ModelError(f"{itf_path}: no dielectric boundary at the TopMetal2 bottom ({tm2_bottom} um)")
    lower_er = sum(layer["top"] - layer["bottom"] for layer in below) / \
        sum((layer["top"] - layer["bottom"]) / layer["er"] for layer in below)
    upper_er = sum((layer["top"] - layer["bottom"]) * layer["er"] for layer in around) / \
        sum(layer["top"] - layer["bottom"] for layer in around)

    via = vias["TopVia2"]
    via_area = number(via, "AREA", itf_path)
    via_ohm = number(via, "RPV", itf_path)
    return {
        "substrate_top": below[0]["bottom"],
        "lower_top": tm2_bottom,
        "upper_top": around[-1]["top"],
        "lower_er": lower_er,
        "upper_er": upper_er,
        "lower_layers": [layer["name"] for layer in below],
        "upper_layers": [layer["name"] for layer in around],
        "ring_top": sum(heights["Metal1"]),
        "ring_sheet_ohm": {name: conductors[name]["rpsq"] for name in ("Metal1", "Activ")},
        "metal": {name: {"bottom": heights[name][0], "height": heights[name][1],
                         "conductivity": 1.0 / (conductors[name]["rpsq"] * conductors[name]["thickness"] * 1e-6)}
                  for name in ("TopMetal2", "TopMetal1")},
        "via": {"bottom": via_bottom, "height": via_height, "area_um2": via_area, "ohm": via_ohm},
        "substrate_conductivity": 100.0 / substrate_ohm_cm,
    }


# drawn geometry

def polygons_um(region, dbu):
    result = []
    for polygon in region.each():
        hull = [(point.x * dbu, point.y * dbu) for point in polygon.each_point_hull()]
        holes = [[(point.x * dbu, point.y * dbu) for point in polygon.each_point_hole(index)]
                 for index in range(polygon.holes())]
        result.append((hull, holes))
    return result


def texts(layout, cell, layers):
    found = []
    for layer, datatype in layers:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                position = iterator.trans() * shape.text.trans.disp
                found.append((shape.text.string, position.x * layout.dbu, position.y * layout.dbu))
            iterator.next()
    return found


def strip_width(region, dbu):
    # mean width of a thin ring: twice its area over its perimeter
    perimeter = sum(polygon.perimeter() for polygon in region.each())
    return 2 * region.area() * dbu / perimeter


def read_geometry(gds_path, cell_name, ring_cut_um=0.0):
    if not os.path.isfile(gds_path):
        raise ModelError(f"{gds_path}: no such GDS")
    layout = kdb.Layout()
    layout.read(gds_path)
    cell = layout.cell(cell_name)
    if cell is None:
        raise ModelError(f"{gds_path}: no cell {cell_name}")
    dbu = layout.dbu

    def region(key):
        index = layout.find_layer(*key)
        return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index)).merged()

    metal2, via2, metal1, ring, active = (region(KIT_LAYERS[name]) for name in
                                          ("TopMetal2", "TopVia2", "TopMetal1", "Metal1", "Activ"))
    for name, shapes in (("TopMetal2", metal2), ("TopVia2", via2), ("TopMetal1", metal1),
                         ("Metal1 (tie ring)", ring), ("Activ (tie ring)", active)):
        if shapes.is_empty():
            raise ModelError(f"{gds_path}: {cell_name} has nothing on {name}")
    active = active & ring.sized(int(round(2.0 / dbu)))
    if active.is_empty():
        raise ModelError(f"{gds_path}: no Activ under the Metal1 tie ring")

    # vias merged into one block for each group
    closing = int(round(VIA_CLOSING_UM / dbu))
    blocks = via2.sized(closing).merged().sized(-closing)
    single_vias = kdb.Region(cell.begin_shapes_rec(layout.find_layer(*KIT_LAYERS["TopVia2"])))
    via_groups = []
    for block in blocks.each():
        count = sum(1 for via in single_vias.each() if block.inside(via.bbox().center()))
        via_groups.append({"polygon": polygons_um(kdb.Region(block), dbu)[0], "count": count,
                           "area_um2": block.area() * dbu * dbu})

    pins = {}
    pin_index = layout.find_layer(*PIN_LAYER)
    pin_region = kdb.Region() if pin_index is None else kdb.Region(cell.begin_shapes_rec(pin_index)).merged()
    for name, x, y in texts(layout, cell, PIN_TEXT_LAYERS):
        if name not in ("LA", "LB"):
            continue
        boxes = [polygon.bbox() for polygon in pin_region.each()
                 if polygon.bbox().contains(kdb.Point(int(round(x / dbu)), int(round(y / dbu))))]
        if len(boxes) != 1:
            raise ModelError(f"{gds_path}: label {name} is not on one TopMetal2 pin (134/2) shape")
        if name in pins and pins[name] != boxes[0]:
            raise ModelError(f"{gds_path}: two pins {name}")
        pins[name] = boxes[0]
    for name in ("LA", "LB"):
        if name not in pins:
            raise ModelError(f"{gds_path}: no pin {name} on 134/2")
    if not any(name == "vss" for name, _, _ in texts(layout, cell, RING_TEXT_LAYERS)):
        raise ModelError(f"{gds_path}: the Metal1 tie ring has no vss label")

    return {"dbu": dbu, "metal2": metal2, "metal1": metal1, "vias": via_groups, "ring": ring,
            "metal1_width_um": strip_width(ring, dbu), "active_width_um": strip_width(active, dbu),
            "pins": pins, "ring_cut_um": ring_cut_um}


def port_plane(geometry):
    """The ports lie in the plane y = y_port through the middle of the ring's
    bottom side. A lead that ends short of it is carried on to it."""
    dbu = geometry["dbu"]
    ring = geometry["ring"]
    pins = geometry["pins"]
    la, lb = pins["LA"], pins["LB"]
    if not (la.center().x < 0 < lb.center().x):
        raise ModelError("pin LA must lie at x < 0 and LB at x > 0")
    if la.top >= 0 or lb.top >= 0:
        raise ModelError("the pins must lie at the bottom (y < 0)")

    probe = kdb.Region(kdb.Box(-1, ring.bbox().bottom, 1, 0)) & ring
    if probe.is_empty():
        raise ModelError("the ring has no bottom side under the origin")
    side = probe.bbox()
    y_port = (side.bottom + side.top) // 2

    metal2 = geometry["metal2"].dup()
    leads = {}
    for name, pin in (("LA", la), ("LB", lb)):
        if pin.bottom > y_port:
            short = (pin.bottom - y_port) * dbu
            if short > LEAD_STUB_LIMIT_UM:
                raise ModelError(f"lead {name} ends {short:.2f} um short of the ring, more than {LEAD_STUB_LIMIT_UM} um")
            metal2 += kdb.Region(kdb.Box(pin.left, y_port, pin.right, pin.bottom))
        leads[name] = pin
    metal2.merge()
    line = kdb.Region(kdb.Box(ring.bbox().left, y_port, ring.bbox().right, y_port + 1))
    crossing = sorted((polygon.bbox() for polygon in (metal2 & line).each()), key=lambda box: box.left)
    if len(crossing) != 2:
        raise ModelError(f"{len(crossing)} TopMetal2 shapes reach the ring's bottom side, expected the two leads")
    for (name, pin), box in zip(sorted(leads.items()), crossing):
        if not (box.left <= pin.center().x <= box.right):
            raise ModelError(f"lead {name} does not run straight from its pin to the ring")
    return {"y": y_port * dbu, "la": (crossing[0].left * dbu, crossing[0].right * dbu),
            "lb": (crossing[1].left * dbu, crossing[1].right * dbu),
            "stubs_um": {name: max(0, pin.bottom - y_port) * dbu for name, pin in leads.items()},
            "metal2": metal2}


def ring_footprint(geometry):
    """The ring as meshed: widened about its middle to at least RING_WIDTH_UM,
    with a gap at the top when asked for."""
    dbu = geometry["dbu"]
    ring = geometry["ring"]
    drawn = geometry["metal1_width_um"]
    if drawn < RING_WIDTH_UM:
        ring = ring.sized(int(round((RING_WIDTH_UM - drawn) / 2 / dbu)))
    if geometry["ring_cut_um"] > 0:
        half = int(round(geometry["ring_cut_um"] / 2 / dbu))
        ring = ring - kdb.Region(kdb.Box(-half, 0, half, ring.bbox().top + 1))
    return ring, max(drawn, RING_WIDTH_UM)


# mesh

def add_prism(occ, hull, holes, z0, height):
    # holes are cut from the hull's prism, as a hole loop in one face is not
    # always taken by OpenCASCADE
    def prism(points):
        tags = [occ.addPoint(x, y, z0) for x, y in points]
        lines = [occ.addLine(tags[i], tags[(i + 1) % len(tags)]) for i in range(len(tags))]
        surface = occ.addPlaneSurface([occ.addCurveLoop(lines)])
        return [tag for dim, tag in occ.extrude([(2, surface)], 0, 0, height) if dim == 3]

    def area(points):
        return abs(sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))) / 2

    volumes = prism(hull)
    if holes:
        cut, _ = occ.cut([(3, tag) for tag in volumes], [(3, tag) for hole in holes for tag in prism(hole)])
        volumes = [tag for dim, tag in cut if dim == 3]
    expected = (area(hull) - sum(area(hole) for hole in holes)) * height
    drawn = sum(occ.getMass(3, tag) for tag in volumes)
    if abs(drawn - expected) > 1e-6 * expected:
        raise ModelError(f"a prism at z = {z0} um has {drawn:.3f} um3 instead of {expected:.3f} um3")
    return volumes


def build_mesh(stack, geometry, plane, mesh_path):
    import gmsh

    gmsh.initialize()
    gmsh.option.setNumber("General.Terminal", 1)
    gmsh.option.setNumber("General.NumThreads", 1)
    gmsh.model.add("port_inductor")
    occ = gmsh.model.occ

    dbu = geometry["dbu"]
    ring, _ = ring_footprint(geometry)
    ring_box = ring.bbox()
    x0, x1 = ring_box.left * dbu - MARGIN_UM, ring_box.right * dbu + MARGIN_UM
    y0, y1 = ring_box.bottom * dbu - MARGIN_UM, ring_box.top * dbu + MARGIN_UM
    z_sub = stack["substrate_top"]
    bands = [
        (SUBSTRATE, z_sub - SUBSTRATE_UM, z_sub),
        (LOWER_OXIDE, z_sub, stack["lower_top"]),
        (UPPER_OXIDE, stack["lower_top"], stack["upper_top"]),
        (AIR, stack["upper_top"], stack["upper_top"] + AIR_UM),
    ]
    inputs = []
    for attribute, bottom, top in bands:
        inputs.append((("band", attribute), [occ.addBox(x0, y0, bottom, x1 - x0, y1 - y0, top - bottom)]))

    metal2 = stack["metal"]["TopMetal2"]
    metal1 = stack["metal"]["TopMetal1"]
    for hull, holes in polygons_um(plane["metal2"], dbu):
        inputs.append((("metal", TOP_METAL2), add_prism(occ, hull, holes, metal2["bottom"], metal2["height"])))
    for hull, holes in polygons_um(geometry["metal1"], dbu):
        inputs.append((("metal", TOP_METAL1), add_prism(occ, hull, holes, metal1["bottom"], metal1["height"])))
    for index, group in enumerate(geometry["vias"]):
        hull, holes = group["polygon"]
        inputs.append((("metal", VIA_FIRST + index),
                       add_prism(occ, hull, holes, stack["via"]["bottom"], stack["via"]["height"])))
    for hull, holes in polygons_um(ring, dbu):
        inputs.append((("metal", RING), add_prism(occ, hull, holes, z_sub, stack["ring_top"] - z_sub)))

    # port faces, all in the plane y = y_port
    y = plane["y"]
    def rectangle(xa, xb, za, zb):
        corners = [occ.addPoint(xa, y, za), occ.addPoint(xb, y, za), occ.addPoint(xb, y, zb), occ.addPoint(xa, y, zb)]
        lines = [occ.addLine(corners[i], corners[(i + 1) % 4]) for i in range(4)]
        return occ.addPlaneSurface([occ.addCurveLoop(lines)])
    tm2_bottom, tm2_top = metal2["bottom"], metal2["bottom"] + metal2["height"]
    faces = [
        (PORT_ACROSS, rectangle(plane["la"][1], plane["lb"][0], tm2_bottom, tm2_top)),
        (PORT_LA, rectangle(plane["la"][0], plane["la"][1], stack["ring_top"], tm2_bottom)),
        (PORT_LB, rectangle(plane["lb"][0], plane["lb"][1], stack["ring_top"], tm2_bottom)),
    ]

    occ.synchronize()
    objects = [(3, tag) for _, tags in inputs for tag in tags] + [(2, tag) for _, tag in faces]
    _, mapping = occ.fragment(objects, [])
    occ.synchronize()

    # material of each volume piece: metal over dielectric band
    rank = {"metal": 0, "band": 1}
    owner = {}
    position = 0
    for (kind, attribute), tags in inputs:
        for _ in tags:
            for dim, tag in mapping[position]:
                if dim == 3 and (tag not in owner or rank[kind] < rank[owner[tag][0]]):
                    owner[tag] = (kind, attribute)
            position += 1
    port_surfaces = {}
    for attribute, _ in faces:
        port_surfaces[attribute] = [tag for dim, tag in mapping[position] if dim == 2]
        position += 1

    metal_volumes = [tag for tag, (kind, _) in owner.items() if kind == "metal"]
    metal_surfaces = sorted({abs(tag) for _, tag in gmsh.model.getBoundary([(3, v) for v in metal_volumes],
                                                                           combined=False, oriented=False)})

    outer = []
    tolerance = 1e-6
    z_low, z_high = bands[0][1], bands[-1][2]
    for _, tag in gmsh.model.getEntities(2):
        xa, ya, za, xb, yb, zb = gmsh.model.getBoundingBox(2, tag)
        if (abs(xa - xb) < tolerance and (abs(xa - x0) < tolerance or abs(xa - x1) < tolerance)) or \
           (abs(ya - yb) < tolerance and (abs(ya - y0) < tolerance or abs(ya - y1) < tolerance)) or \
           (abs(za - zb) < tolerance and (abs(za - z_low) < tolerance or abs(za - z_high) < tolerance)):
            outer.append(tag)

    by_attribute = {}
    for tag, (kind, attribute) in owner.items():
        by_attribute.setdefault(attribute, []).append(tag)
    for attribute, tags in sorted(by_attribute.items()):
        gmsh.model.addPhysicalGroup(3, sorted(tags), attribute)
    gmsh.model.addPhysicalGroup(2, sorted(outer), OUTER)
    for attribute, tags in port_surfaces.items():
        if not tags:
            raise ModelError(f"port face {attribute} vanished in the fragment")
        gmsh.model.addPhysicalGroup(2, sorted(tags), attribute)

    # sizes: fine at the metal and the ports, coarse far away
    field = gmsh.model.mesh.field
    near = field.add("Distance")
    port_tags = [tag for tags in port_surfaces.values() for tag in tags]
    field.setNumbers(near, "SurfacesList", metal_surfaces)
    field.setNumber(near, "Sampling", 40)
    grading = field.add("Threshold")
    field.setNumber(grading, "InField", near)
    field.setNumber(grading, "SizeMin", METAL_SIZE_UM)
    field.setNumber(grading, "SizeMax", FAR_SIZE_UM)
    field.setNumber(grading, "DistMin", 1.0)
    field.setNumber(grading, "DistMax", GRADING_DISTANCE_UM)
    at_ports = field.add("Distance")
    field.setNumbers(at_ports, "SurfacesList", port_tags)
    port_grading = field.add("Threshold")
    field.setNumber(port_grading, "InField", at_ports)
    field.setNumber(port_grading, "SizeMin", PORT_SIZE_UM)
    field.setNumber(port_grading, "SizeMax", FAR_SIZE_UM)
    field.setNumber(port_grading, "DistMin", 0.5)
    field.setNumber(port_grading, "DistMax", 20.0)
    smallest = field.add("Min")
    field.setNumbers(smallest, "FieldsList", [grading, port_grading])
    field.setAsBackgroundMesh(smallest)
    for option, value in (("Mesh.MeshSizeExtendFromBoundary", 0), ("Mesh.MeshSizeFromPoints", 0),
                          ("Mesh.MeshSizeFromCurvature", 0), ("Mesh.Algorithm", 6), ("Mesh.Algorithm3D", 1),
                          ("Mesh.Optimize", 1), ("Mesh.MshFileVersion", 2.2), ("Mesh.Binary", 1),
                          ("Mesh.SaveAll", 0)):
        gmsh.option.setNumber(option, value)
    gmsh.model.mesh.generate(3)
    tetrahedra = len(gmsh.model.mesh.getElementsByType(4)[0])
    gmsh.write(mesh_path)
    gmsh.finalize()
    return {"tetrahedra": tetrahedra, "via_groups": len(geometry["vias"]),
            "box_um": [x0, y0, z_low, x1, y1, z_high]}


# Palace configurations

def ring_conductivity(stack, geometry):
    # the drawn Metal1 and Activ strips in parallel, spread over the meshed block
    _, width = ring_footprint(geometry)
    height = stack["ring_top"] - stack["substrate_top"]
    sheet = stack["ring_sheet_ohm"]
    siemens_um = geometry["metal1_width_um"] / sheet["Metal1"] + geometry["active_width_um"] / sheet["Activ"]
    return siemens_um / (width * height) * 1e6


def materials(stack, geometry):
    metal = stack["metal"]
    via = stack["via"]
    result = [
        {"Attributes": [SUBSTRATE], "Permittivity": EPSILON_SILICON, "Conductivity": stack["substrate_conductivity"]},
        {"Attributes": [LOWER_OXIDE], "Permittivity": stack["lower_er"]},
        {"Attributes": [UPPER_OXIDE], "Permittivity": stack["upper_er"]},
        {"Attributes": [AIR], "Permittivity": 1.0},
        {"Attributes": [TOP_METAL2], "Conductivity": metal["TopMetal2"]["conductivity"]},
        {"Attributes": [TOP_METAL1], "Conductivity": metal["TopMetal1"]["conductivity"]},
        {"Attributes": [RING], "Conductivity": ring_conductivity(stack, geometry)},
    ]
    # each merged via block conducts as its vias in parallel
    for index, group in enumerate(geometry["vias"]):
        conductivity = via["height"] * 1e-6 * group["count"] / (via["ohm"] * group["area_um2"] * 1e-12)
        result.append({"Attributes": [VIA_FIRST + index], "Conductivity": conductivity})
    return result


def config(mesh_path, output, stack, geometry, ports, frequencies):
    return {
        "Problem": {"Type": "Driven", "Verbose": 2, "Output": output,
                    "OutputFormats": {"Paraview": False, "GridFunction": False}},
        "Model": {"Mesh": mesh_path, "L0": 1.0e-6},
        "Domains": {"Materials": materials(stack, geometry)},
        "Boundaries": {"PMC": {"Attributes": [OUTER]}, "LumpedPort": ports},
        "Solver": {
            "Order": 2,
            "Device": "CPU",
            "Driven": {"Samples": [{"Type": "Point", "Freq": frequencies}], "AdaptiveTol": 0.0},
            # The real-valued coarse solve stalls at 2.5 GHz, where the
            # substrate's conduction and displacement currents are alike.
            # METIS ordering halves the coarse factor's memory.
            "Linear": {"Type": "Default", "KSPType": "GMRES", "Tol": 1.0e-8, "MaxIts": 500,
                       "ComplexCoarseSolve": True, "ColumnOrdering": "METIS",
                       # Palace estimates its error after every solve, which
                       # with the default Jacobi smoother takes longer than the solve.
                       "EstimatorMG": True},
        },
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("out")
    parser.add_argument("--lyd25", required=True)
    parser.add_argument("--itf", required=True)
    parser.add_argument("--substrate-ohm-cm", type=float, required=True)
    parser.add_argument("--freqs-ghz", type=float, nargs="+", required=True)
    parser.add_argument("--port-ohm", type=float, required=True)
    parser.add_argument("--ring-cut-um", type=float, default=0.0)
    args = parser.parse_args()

    try:
        stack = build_stack(args.lyd25, args.itf, args.substrate_ohm_cm)
        geometry = read_geometry(args.gds, args.cell, args.ring_cut_um)
        plane = port_plane(geometry)
        os.makedirs(args.out, exist_ok=True)
        mesh_path = os.path.abspath(os.path.join(args.out, "port_inductor.msh"))
        mesh = build_mesh(stack, geometry, plane, mesh_path)
    except ModelError as error:
        sys.exit(f"palace_model: {error}")

    # the one-port from LA to LB; each two-port port from its lead down to the ring
    ohm = args.port_ohm
    across = [{"Index": 1, "Attributes": [PORT_ACROSS], "Direction": "+X", "R": ohm, "Excitation": 1}]
    to_ring = [{"Index": 1, "Attributes": [PORT_LA], "Direction": "-Z", "R": ohm, "Excitation": 1},
               {"Index": 2, "Attributes": [PORT_LB], "Direction": "-Z", "R": ohm, "Excitation": 2}]
    for run, ports in (("one_port", across), ("two_port", to_ring)):
        run_dir = os.path.abspath(os.path.join(args.out, run))
        os.makedirs(run_dir, exist_ok=True)
        with open(os.path.join(run_dir, "config.json"), "w") as handle:
            json.dump(config(mesh_path, os.path.join(run_dir, "postpro"), stack, geometry, ports, args.freqs_ghz),
                      handle, indent=2)

    dbu = geometry["dbu"]
    summary = {"gds": args.gds, "cell": args.cell, "stack": stack, "mesh": mesh,
               "port_plane_y_um": plane["y"], "lead_x_um": {"LA": plane["la"], "LB": plane["lb"]},
               "lead_stubs_um": plane["stubs_um"],
               "pins_um": {name: [value * dbu for value in (box.left, box.bottom, box.right, box.top)]
                           for name, box in geometry["pins"].items()},
               "ring": {"metal1_width_um": geometry["metal1_width_um"], "active_width_um": geometry["active_width_um"],
                        "meshed_width_um": ring_footprint(geometry)[1], "cut_um": args.ring_cut_um,
                        "conductivity_s_per_m": ring_conductivity(stack, geometry)},
               "vias": [{"count": group["count"], "area_um2": group["area_um2"]} for group in geometry["vias"]],
               "substrate_ohm_cm": args.substrate_ohm_cm, "frequencies_ghz": args.freqs_ghz}
    with open(os.path.join(args.out, "model.json"), "w") as handle:
        json.dump(summary, handle, indent=2)
    print(f"palace_model: {mesh['tetrahedra']} tetrahedra, port plane y = {plane['y']:.3f} um, "
          f"oxide er {stack['lower_er']:.3f} below and {stack['upper_er']:.3f} around TopMetal2")


if __name__ == "__main__":
    main()
