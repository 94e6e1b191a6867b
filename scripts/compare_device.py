import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import pya

TECHNOLOGY = "sg13g2"
LIBRARY = "SG13_dev"

COMPARED = [
    ("Activ", 1, 0),
    ("GatPoly", 5, 0),
    ("Cont", 6, 0),
    ("Metal1", 8, 0),
    ("pSD", 14, 0),
    ("ThickGateOx", 44, 0),
    ("NWell", 31, 0),
]

# compared layers that each PCell must draw
REQUIRED = {
    "nmos": ("Activ", "GatPoly", "Cont", "Metal1"),
    "pmos": ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell"),
    "nmosHV": ("Activ", "GatPoly", "Cont", "Metal1", "ThickGateOx"),
    "pmosHV": ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell", "ThickGateOx"),
}

EXIT_PASS = 0
EXIT_DIFF = 1
EXIT_ERROR = 2
EXIT_CRASH = 3

GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    pass


def argument(name):
    value = globals().get(name)
    if value is None or str(value).strip() == "":
        raise CheckError("missing argument -rd %s=..." % name)
    return str(value).strip()


def length_argument(name):
    value = argument(name)
    match = re.fullmatch(r"([0-9]+(?:\.[0-9]*)?|\.[0-9]+)u", value)
    if match is None or float(match.group(1)) <= 0.0:
        raise CheckError("cannot read %s=%r (expected a length in um such as 2u)" % (name, value))
    return value


def count_argument(name):
    value = argument(name)
    if re.fullmatch(r"[1-9][0-9]*", value) is None:
        raise CheckError("cannot read %s=%r (expected a whole number of at least 1)" % (name, value))
    return value


def layer_names(technology):
    # names of the kit's layers, for layers that the PCell does not name itself
    names = {}
    path = technology.eff_layer_properties_file()
    if not path or not os.path.isfile(path):
        return names
    for properties in ElementTree.parse(path).getroot().iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source") or ""
        match = re.match(r"\s*(\d+)/(\d+)", source)
        if name and match:
            names.setdefault((int(match.group(1)), int(match.group(2))), name.strip())
    return names


def drawn_layers(layout, cell):
    # (layer, datatype) -> layer index, for every layer with shapes or texts below cell
    drawn = {}
    for index in layout.layer_indexes():
        if not cell.begin_shapes_rec(index).at_end():
            info = layout.get_info(index)
            drawn[(info.layer, info.datatype)] = index
    return drawn


def flat_region(layout, cell, drawn, key, scale):
    if key not in drawn:
        return pya.Region()
    region = pya.Region(cell.begin_shapes_rec(drawn[key]))
    if scale != 1:
        region = region.transformed(pya.ICplxTrans(scale))
    return region.merged()


def integral_scale(dbu, common):
    ratio = dbu / common
    scale = int(round(ratio))
    if abs(ratio - scale) > 1e-9:
        raise CheckError("database units %g and %g um have no integral ratio" % (dbu, common))
    return scale


def read_generated(path, name):
    if not os.path.isfile(path):
        raise CheckError("no such GDS file: %s" % path)
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise CheckError("not a GDS file (no HEADER record): %s" % path)

    layout = pya.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckError("cannot read %s: %s" % (path, str(error).strip()))

    cell = layout.cell(name)
    if cell is None or not cell.is_top():
        tops = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise CheckError("no top cell %s in %s (top cells: %s)" % (name, path, tops))
    return layout, cell


def make_pcell(name, width, length, fingers):
    if name not in REQUIRED:
        raise CheckError("cannot compare PCell %r (one of %s)" % (name, ", ".join(sorted(REQUIRED))))
    if not pya.Technology.has_technology(TECHNOLOGY):
        raise CheckError("technology %s not found (is KLAYOUT_PATH set to the kit's klayout folder?)" % TECHNOLOGY)
    library = pya.Library.library_by_name(LIBRARY, TECHNOLOGY)
    if library is None:
        raise CheckError("library %s not found" % LIBRARY)
    if library.layout().pcell_declaration(name) is None:
        raise CheckError("library %s has no PCell %s" % (LIBRARY, name))

    layout = pya.Layout()
    layout.technology_name = TECHNOLOGY
    try:
        cell = layout.create_cell(name, LIBRARY, {"w": width, "l": length, "ng": fingers})
    except Exception as error:
        raise CheckError("cannot make PCell %s: %s" % (name, str(error).strip()))
    if cell is None:
        raise CheckError("cannot make PCell %s" % name)
    return layout, cell


def layer_label(key, names):
    return "%s %d/%d" % (names.get(key, "unnamed"), key[0], key[1])


def compare():
    path = argument("gds")
    top = argument("cell")
    pcell_name = argument("pcell")
    width = length_argument("w")
    length = length_argument("l")
    fingers = count_argument("ng")

    generated, generated_cell = read_generated(path, top)
    reference, reference_cell = make_pcell(pcell_name, width, length, fingers)

    names = layer_names(pya.Technology.technology_by_name(TECHNOLOGY))
    for index in reference.layer_indexes():
        info = reference.get_info(index)
        if info.name:
            names[(info.layer, info.datatype)] = info.name

    generated_drawn = drawn_layers(generated, generated_cell)
    reference_drawn = drawn_layers(reference, reference_cell)

    # common database unit, both sides in integer steps of it
    common = min(generated.dbu, reference.dbu)
    generated_scale = integral_scale(generated.dbu, common)
    reference_scale = integral_scale(reference.dbu, common)

    keys = {name: (layer, datatype) for name, layer, datatype in COMPARED}
    for name in REQUIRED[pcell_name]:
        region = flat_region(reference, reference_cell, reference_drawn, keys[name], reference_scale)
        if region.is_empty():
            raise CheckError("PCell %s w=%s l=%s ng=%s draws no %s" % (pcell_name, width, length, fingers, name))

    # device origin at the lower-left corner of the Activ bounding box
    reference_activ = flat_region(reference, reference_cell, reference_drawn, keys["Activ"], reference_scale)
    generated_activ = flat_region(generated, generated_cell, generated_drawn, keys["Activ"], generated_scale)
    if generated_activ.is_empty():
        raise CheckError("cell %s draws no Activ, so it cannot be aligned with the PCell" % top)
    reference_shift = pya.Trans(-reference_activ.bbox().p1.x, -reference_activ.bbox().p1.y)
    generated_shift = pya.Trans(-generated_activ.bbox().p1.x, -generated_activ.bbox().p1.y)

    print("generated %s in %s against %s %s w=%s l=%s ng=%s" % (top, path, LIBRARY, pcell_name, width, length, fingers))
    print("%-12s %-6s %14s %14s %14s  %s" % ("layer", "gds", "generated_um2", "pcell_um2", "xor_um2", "result"))

    area_unit = common * common
    failures = []
    details = []
    for name, layer, datatype in COMPARED:
        key = (layer, datatype)
        generated_region = flat_region(generated, generated_cell, generated_drawn, key, generated_scale).transformed(generated_shift)
        reference_region = flat_region(reference, reference_cell, reference_drawn, key, reference_scale).transformed(reference_shift)
        difference = generated_region ^ reference_region
        result = "OK" if difference.is_empty() else "DIFF"
        print("%-12s %-6s %14.6f %14.6f %14.6f  %s" % (
            name, "%d/%d" % key,
            generated_region.area() * area_unit,
            reference_region.area() * area_unit,
            difference.area() * area_unit,
            result))
        if result == "DIFF":
            failures.append(name)
            box = difference.bbox()
            nm = common * 1000.0
            details.append("%s differs inside (%g,%g;%g,%g) nm from the Activ corner, %d polygons" % (
                name, box.left * nm, box.bottom * nm, box.right * nm, box.top * nm, difference.count()))

    compared_keys = set(keys.values())
    for key in sorted(reference_drawn):
        if key not in compared_keys:
            side = "pcell and generated" if key in generated_drawn else "pcell"
            print("not compared %s (%s)" % (layer_label(key, names), side))

    extra = [key for key in sorted(generated_drawn) if key not in compared_keys and key not in reference_drawn]
    for key in extra:
        area = flat_region(generated, generated_cell, generated_drawn, key, generated_scale).area() * area_unit
        print("extra %s drawn by the generated cell only, %.6f um2  FAIL" % (layer_label(key, names), area))

    for line in details:
        print(line)

    if failures or extra:
        print("compare_device: FAIL (%d of %d layers differ, %d extra layers)" % (len(failures), len(COMPARED), len(extra)))
        return EXIT_DIFF
    print("compare_device: PASS (%d layers equal)" % len(COMPARED))
    return EXIT_PASS


def main():
    try:
        code = compare()
    except CheckError as error:
        print("compare_device: ERROR %s" % error)
        code = EXIT_ERROR
    except Exception as error:
        print("compare_device: CRASH %s: %s" % (type(error).__name__, error))
        code = EXIT_CRASH
    sys.stdout.flush()
    sys.exit(code)


main()
