"""Kit access for the layout scripts"""

import os
import shutil
import sys
import tempfile

KLAYOUT_TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KLAYOUT_TECH)
sys.path.insert(0, os.path.join(KLAYOUT_TECH, "python"))
sys.path.insert(0, os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python"))

import klayout.db as db  # noqa: E402

# load the PCells from a private temp folder
# The kit's PCell library writes its preprocessed modules under fixed names in the temp
# folder and deletes them, so two layout scripts that start together (the builds of two
# planted faults) removed each other's files.
tempfile.tempdir = tempfile.mkdtemp(prefix="yelgate-pcells-")
try:
    import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library
finally:
    shutil.rmtree(tempfile.tempdir, ignore_errors=True)
    tempfile.tempdir = None


def new_layout(name):
    """Return an empty layout in the kit's technology and its top cell"""
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def pcell(layout, device, **params):
    """Return a cell of one of the kit's PCells, with parameters given as strings"""
    cell = layout.create_cell(device, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {device}")
    return cell


def kit_cell(layout, name):
    """Copy a fixed cell of the kit's sg13g2_pr library, such as npn13G2, into the layout"""
    source = db.Layout()
    source.read(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds"))
    found = source.cell(name)
    if found is None:
        raise RuntimeError(f"sg13g2_pr.gds has no cell {name}")
    target = layout.create_cell(name)
    target.copy_tree(found)
    return target


def layer(layout, number, datatype):
    return layout.layer(number, datatype)


def write(layout, top, gds_path):
    """Write the GDS, with each PCell variant as a plain cell"""
    os.makedirs(os.path.dirname(gds_path) or ".", exist_ok=True)
    layout.write(gds_path)
    print(f"wrote {gds_path}")


def arguments(description):
    """Read the command line of a layout script: GDS path, and a PNG path after --png"""
    import argparse

    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("gds")
    parser.add_argument("--png")
    return parser.parse_args()


def run(build, description):
    """Draw a block from the command line and picture it if asked"""
    options = arguments(description)
    build(options.gds)
    if options.png:
        save_image(options.gds, options.png)


def save_image(gds_path, png_path, width=600, height=450):
    """Render a GDS to a small PNG with the kit's layer colours"""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds_path)
    properties = os.path.join(KLAYOUT_TECH, "tech", "sg13g2.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(png_path) or ".", exist_ok=True)
    view.save_image(png_path, width, height)
    print(f"wrote {png_path}")
