#!/usr/bin/env python3
# Follows each deep n-well of the drawn pump core through its n-well ring, n+ tap and contacts into
# the metal of the GDS that Magic writes, and requires that net to carry the label of the well's stage
# output. LVS can't see a floating deep n-well, because Magic's SG13G2 rules extract no isolbox.
# Usage: isolation_ties.py GDS OUTPUT... (the stage outputs from the bottom stage up)

import argparse
import sys
from pathlib import Path

import klayout.db as db

# SG13G2 layers, as the kit's KLayout layer properties number them
DEEP_NWELL = (32, 0)
NWELL = (31, 0)
ACTIVE = (1, 0)
PSD = (14, 0)
POLY = (5, 0)
CONTACT = (6, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
TEXT_DATATYPE = 25


class CheckError(Exception):
    pass


def read_layout(path):
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable ({error})")
    if len(layout.top_cells()) != 1:
        raise CheckError(f"{path}: expected one top cell, found {len(layout.top_cells())}")
    return layout


def well_nets(layout):
    """Returns each deep n-well, bottom first, with the labels on the net that it reaches."""
    top = layout.top_cell()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def polygons(layer, name):
        return extractor.make_polygon_layer(layout.layer(*layer), name)

    deep_nwell = polygons(DEEP_NWELL, "deep_nwell")
    nwell = polygons(NWELL, "nwell")
    active = polygons(ACTIVE, "active")
    psd = polygons(PSD, "psd")
    poly = polygons(POLY, "poly")
    contact = polygons(CONTACT, "contact")
    metals = [polygons(layer, f"metal{i + 1}") for i, layer in enumerate(METALS)]
    vias = [polygons(layer, f"via{i + 1}") for i, layer in enumerate(VIAS)]
    texts = [extractor.make_text_layer(layout.layer(number, TEXT_DATATYPE), f"text{i + 1}")
             for i, (number, _) in enumerate(METALS)]

    # n+ tap: active in the n-well outside p+ implant and gates
    ntap = (active & nwell) - psd - poly
    extractor.register(ntap, "ntap")

    # connectivity from the deep n-well up to the top metal
    for layer in [deep_nwell, nwell, ntap, contact, *metals, *vias]:
        extractor.connect(layer)
    extractor.connect(deep_nwell, nwell)
    extractor.connect(nwell, ntap)
    extractor.connect(ntap, contact)
    extractor.connect(contact, metals[0])
    for i, via in enumerate(vias):
        extractor.connect(metals[i], via)
        extractor.connect(via, metals[i + 1])
    for metal, text in zip(metals, texts):
        extractor.connect(metal, text)
    extractor.extract_netlist()

    circuit = extractor.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise CheckError(f"no circuit {top.name} in the extracted netlist")
    wells = sorted(deep_nwell.merged().each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    result = []
    for polygon in wells:
        labels = set()
        touching = db.Region(polygon)
        for net in circuit.each_net():
            if extractor.shapes_of_net(net, deep_nwell, True).interacting(touching).is_empty():
                continue
            for text in texts:
                shapes = db.Shapes()
                extractor.shapes_of_net(net, text, True, shapes)
                labels.update(shape.text_string for shape in shapes.each() if shape.is_text())
        box = polygon.bbox().to_dtype(layout.dbu)
        result.append((box, labels))
    return result


def check(path, outputs):
    layout = read_layout(path)
    wells = well_nets(layout)
    if len(wells) != len(outputs):
        raise CheckError(f"{path}: {len(wells)} deep n-wells for {len(outputs)} stage outputs")

    failures = []
    for stage, ((box, labels), output) in enumerate(zip(wells, outputs), 1):
        place = f"deep n-well of stage {stage} ({box.left:.2f}, {box.bottom:.2f} to {box.right:.2f}, {box.top:.2f} um)"
        others = sorted(labels & set(outputs) - {output})
        if not labels:
            failures.append(f"{place} floats: its n-tap reaches no labelled net")
        elif output not in labels:
            failures.append(f"{place} reaches {', '.join(sorted(labels))}, not {output}")
        elif others:
            failures.append(f"{place} reaches {output} shorted to {', '.join(others)}")
        else:
            print(f"{place}: tied to {output}")
    return failures


def main():
    parser = argparse.ArgumentParser(description="deep n-well ties of the drawn pump core")
    parser.add_argument("gds", type=Path)
    parser.add_argument("outputs", nargs="+", help="stage output labels, bottom stage first")
    arguments = parser.parse_args()
    try:
        failures = check(arguments.gds, arguments.outputs)
    except CheckError as error:
        print(f"isolation ties: FAIL, {error}")
        return 1
    for failure in failures:
        print(f"isolation ties: FAIL, {failure}")
    if failures:
        return 1
    print(f"isolation ties: every deep n-well of {arguments.gds} is tied to its stage output")
    return 0


if __name__ == "__main__":
    sys.exit(main())
