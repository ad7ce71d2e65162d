import os
import sys

import klayout.db as db

from measure.netlist import read_subcircuits

KLAYOUT_TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")


def load_pcells():
    """Register the kit's SG13_dev PCell library in this Python."""
    if not os.path.isdir(KLAYOUT_TECH):
        raise SystemExit(f"layout: no kit at {KLAYOUT_TECH}; set PDK_ROOT")
    for folder in ("python", "python/pycell4klayout-api/source/python"):
        path = os.path.join(KLAYOUT_TECH, folder)
        if path not in sys.path:
            sys.path.insert(0, path)
    import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

    if db.Library.library_by_name("SG13_dev") is None:
        raise SystemExit("layout: the kit's SG13_dev library did not load")


def new_layout(top):
    load_pcells()
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout, layout.create_cell(top)


def pcell(layout, name, **params):
    """A kit device as a cell of layout.

    Sizes are given as strings, such as w='4u', and counts as whole numbers,
    because via_stack compares its counts with integers and draws nothing
    from strings.
    """
    values = {key: value if isinstance(value, int) else str(value) for key, value in params.items()}
    cell = layout.create_cell(name, "SG13_dev", values)
    if cell is None:
        raise SystemExit(f"layout: SG13_dev has no PCell {name}")
    if cell.bbox().empty():
        raise SystemExit(f"layout: the kit's {name} drew nothing for {values}")
    return cell


def write_png(gds, path, width=600):
    """A picture of a GDS with the kit's layer colours."""
    import klayout.lay as lay

    properties = os.path.join(KLAYOUT_TECH, "tech", "sg13g2.lyp")
    if not os.path.isfile(properties):
        raise SystemExit(f"layout: no layer properties at {properties}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, False)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(path, width, max(1, round(width * box.height() / box.width())))


def schematic_devices(path, subcircuit):
    """Instances of a subcircuit as name -> (nets, model, parameters), read from its SPICE file."""
    with open(path) as handle:
        subcircuits, _ = read_subcircuits(handle.read())
    if subcircuit not in subcircuits:
        raise SystemExit(f"layout: {path} has no subcircuit {subcircuit}")
    devices = {}
    for words in subcircuits[subcircuit][1]:
        if not words[0].startswith("x"):
            raise SystemExit(f"layout: {subcircuit} holds {words[0]}, which is no kit device")
        joined = " ".join(words[1:]).replace(" = ", "=")
        plain = [word for word in joined.split() if "=" not in word]
        params = dict(word.split("=", 1) for word in joined.split() if "=" in word)
        devices[words[0]] = (plain[:-1], plain[-1], params)
    return devices
