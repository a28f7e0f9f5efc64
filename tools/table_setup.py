"""Kit paths, corners and command line shared by the table generators."""

import argparse
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk/sky130A"))
if not (PDK / "libs.tech").is_dir():
    PDK = PDK / "sky130A"
MODELS = PDK / "libs.tech/combined/sky130.lib.spice"

CORNERS = {"tt": ("tt", 27), "ss": ("ss", 0), "ff": ("ff", 70)}


def folders(description, workdir_help):
    """Parse the command line; return the work folder, the table folder and the corners."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--workdir", default=str(ROOT / "build/tools"), help=workdir_help)
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    args = parser.parse_args()

    workdir = Path(args.workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    out = ROOT / "tools/tables"
    out.mkdir(parents=True, exist_ok=True)
    return workdir, out, args.corners
