import os
import sys
from pathlib import Path

kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path[:0] = [str(kit), str(kit / "pycell4klayout-api" / "source" / "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402, F401  registers the SG13_dev library


def value(text):
    try:
        return int(text)
    except ValueError:
        return text


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: devices.py OUT.gds CELL PCELL [name=value ...]")
    target, name, pcell = Path(argv[0]), argv[1], argv[2]
    params = {key: value(text) for key, text in (word.split("=", 1) for word in argv[3:])}

    layout = pya.Layout()
    layout.dbu = 0.001
    made = layout.create_cell(pcell, "SG13_dev", params)
    if made is None or made.bbox().empty():
        sys.exit(f"devices.py: the kit has no PCell {pcell}, or it drew nothing for {params}")

    # A static copy carries the shapes, so Magic reads a plain cell of this name.
    static = layout.cell(layout.convert_cell_to_static(made.cell_index()))
    static.name = name
    for other in [cell for cell in layout.top_cells() if cell.cell_index() != static.cell_index()]:
        other.delete()

    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    box = static.dbbox()
    print(f"{name}: {box.width():.3f} x {box.height():.3f} um")


if __name__ == "__main__":
    main(sys.argv[1:])
