import sys

import pya


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: outline.py CELL.gds")
    layout = pya.Layout()
    layout.read(argv[0])
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"outline.py: {argv[0]} has {len(tops)} top cells")
    box = tops[0].dbbox()
    print(f"OUTLINE: {tops[0].name} from ({box.left:.2f}, {box.bottom:.2f}) to ({box.right:.2f}, {box.top:.2f}) um, "
          f"{box.width():.2f} x {box.height():.2f} um, area {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main(sys.argv[1:])
