import os
import re
import shutil
import subprocess
from pathlib import Path

CORNERS = {
    "tt": ("tt", 3.3, 27.0, "nom"),
    "ss_cold_low": ("ss", 3.0, -40.0, "high"),
    "ff_hot_high": ("ff", 3.6, 125.0, "low"),
}

# the start-up file that sign-off gives ngspice, so the sizer's runs read the kit alike
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SpiceError(RuntimeError):
    pass


def models():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    if not (path / "sky130.lib.spice").is_file():
        raise SpiceError(f"kit models not found: {path / 'sky130.lib.spice'}")
    return path


def header(corner):
    """The kit's continuous models with the corner's passives, as the .lib sections list them."""
    if corner not in CORNERS:
        raise SpiceError(f"unknown corner {corner!r}")
    process, vdd, temp, passives = CORNERS[corner]
    root = models()
    rescap = "typical" if passives == "nom" else passives
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {root}/continuous/parameters_fet_{process}.spice",
             f".include {root}/continuous/parameters_res_{passives}.spice",
             f".include {root}/continuous/parameters_cap_{passives}.spice"]
    lines += [f".include {root}/continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {root}/corners/{process}.spice",
              f".include {root}/corners/{process}/specialized_cells.spice",
              f".include {root}/rescap/res_{rescap}__cap_{rescap}.spice",
              f".include {root}/rescap/res_{rescap}__cap_{rescap}__lin.spice",
              f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n"


def run(deck, workdir, expect):
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "deck.sp").write_text(deck)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(workdir.resolve()))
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
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SpiceError(f"ngspice printed {match.group(1)} as {match.group(2)!r} in {workdir}") from None
    missing = [name for name in expect if name not in figures]
    if missing:
        raise SpiceError(f"ngspice printed no {', '.join(missing)} in {workdir}")
    return {name: figures[name] for name in expect}
