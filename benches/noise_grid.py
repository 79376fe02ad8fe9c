#!/usr/bin/env python3
"""Noise parameters of the core at the core plane from a 7 by 7 .noise grid of source admittances."""
import argparse
import cmath
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
CELLS = ("coil_q12", "lna_core", "lna_bias")
# Drawn blocks and where `signoff extract` writes their extracted netlists
DRAWN = ("lna_core", "bank")
EXTRACTED = ROOT / "build" / "extracted"

FREQUENCY = 2.44e9
OMEGA = 2 * math.pi * FREQUENCY
Z0 = 50.0
BOLTZMANN = 1.380649e-23
T0 = 290.0

# Grid in the Gamma plane, centred between Gamma_opt and the through state
CENTRE = complex(-0.07, -0.29)
SPACING = 0.12
SIDE = 7

LIMITS = ROOT / "signoff" / "blans.limits.toml"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    @property
    def temp_k(self):
        return self.temp + 273.15

    def header(self):
        """Model lines of the kit, .temp and .param vdd for this corner."""
        models = KIT / "models"
        return (f".lib {models}/cornerMOSlv.lib mos_{self.process}\n.lib {models}/cornerRES.lib res_{self.res}\n"
                f".lib {models}/cornerCAP.lib cap_{self.cap}\n.temp {self.temp:g}\n.param vdd={self.vdd:g}\n")


def read_corners(path=LIMITS):
    """The locked corners, in the order of the limits file."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise GridError(f"cannot read the corners from {path}: {error}") from None
    corners = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typ"), entry.get("cap", "typ"))
        except KeyError as error:
            raise GridError(f"{path}: a corner has no {error.args[0]}") from None
        corners[corner.name] = corner
    if not corners:
        raise GridError(f"{path} names no corner")
    return corners


class GridError(Exception):
    pass


def grid(centre=CENTRE, spacing=SPACING):
    half = SIDE // 2
    points = [centre + spacing * complex(i, k) for k in range(-half, half + 1) for i in range(-half, half + 1)]
    if max(abs(gamma) for gamma in points) >= 0.95:
        raise GridError("a grid point lies at or beyond |Gamma| = 0.95")
    return points


def sources(points):
    """Series R, L and C that present each Gamma at 2.44 GHz."""
    impedances = [Z0 * (1 + gamma) / (1 - gamma) for gamma in points]
    # One fixed L, so that every reactance is reached with a positive C.
    inductance = (max(z.imag for z in impedances) + Z0) / OMEGA
    capacitances = [1 / (OMEGA * (OMEGA * inductance - z.imag)) for z in impedances]
    return impedances, inductance, capacitances


def circuit(header, netlist, inductance):
    """The core with its coils, bias and mixer load, driven from a noiseless source at the core plane."""
    return f""".include {header}
.include {netlist}
.include {ROOT / "cells" / "blans.sp"}

* supply and bias, as on the bench
Vsupply supply 0 {{vdd}}
Lsupply supply supply_bondwire 1n
Rsupply supply_bondwire vdd 0.2 noisy=0
Ibias 0 ibias 100u
Rbias ibias 0 1meg noisy=0

* noiseless source with an ideal series reactance, the C blocks DC
* ngspice 45 reads a resistor's temp as an offset from 27 C, so the source's 290 K noise is added
* below instead: F = 1 + (input-referred noise of the rest)^2 / (4 k 290 K Rs).
Vsource emf 0 dc 0 ac 1
Rsource emf source_r 50 noisy=0
Lseries source_r source_l {inductance:.9g}
Cseries source_l plane 1p

* core with its coils and bias, and the mixer load
Xamplifier plane rfout ibias vref vdd 0 amplifier
Cload rfout 0 250f
"""


def deck(header, netlist, inductance, resistances, capacitances):
    rlist = " ".join(f"{r:.9g}" for r in resistances)
    clist = " ".join(f"{c:.9g}" for c in capacitances)
    indices = " ".join(str(n + 1) for n in range(len(resistances)))
    return f"""* BLANS core noise parameters, source grid at the core plane
{circuit(header, netlist, inductance)}
.control
set num_threads=1
set resistances = ( {rlist} )
set capacitances = ( {clist} )
op
let core_source_mv = v(xamplifier.source)*1e3
print core_source_mv
foreach point {indices}
  alter rsource = $resistances[$point]
  alter cseries = $capacitances[$point]
  noise v(rfout) vsource lin 1 {FREQUENCY:g} {FREQUENCY:g}
  let density = inoise_spectrum
  let resistance = @rsource[resistance]
  echo "grid_point $point $&resistance $&density"
end
.endc
.end
"""


def environment(folder):
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env.setdefault("PDK_ROOT", "/opt/pdk")
    if "SPICE_USERINIT_DIR" not in env:
        init = (KIT / ".spiceinit").read_text() + "set num_threads=1\n"
        (folder / ".spiceinit").write_text(init)
        env["SPICE_USERINIT_DIR"] = str(folder)
    return env


def simulate(header, netlist, folder, points):
    folder.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise GridError(f"{path} is missing")
    impedances, inductance, capacitances = sources(points)
    text = deck(Path(header).resolve(), Path(netlist).resolve(), inductance, [z.real for z in impedances], capacitances)
    (folder / "noise_grid.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "noise_grid.sp"], cwd=folder, env=environment(folder),
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "noise_grid.log").write_text(log)
    if done.returncode:
        raise GridError(f"ngspice exited with {done.returncode}, see {folder / 'noise_grid.log'}")
    bad = [line for line in log.splitlines()
           if re.search(r"(?i)^\s*(error|fatal)|timestep too small|simulation interrupted|no such vector|not available", line)]
    if bad:
        raise GridError(f"ngspice reported: {bad[0].strip()} (see {folder / 'noise_grid.log'})")
    core = re.findall(r"(?m)^core_source_mv\s*=\s*(\S+)", log)
    if len(core) != 1 or not math.isfinite(float(core[0])):
        raise GridError(f"no core_source_mv in {folder / 'noise_grid.log'}")
    found = {}
    for match in re.finditer(r"(?m)^grid_point\s+(\d+)\s+(\S+)\s+(\S+)\s*$", log):
        found[int(match[1])] = (float(match[2]), float(match[3]))
    factors = []
    for n, z in enumerate(impedances, start=1):
        if n not in found:
            raise GridError(f"grid point {n} gave no number")
        resistance, density = found[n]
        if not (math.isfinite(density) and density > 0):
            raise GridError(f"grid point {n} gave input noise {density}")
        if abs(resistance - z.real) > 1e-4 * z.real:
            raise GridError(f"grid point {n} ran with {resistance} ohm instead of {z.real:.6g}")
        factors.append(1 + density ** 2 / (4 * BOLTZMANN * T0 * z.real))
    admittances = [1 / (z.real + 1j * (OMEGA * inductance - 1 / (OMEGA * c))) for z, c in zip(impedances, capacitances)]
    with open(folder / "grid.csv", "w") as table:
        table.write("gs_ms,bs_ms,nf_db\n")
        for y, factor in zip(admittances, factors):
            table.write(f"{y.real * 1e3:.6f},{y.imag * 1e3:.6f},{10 * math.log10(factor):.6f}\n")
    return admittances, factors, float(core[0])


def fit(admittances, factors):
    """Least-squares fit of F = A + B(Gs + Bs^2/Gs) + C/Gs + D(Bs/Gs)."""
    if len(admittances) < 4:
        raise GridError("fewer than four points")
    g = numpy.array([y.real for y in admittances])
    b = numpy.array([y.imag for y in admittances])
    f = numpy.array(factors)
    matrix = numpy.column_stack([numpy.ones_like(g), g + b ** 2 / g, 1 / g, b / g])
    solution, *_ = numpy.linalg.lstsq(matrix, f, rcond=None)
    a, bterm, c, d = (float(value) for value in solution)
    if not bterm > 0:
        raise GridError(f"the fit gives Rn = {bterm}")
    bopt = -d / (2 * bterm)
    square = c / bterm - bopt ** 2
    if not square > 0:
        raise GridError(f"the fit gives Gopt^2 = {square}")
    gopt = math.sqrt(square)
    fmin = a + 2 * bterm * gopt
    if not fmin > 1:
        raise GridError(f"the fit gives Fmin = {fmin}")
    yopt = complex(gopt, bopt)
    gamma = (1 / Z0 - yopt) / (1 / Z0 + yopt)
    model = matrix @ numpy.array([a, bterm, c, d])
    residual = float(numpy.sqrt(numpy.mean((10 * numpy.log10(model / f)) ** 2)))
    result = {
        "fmin_db": 10 * math.log10(fmin),
        "rn_ohm": bterm,
        "gopt_ms": gopt * 1e3,
        "bopt_ms": bopt * 1e3,
        "gamma_opt_mag": abs(gamma),
        "gamma_opt_deg": math.degrees(cmath.phase(gamma)),
        "residual_db": residual,
    }
    if not all(math.isfinite(value) for value in result.values()):
        raise GridError(f"the fit is not finite: {result}")
    return result


def noise_parameters(header, netlist, folder, centre=CENTRE, spacing=SPACING):
    """Run the grid and return Fmin, Rn, Gopt, Bopt and Gamma_opt (50 ohm), and the core's DC voltage on Ls."""
    points = grid(centre, spacing)
    admittances, factors, core_source_mv = simulate(header, netlist, Path(folder), points)
    result = fit(admittances, factors)
    # The DC voltage on Ls, which tells whether another deck sees the same mismatch draw of the core
    result["core_source_mv"] = core_source_mv
    return result


def cell_files(names, cells=ROOT / "cells", extracted=(), extracted_folder=EXTRACTED):
    """The netlist file of each named cell: the extraction for a drawn cell named in extracted, else the schematic."""
    unknown = sorted(set(extracted) - set(DRAWN))
    if unknown:
        raise GridError(f"{unknown[0]} is not drawn; drawn cells: {', '.join(DRAWN)}")
    files = []
    for name in names:
        if name in extracted:
            path = Path(extracted_folder) / f"{name}.spice"
            if not path.is_file():
                raise GridError(f"{path} is missing; run signoff extract signoff/{name}.toml {name}")
            schematic = Path(cells) / f"{name}.sp"
            if schematic.is_file() and schematic.stat().st_mtime > path.stat().st_mtime:
                raise GridError(f"{path} is older than {schematic}; run signoff extract signoff/{name}.toml {name}")
        else:
            path = Path(cells) / f"{name}.sp"
            if not path.is_file():
                raise GridError(f"cell {name} is missing from {cells}")
        files.append(path)
    return files


def cells_text(names, cells=ROOT / "cells", extracted=(), extracted_folder=EXTRACTED):
    return "".join(path.read_text() + "\n" for path in cell_files(names, cells, extracted, extracted_folder))


def corner_files(corner, folder, cells=ROOT / "cells", names=CELLS, extracted=(), extracted_folder=EXTRACTED):
    """Header and netlist for a named corner (or a Corner), straight from the kit's model files."""
    if isinstance(corner, str):
        corners = read_corners()
        if corner not in corners:
            raise GridError(f"unknown corner {corner}; known: {', '.join(corners)}")
        corner = corners[corner]
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corner.header())
    netlist = folder / "cells.spice"
    netlist.write_text(cells_text(names, cells, extracted, extracted_folder))
    return header, netlist


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", help="model lines, .temp and .param vdd (as $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="the cells' .subckt definitions (as $SIGNOFF_NETLIST)")
    parser.add_argument("--corner", help="run standalone at this corner with the kit's model files")
    parser.add_argument("--cells", default=ROOT / "cells", help="folder of the cells for --corner")
    parser.add_argument("--extracted", action="store_true",
                        help="with --corner, the core from build/extracted/lna_core.spice in place of its schematic")
    parser.add_argument("--folder", required=True, help="where the deck and log go")
    parser.add_argument("--centre", type=complex, default=CENTRE, help="grid centre in Gamma, for design studies")
    parser.add_argument("--spacing", type=float, default=SPACING, help="grid spacing in Gamma, for design studies")
    args = parser.parse_args()
    folder = Path(args.folder)
    try:
        if args.corner:
            extracted = ("lna_core",) if args.extracted else ()
            header, netlist = corner_files(args.corner, folder, args.cells, extracted=extracted)
        elif args.header and args.netlist:
            header, netlist = args.header, args.netlist
        else:
            raise GridError("give --corner, or both --header and --netlist")
        result = noise_parameters(header, netlist, folder, args.centre, args.spacing)
    except GridError as error:
        sys.exit(f"noise_grid: {error}")
    for key, value in result.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
