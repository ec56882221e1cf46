import re

import klayout.db as db


def labels(top):
    layout = top.layout()
    found = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.add(shape.text_string)
    return found


def layout_of(primitive, build):
    gds, spice = primitive.write(build)
    layout = db.Layout()
    layout.read(str(gds))
    return layout, spice.read_text()


def check_netlist_matches_layout(primitive, build):
    """The subcircuit's name, ports and device count agree with the top cell's."""
    layout, spice = layout_of(primitive, build)
    top = layout.top_cell()
    header = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", spice, re.MULTILINE)
    assert header.group(1) == top.name == primitive.name
    assert header.group(2).split() == primitive.ports
    assert set(primitive.ports) == labels(top)
    devices = [line for line in spice.splitlines() if line.startswith("X")]
    assert len(devices) == top.child_instances() == primitive.devices
    return devices
