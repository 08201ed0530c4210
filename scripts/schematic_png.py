#!/usr/bin/env python3
# Writes doc/CELL_schematic.png for each cell named: xschem draws the schematic under Xvfb, then the
# picture is cropped to the drawing and reduced to 16 colours. The kit's xschemrc hangs xschem with a
# display, so a small rc with only the library path is written beside the build.

import subprocess
import sys
from pathlib import Path

from PIL import Image, ImageChops

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build/schematic_png"
RC = """set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :$env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem
append XSCHEM_LIBRARY_PATH :{xschem}
set dark_colorscheme 0
"""


def render(cell):
    raw = BUILD / f"{cell}_raw.png"
    script = BUILD / f"{cell}.tcl"
    script.write_text(f"xschem zoom_full\nxschem print png {raw} 2400 1200\nexit\n")
    subprocess.run(["xvfb-run", "-a", "xschem", "--rcfile", str(BUILD / "xschemrc"), "--script", str(script),
                    str(ROOT / "xschem" / f"{cell}.sch")], check=True, timeout=120, capture_output=True)
    picture = Image.open(raw).convert("RGB")
    background = Image.new("RGB", picture.size, picture.getpixel((0, 0)))
    box = ImageChops.difference(picture, background).getbbox()
    picture = picture.crop(box) if box else picture
    picture.thumbnail((1400, 700))
    picture.quantize(16).save(ROOT / "doc" / f"{cell}_schematic.png", optimize=True)


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "xschemrc").write_text(RC.replace("{xschem}", str(ROOT / "xschem")))
    for cell in sys.argv[1:]:
        render(cell)
        print(f"doc/{cell}_schematic.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
