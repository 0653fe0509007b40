"""IHP SG13G2 corner headers and ngspice runs for the characterisation decks."""

import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

KIT_FOLDER = "ihp-sg13g2"


class KitError(Exception):
    """The kit or ngspice is missing, or a run failed."""


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    res: str
    cap: str
    hbt: str
    diode: str
    vdd: float
    vdd_logic: float
    temp: float


CORNERS = {
    "tt": Corner("tt", "tt", "typ", "typ", "typ", "tt", 2.5, 1.2, 27),
    "slow_hot": Corner("slow_hot", "ss", "wcs", "wcs", "wcs", "ss", 2.3, 1.08, 95),
    "slow_cold": Corner("slow_cold", "ss", "wcs", "wcs", "wcs", "ss", 2.3, 1.08, -40),
    "fast_cold": Corner("fast_cold", "ff", "bcs", "bcs", "bcs", "ff", 2.7, 1.32, -40),
}


def kit_root():
    """The SG13G2 folder, $PDK_ROOT/ihp-sg13g2 or $PDK_ROOT itself."""
    base = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    for candidate in (base / KIT_FOLDER, base):
        if (candidate / "libs.tech" / "ngspice" / "models").is_dir():
            return candidate
    raise KitError(f"no SG13G2 ngspice models under {base} (set PDK_ROOT)")


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise KitError(f"unknown corner {name!r}, known: {', '.join(CORNERS)}") from None


def header(name="tt"):
    """Model sections, temperature and supply parameters of one corner."""
    point = corner(name)
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    describe = f"{point.mos}, {point.vdd:g} V, {point.temp:g} C"
    if point.res != "typ":
        describe += f", res {point.res}, cap {point.cap}, hbt {point.hbt}"
    return "\n".join(
        [
            f"* run at {describe}",
            f".lib {models}/cornerMOSlv.lib mos_{point.mos}",
            f".lib {models}/cornerMOShv.lib mos_{point.mos}",
            f".lib {models}/cornerRES.lib res_{point.res}",
            f".lib {models}/cornerCAP.lib cap_{point.cap}",
            f".lib {models}/cornerHBT.lib hbt_{point.hbt}",
            f".lib {models}/cornerDIO.lib dio_{point.diode}",
            f".include {models}/sg13g2_bondpad.lib",
            ".option seed=1",
            f".temp {point.temp:g}",
            f".param vdd={point.vdd:g}",
            f".param vdd_logic={point.vdd_logic:g}",
            "",
        ]
    )


def spiceinit():
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    return "\n".join(lines) + "\n"


def run(deck, folder, name="deck"):
    """Write a deck into folder with its .spiceinit and run ngspice in batch.

    Returns the run's log.  A non-zero exit or an ngspice error line raises.
    """
    if shutil.which("ngspice") is None:
        raise KitError("ngspice is not on the PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    path = folder / f"{name}.sp"
    path.write_text(deck)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    process = subprocess.run(
        ["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, env=environment
    )
    log = process.stdout + process.stderr
    (folder / f"{name}.log").write_text(log)
    failures = [line for line in log.splitlines() if _is_failure(line)]
    if process.returncode != 0 or failures:
        detail = "\n".join(failures[:10]) or log[-2000:]
        raise KitError(f"ngspice failed on {path} (exit {process.returncode}):\n{detail}")
    return log


def _is_failure(line):
    text = line.strip().lower()
    return (
        text.startswith("error")
        or "timestep too small" in text
        or "no such vector" in text
        or "simulation(s) aborted" in text
        or "could not find" in text
    )
