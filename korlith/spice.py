# ============================================================================
# korlith/spice.py    ngspice runs on the SG13G2 kit at a named corner
# ============================================================================

import os
import subprocess
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "korlith.limits.toml"

PROCESS_SECTIONS = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs"}
RC_SECTIONS = {None: "typ", "typ": "typ", "wcs": "wcs", "bcs": "bcs"}


class SimulationError(RuntimeError):
    pass


def corners():
    """Corners of the locked limits, by name."""
    with open(LIMITS, "rb") as handle:
        return {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}


def kit_models():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    models = root / "libs.tech" / "ngspice" / "models"
    if not models.is_dir():
        raise SimulationError(f"kit models not found under {models}")
    return root, models


def stdcells():
    """The kit's standard-cell netlist, for the kit buffers that drive the benches."""
    root, _ = kit_models()
    path = root / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise SimulationError(f"kit standard cells not found at {path}")
    return path


def header(corner):
    """Model sections, temperature and supply parameters for one corner."""
    _, models = kit_models()
    process = PROCESS_SECTIONS[corner["process"]]
    res = RC_SECTIONS[corner.get("res")]
    cap = RC_SECTIONS[corner.get("cap")]
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    root, _ = kit_models()
    osdi = sorted((root / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        raise SimulationError("no compiled device models (.osdi) in the kit")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder):
    """Run one deck in its own folder; raise on any ngspice error."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / "run.sp"
    path.write_text("* korlith run\n" + deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if result.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed in {folder}: {(bad or [log[-300:]])[0]}")
    return log


def read_columns(path, names):
    """Read a wrdata file (x y pairs per vector) into named columns."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)}")
    columns = {"x": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns
