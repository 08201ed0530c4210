#!/usr/bin/env python3
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from logic_run import KIT_VERILOG, RunError, icarus_cells  # noqa: E402


def main():
    source, image = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        cells = image.parent / "sg13g2_stdcell.v"
        cells.write_text(icarus_cells((KIT_VERILOG / "sg13g2_stdcell.v").read_text()))
    except (RunError, OSError) as error:
        sys.exit(f"cosim_build: {error}")
    top = source.stem
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), str(source), str(cells),
                               str(KIT_VERILOG / "sg13g2_udp.v")], capture_output=True, text=True)
    if compiled.returncode != 0:
        sys.exit(f"cosim_build: iverilog failed on {source}:\n{compiled.stdout}{compiled.stderr}")


if __name__ == "__main__":
    main()
