import atexit
import os
import shutil
import sys
import tempfile
import types
from pathlib import Path

import klayout.db as db
import klayout.tl as tl

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

# The kit's PCell library imports pya, which outside KLayout is klayout.db with the
# Logger of klayout.tl (it logs through it where psutil is missing).
pya = types.ModuleType("pya")
pya.__dict__.update(vars(tl))
pya.__dict__.update(vars(db))
sys.modules["pya"] = pya
# It also writes each module, preprocessed, to the temporary folder under the module's own name and
# deletes it once loaded, so two runs at once (the sign-off's fault builds) take each other's
# files. Each run loads the library from a temporary folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="kit_cells_")
atexit.register(shutil.rmtree, tempfile.tempdir, ignore_errors=True)
import sg13g2_pycell_lib  # noqa: E402,F401

# CELLS

PCELLS = {
    "npn13g2_nx10": ("npn13G2", {"Nx": 10}),
    "npn13g2_nx1": ("npn13G2", {"Nx": 1}),
}

PSD = (14, 0)
SALBLOCK = (28, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def pcells(path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, (pcell, parameters) in PCELLS.items():
        cell = layout.create_cell(name)
        cell.copy_tree(layout.create_cell(pcell, "SG13_dev", parameters))
    for cell in [cell for cell in layout.each_cell() if cell.name not in PCELLS]:
        layout.delete_cell(cell.cell_index())
    layout.write(str(path))


# EXTBLOCK
# Magic writes rppd without EXTBlock. Each of its rppd cells gets it over its pSD and
# SalBlock, which is where the kit's own PCell draws it.

def extblock(source, target):
    layout = db.Layout()
    layout.read(str(source))
    for cell in layout.each_cell():
        if cell.shapes(layout.layer(*POLYRES)).is_empty():
            continue
        cover = db.Region(cell.shapes(layout.layer(*PSD))) + db.Region(cell.shapes(layout.layer(*SALBLOCK)))
        cell.shapes(layout.layer(*EXTBLOCK)).insert(cover.merged())
    layout.write(str(target))


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "pcells":
        pcells(Path(sys.argv[2]))
    elif len(sys.argv) == 4 and sys.argv[1] == "extblock":
        extblock(Path(sys.argv[2]), Path(sys.argv[3]))
    else:
        sys.exit(f"usage: {sys.argv[0]} pcells OUT.gds | extblock IN.gds OUT.gds")
