import os
import re
import shutil
import subprocess
from pathlib import Path

CORNERS = {
    "tt": ("tt", 3.3, 27.0),
    "ss_cold_low": ("ss", 3.0, -40.0),
    "ff_hot_high": ("ff", 3.6, 125.0),
}

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SpiceError(RuntimeError):
    pass


def models():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SpiceError(f"kit models not found: {path}")
    return path


def header(corner):
    if corner not in CORNERS:
        raise SpiceError(f"unknown corner {corner!r}")
    process, vdd, temp = CORNERS[corner]
    return f".lib {models()} {process}\n.temp {temp:g}\n.param vdd={vdd:g}\n"


def run(deck, workdir, expect):
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "deck.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=workdir, capture_output=True,
                            text=True, env=env)
    output = result.stdout + result.stderr
    (workdir / "ngspice.out").write_text(output)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} in {workdir}")
    for line in output.splitlines():
        if re.match(r"\s*(error|Error|ERROR)\b", line) or "could not find a valid modelname" in line:
            raise SpiceError(f"ngspice error in {workdir}: {line.strip()}")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in expect if name not in figures]
    if missing:
        raise SpiceError(f"ngspice printed no {', '.join(missing)} in {workdir}")
    return {name: figures[name] for name in expect}
