#!/usr/bin/env python3
"""Score candidate banks at the locked corners, rank them, and type out cells/bank.sp for the chosen one."""

import argparse
import cmath
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import noise_grid  # noqa: E402
from extractor import ExtractionError, fit, hull, scatter  # noqa: E402
from extractor.tables import Bounds, SourceState  # noqa: E402

FREQUENCY = 2.44e9
OMEGA = 2 * math.pi * FREQUENCY
Z0 = 50.0
T0 = 290.0
BOLTZMANN = 1.380649e-23
STATES = range(6)
ALL_CELLS = ("coil_q12", "lna_core", "lna_bias", "powerdown", "test_buffer")
DRAWN_BANK = noise_grid.EXTRACTED / "bank.spice"

# One MIM unit and one switch unit for every arm, so that the layout can draw the bank as one matched array
MIM_UNIT = 7.0  # um, 74.6 fF at typical
MIM_UNIT_F = 1.5e-15 * MIM_UNIT**2 + 0.04e-15 * 4 * MIM_UNIT
SWITCH_UNIT = "sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u"
# Ron and gate capacitance of one switch unit at tt with its gate at 1.2 V, from .ac runs of the device
SWITCH_UNIT_RON = 62.1
SWITCH_UNIT_GATE_F = 17.9e-15
GATE_RESISTOR = 20e3
# rppd of the kit: sheet resistance and the resistance of both contacts, at typical
RPPD_SHEET = 260.0
RPPD_ENDS = 70e-6  # ohm m
# Wire loads of a bank that is not drawn, read from the first drawn bank's extraction: each arm's switch-side
# node to VSS (per MIM unit and per arm) and to the node of its MIMs, and the pad and plane buses.
BOTTOM_UNIT_F = 2.6e-15
BOTTOM_ARM_F = 4e-15
BOTTOM_NODE_UNIT_F = 1.0e-15
PAD_F = 79e-15
PLANE_F = 49e-15
PAD_PLANE_F = 12e-15

# Row limits that the ranking divides by
FMIN_ROW_DB = 0.1
GAMMA_ROW = 0.1
REFUSED_ROW = 0.01
HULL_ROW = 0.05
RN_ROW_TT = 0.05
RN_ROW = 0.22
SCATTER_DB = 0.05
DRAWS = 400
SEED = 1


# Candidate banks

@dataclass
class Arm:
    place: str  # "pad" or "plane"
    units: int
    switches: int
    resistance: float = 0.0  # ohm of rppd in series, 0 for a lossless arm

    @property
    def capacitance(self):
        return self.units * MIM_UNIT_F

    @property
    def ron_share(self):
        """Switch Ron over the arm's MIM reactance at tt."""
        return SWITCH_UNIT_RON / self.switches * OMEGA * self.capacitance

    @property
    def resistor_width(self):
        """rppd width in um, to 0.1 um, that gives the series resistance near 1 um of length."""
        return round((RPPD_SHEET * 1e-6 + RPPD_ENDS) / self.resistance * 1e6, 1)

    @property
    def resistor_length(self):
        """rppd length in um at resistor_width for the series resistance, contacts included."""
        w = self.resistor_width * 1e-6
        return round((self.resistance - RPPD_ENDS / w) * w / RPPD_SHEET * 1e6, 2)


def arm(place, units, share=0.05, resistance=0.0):
    """An arm whose switch units keep Ron at share of the MIM reactance at tt."""
    switches = max(1, math.ceil(SWITCH_UNIT_RON * OMEGA * units * MIM_UNIT_F / share - 1e-9))
    return Arm(place, units, switches, resistance)


@dataclass
class Bank:
    name: str
    dc_block_pf: float
    arms: list = field(default_factory=list)
    note: str = ""

    @property
    def dc_side(self):
        """Square side of the one Cdc plate in um, from its area and perimeter terms."""
        a, p = 1.5e-3, 4 * 40e-12
        return round((-p + math.sqrt(p * p + 4 * a * self.dc_block_pf * 1e-12)) / (2 * a) * 1e6 * 2) / 2

    def describe(self):
        parts = [f"Cdc {self.dc_block_pf:.2f}p"]
        for a in self.arms:
            text = f"{a.place} {a.units}u/{a.switches}s"
            if a.resistance:
                text += f"+{a.resistance:.0f}R"
            parts.append(text)
        return ", ".join(parts)

    def netlist(self, estimates=False):
        """The bank and its driver as SPICE, one line a device, with the wire-load estimates if asked."""
        lines = [
            "* One arm's driver: two inverters and a gate resistor",
            "* The gate resistor lets the switch gate float at RF. Without it Cgd loses signal into the driver.",
            ".subckt bank_driver arm gate vdd vss",
            "XMdrive_n1 arm_n arm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u",
            "XMdrive_p1 arm_n arm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
            "XMdrive_n2 drive arm_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
            "XMdrive_p2 drive arm_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u",
            f"Xgate drive gate vss rppd w=0.5u l=38u                    $ 20 kohm, "
            f"{GATE_RESISTOR * SWITCH_UNIT_GATE_F * max(a.switches for a in self.arms) * 1e9:.0f} ns with the largest switch",
            ".ends bank_driver",
            "",
            ".subckt bank pad plane arm1 arm2 arm3 arm4 arm5 vdd vss",
            f"* Cdc, {self.dc_block_pf:.2f} pF in one plate of its own rather than units. It sets only the through state",
            "* and the wedge, and it moves with the units at every MIM corner, with less edge and wiring than units.",
            f"Xdc plane pad cap_cmim w={self.dc_side:g}u l={self.dc_side:g}u",
        ]
        if estimates:
            lines += [f"Xwire_pad pad vss cparasitic c={PAD_F:.3g}", f"Xwire_plane plane vss cparasitic c={PLANE_F:.3g}",
                      f"Xwire_dc pad plane cparasitic c={PAD_PLANE_F:.3g}"]
        for index, a in enumerate(self.arms, start=1):
            node = "pad" if a.place == "pad" else "plane"
            what = f"{a.units} units ({a.capacitance * 1e12:.2f} pF) at the {a.place}, {a.switches} switch units"
            if a.resistance:
                omega_rc = OMEGA * a.resistance * a.capacitance
                what += f", {a.resistance:.0f} ohm in series (omega RC {omega_rc:.2f})"
            else:
                what += f", Ron {100 * a.ron_share:.1f}% of the MIM reactance"
            lines += ["", f"* Arm {index}: {what}"]
            top = node
            if a.resistance:
                lines.append(f"Xres{index} {node} top{index} vss rppd w={a.resistor_width:g}u l={a.resistor_length:g}u")
                top = f"top{index}"
            lines += [f"Xcap{index}_{u:02d} {top} bottom{index} cap_cmim w={MIM_UNIT:g}u l={MIM_UNIT:g}u"
                      for u in range(1, a.units + 1)]
            lines += [f"XMswitch{index}_{u:02d} bottom{index} gate{index} vss vss {SWITCH_UNIT}"
                      for u in range(1, a.switches + 1)]
            if estimates:
                lines += [f"Xwire_bottom{index} bottom{index} vss cparasitic c={BOTTOM_UNIT_F * a.units + BOTTOM_ARM_F:.3g}",
                          f"Xwire_node{index} bottom{index} {top} cparasitic c={BOTTOM_NODE_UNIT_F * a.units:.3g}"]
            lines.append(f"Xdrive{index} arm{index} gate{index} vdd vss bank_driver")
        lines.append(".ends bank")
        return "\n".join(lines) + "\n"


def candidates():
    """The chosen set and its neighbours: Cdc, the RC arm, the switch share and the arm sizes moved one at a time."""
    def bank(name, cdc, pad=(10, 13, 29), plane=9, rc=(18, 80.5), share=0.05, note=""):
        arms = [arm("pad", units, share) for units in pad] + [arm("plane", plane, share)]
        arms.append(arm("plane", rc[0], share, rc[1]))
        return Bank(name, cdc, arms, note)

    return [
        bank("chosen", 3.85),
        bank("share4", 3.85, share=0.04, note="switches at 4% of the reactance"),
        bank("share3", 3.85, share=0.03, note="switches at 3%, more off capacitance"),
        bank("cdc3", 3.0, note="smaller Cdc"),
        bank("cdc5", 5.0, note="larger Cdc"),
        bank("rc_mild", 3.85, rc=(18, 14.0), note="RC arm at omega RC 0.3"),
        bank("rc_none", 3.85, rc=(18, 0.0), note="fifth arm lossless"),
        bank("rc_small", 3.85, rc=(14, 80.5), note="smaller RC arm"),
        bank("pad_small", 3.85, pad=(8, 11, 24), note="pad arms 20% smaller"),
        bank("pad_large", 3.85, pad=(12, 16, 35), note="pad arms 20% larger"),
        bank("plane_small", 3.85, plane=5, note="lossless plane arm of 5 units"),
    ]


def committed(banks):
    """The candidate that cells/bank.sp holds."""
    text = (ROOT / "cells/bank.sp").read_text()
    body = text[text.index(".subckt bank_driver"):]
    for bank in banks:
        if body == bank.netlist()[bank.netlist().index(".subckt bank_driver"):]:
            return bank
    raise SystemExit("bank_select: cells/bank.sp holds none of the candidates; type it out with --write")


def write_bank(bank):
    text = (f"* Generated by tables/bank_select.py --write {bank.name}: the source-admittance bank, Cdc and five "
            "switched shunt arms\n"
            "* Every arm is built from one MIM unit and one switch unit, so that the layout can draw the bank as "
            "one matched array.\n"
            "* The MIM's bottom plate (MINUS) is on the switch side, so its substrate load is switched out "
            "with the arm.\n\n" + bank.netlist())
    (ROOT / "cells/bank.sp").write_text(text)


# ngspice

def run_ngspice(deck, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((noise_grid.KIT / ".spiceinit").read_text() + "set num_threads=1\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = {"PDK_ROOT": str(noise_grid.KIT.parents[2]), "PDK": "ihp-sg13g2", "PATH": "/usr/local/bin:/usr/bin:/bin",
           "SPICE_USERINIT_DIR": str(folder)}
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, env=env)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    # gmin stepping that completes is fine; one that fails turns the op into a transient one
    if done.returncode != 0 or re.search(
            r"(?im)^\s*(error|fatal)\b|timestep too small|stepping failed|transient op|no convergence", log):
        raise SystemExit(f"bank_select: ngspice failed, see {folder / name}.log")
    return log


def printed(log, names):
    """Every named value exactly once, finite, or stop."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if len(found) != 1:
            raise SystemExit(f"bank_select: expected one value of {name}, found {len(found)}")
        value = float(found[0])
        if not math.isfinite(value):
            raise SystemExit(f"bank_select: {name} is not finite")
        values[name] = value
    return values


def cells_text(names=ALL_CELLS, extracted=(), extracted_folder=noise_grid.EXTRACTED):
    try:
        return noise_grid.cells_text(names, extracted=extracted, extracted_folder=extracted_folder)
    except noise_grid.GridError as error:
        raise SystemExit(f"bank_select: {error}")


def network_deck(header, sources):
    """Ys at the core plane and available gain of each state, from the input network of cells/blans.sp.

    sources holds the cells (bank, core, bias, buffer) and cells/blans.sp, as text or .include lines.

    Each state gets two copies: one with the port's EMF off and 1 A into the plane (V is the source
    impedance), and one with 1 V of EMF and the plane open (V is the open-circuit voltage).
    """
    lines = ["* bank states at 2.44 GHz", header, sources, "Vdd vdd 0 {vdd}"]
    for state in STATES:
        arms = " ".join("vdd" if state == k else "0" for k in range(1, 6))
        for copy in ("y", "v"):
            tag = f"{copy}{state}"
            if copy == "y":
                lines.append(f"Rport_{tag} 0 port_{tag} 50 noisy=0")
            else:
                lines += [f"Vemf_{tag} emf_{tag} 0 dc 0 ac 1", f"Rport_{tag} emf_{tag} port_{tag} 50 noisy=0"]
            lines += [f"Lbond_{tag} port_{tag} bond_{tag} 1n",
                      f"Rbond_{tag} bond_{tag} pad_{tag} 0.1",
                      f"Xinput_{tag} pad_{tag} plane_{tag} {arms} vdd 0 input_network",
                      f"Rhold_{tag} plane_{tag} 0 1e12 noisy=0"]
            if copy == "y":
                lines.append(f"Iplane_{tag} 0 plane_{tag} dc 0 ac 1")
    lines += [".control", "ac lin 1 2.44e9 2.44e9"]
    names = []
    for state in STATES:
        lines += [f"let zr_{state} = real(v(plane_y{state}))", f"let zi_{state} = imag(v(plane_y{state}))",
                  f"let vo_{state} = mag(v(plane_v{state}))", f"print zr_{state} zi_{state} vo_{state}"]
        names += [f"zr_{state}", f"zi_{state}", f"vo_{state}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


@dataclass
class StateData:
    ys: complex
    ga: float
    df_buffer: float = float("nan")


def source_text(bank_text, extracted=(), extracted_folder=noise_grid.EXTRACTED):
    return bank_text + cells_text(extracted=extracted, extracted_folder=extracted_folder) + \
        (ROOT / "cells/blans.sp").read_text()


def bank_states(corner, bank_text, name, folder, extracted=(), extracted_folder=noise_grid.EXTRACTED):
    """Ys at the core plane and Ga of each state for the bank in bank_text, at one corner."""
    return states_from(corner.header(), source_text(bank_text, extracted, extracted_folder), folder,
                       f"states_{name}_{corner.name}")


def states_from(header, sources, folder, name):
    deck, names = network_deck(header, sources)
    values = printed(run_ngspice(deck, folder, name), names)
    states = {}
    for state in STATES:
        zs = complex(values[f"zr_{state}"], values[f"zi_{state}"])
        states[state] = StateData(1 / zs, Z0 * values[f"vo_{state}"] ** 2 / zs.real)
    return states


def buffer_deck(header, zs_list, extracted=(), extracted_folder=noise_grid.EXTRACTED):
    """F at TESTOUT and at RFOUT for each source impedance at the core plane, in one session.

    The source is a noiseless resistor with an ideal series L and C, as in the core's own grid, with its
    290 K noise added in F, and the difference of the two is the buffer's added noise at the core plane.
    """
    inductance = (max(z.imag for z in zs_list) + Z0) / OMEGA
    lines = ["* buffer term at the core plane", header, cells_text(extracted=extracted, extracted_folder=extracted_folder),
             (ROOT / "cells/blans.sp").read_text()]
    lines.append(f"""Vsupply supply 0 {{vdd}}
Lsupply supply supply_bondwire 1n
Rsupply supply_bondwire vdd 0.2 noisy=0
Ibias 0 ibias 100u
Rbias ibias 0 1meg noisy=0
Vtest test_en 0 {{vdd}}
Xpowerdown test_en vref vsink vdd 0 powerdown
Vsource emf 0 dc 0 ac 1
Rsource emf source_r 50 noisy=0
Lseries source_r source_l {inductance:.9g}
Cseries source_l plane 1p
Xamplifier plane rfout ibias vref vdd 0 amplifier
Cload rfout 0 250f
Xbuffer rfout testout vsink vdd 0 test_buffer
Xtestout testout 0 cparasitic c=130f
Rtester testout 0 50 noisy=0
.control
op""")
    names = []
    for n, zs in enumerate(zs_list):
        capacitance = 1 / (OMEGA * (OMEGA * inductance - zs.imag))
        lines += [f"alter rsource = {zs.real:.9g}", f"alter cseries = {capacitance:.9g}"]
        for node, tag in (("testout", "test"), ("rfout", "out")):
            lines += [f"noise v({node}) vsource lin 1 2.44e9 2.44e9",
                      f"let f{tag}_{n} = 1 + inoise_spectrum^2/(4*{BOLTZMANN}*{T0}*{zs.real:.9g})",
                      f"print f{tag}_{n}"]
            names.append(f"f{tag}_{n}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def buffer_terms(corner, data, folder, extracted=(), extracted_folder=noise_grid.EXTRACTED):
    """Fill df_buffer of every bank and state at one corner."""
    keys = [(name, state) for name in data for state in STATES]
    deck, names = buffer_deck(corner.header(), [1 / data[name][state].ys for name, state in keys], extracted,
                              extracted_folder)
    values = printed(run_ngspice(deck, folder, f"buffer_{corner.name}"), names)
    for n, (name, state) in enumerate(keys):
        data[name][state].df_buffer = values[f"ftest_{n}"] - values[f"fout_{n}"]


def core_parameters(corner, folder, extracted=(), extracted_folder=noise_grid.EXTRACTED):
    try:
        header, netlist = noise_grid.corner_files(corner, folder, extracted=extracted, extracted_folder=extracted_folder)
        result = noise_grid.noise_parameters(header, netlist, folder)
    except noise_grid.GridError as error:
        raise SystemExit(f"bank_select: the core's grid at {corner.name} failed: {error}")
    return {"fmin": 10 ** (result["fmin_db"] / 10), "rn": result["rn_ohm"],
            "yopt": complex(result["gopt_ms"], result["bopt_ms"]) * 1e-3}


def bank_text(bank, drawn, extracted):
    """The drawn bank's extraction where asked for, else the candidate's schematic with wire-load estimates."""
    if "bank" in extracted and bank is drawn:
        return cells_text(("bank",), extracted)
    return bank.netlist(estimates=True)


def run_corners(corners, banks, folder, drawn=None, extracted=(), workers=2):
    """Bank states, buffer terms and core noise parameters at each corner."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {(c.name, b.name): pool.submit(bank_states, c, bank_text(b, drawn, extracted), b.name, folder / c.name,
                                              extracted)
                for c in corners for b in banks}
        grids = {c.name: pool.submit(core_parameters, c, folder / c.name / "grid", extracted) for c in corners}
        data = {c.name: {b.name: jobs[c.name, b.name].result() for b in banks} for c in corners}
        buffers = [pool.submit(buffer_terms, c, data[c.name], folder / c.name, extracted) for c in corners]
        cores = {name: job.result() for name, job in grids.items()}
        for job in buffers:
            job.result()
    return data, cores


# Scoring

def gamma(admittance):
    return (1 / Z0 - admittance) / (1 / Z0 + admittance)


def readings(states, core, temp_k):
    """Tester NF in dB of each state from the core's noise parameters, the bank and the buffer term."""
    nf_db = {}
    for state, d in states.items():
        core_factor = core["fmin"] + core["rn"] / d.ys.real * abs(d.ys - core["yopt"]) ** 2
        bank_factor = 1 + temp_k / T0 * (1 / d.ga - 1)
        nf_db[state] = 10 * math.log10(bank_factor + (core_factor + d.df_buffer - 1) / d.ga)
    return nf_db


def table_rows(states):
    return {state: SourceState(d.ys.real, d.ys.imag, d.ga, d.df_buffer) for state, d in states.items()}


def wedge_deg(points):
    """Full angle at the through state (points[0]) that the other states span, in the Gamma plane."""
    directions = [cmath.phase(p - points[0]) for p in points[1:]]
    widest = 0.0
    for a in directions:
        for b in directions:
            widest = max(widest, abs(math.remainder(a - b, 2 * math.pi)))
    return math.degrees(widest)


def open_bounds(residual_corner_db):
    """Bounds for scoring: no window, the condition number left free, the residual bound from the corners."""
    return Bounds(condition_max=math.inf, residual_corner_db=residual_corner_db,
                  window_state=0, window_temp_k=(243.0, 368.0), window_low_db=(-1e9, -1e9), window_high_db=(1e9, 1e9),
                  window_margin_db=0.0)


@dataclass
class Score:
    wedge_deg: float
    through: float
    through_inductive: bool
    far_min: float
    far_max: float
    ga_min: float
    corners: dict  # name: dict of figures

    def worst(self):
        """Worst figure over its limit, above 1 where a row or rule is missed."""
        ratio = 0.0
        for name, f in self.corners.items():
            ratio = max(ratio, f["rms_fmin_db"] / FMIN_ROW_DB, f["rms_gamma"] / GAMMA_ROW,
                        f["refused"] / REFUSED_ROW, HULL_ROW / f["hull"] if f["hull"] > 0 else math.inf,
                        abs(f["rn_error"]) / (RN_ROW_TT if name == "tt" else RN_ROW))
        return ratio

    def rules(self):
        """The placement rules: through state 0.15 to 0.25 on the inductive side, states 0.2 to 0.5 from it."""
        broken = []
        if not 0.15 <= self.through <= 0.25 or not self.through_inductive:
            broken.append("through")
        if self.far_min < 0.2 or self.far_max > 0.5:
            broken.append("fan")
        if self.ga_min < 0.5:
            broken.append("gain")
        return broken


def score(bank, data, cores, corners):
    typical = data["tt"][bank.name]
    table = table_rows(typical)
    through_tt = gamma(typical[0].ys)
    figures, residuals = {}, {}
    for c in corners:
        core, states = cores[c.name], data[c.name][bank.name]
        truth = gamma(core["yopt"])
        nf_db = readings(states, core, c.temp_k)
        try:
            result = fit.extract(nf_db, c.temp_k, table, open_bounds(math.inf), scatter_db=SCATTER_DB)
            residuals[c.name] = result.residual_db
        except ExtractionError:
            residuals[c.name] = math.inf
        figures[c.name] = {
            "hull": hull.margin([gamma(d.ys) for d in states.values()], truth),
            "fmin_error_db": (result.fmin_db - 10 * math.log10(core["fmin"])) if math.isfinite(residuals[c.name]) else math.inf,
            "gamma_error": abs(result.gamma_opt - truth) if math.isfinite(residuals[c.name]) else math.inf,
            "rn_error": (result.rn / core["rn"] - 1) if math.isfinite(residuals[c.name]) else math.inf,
        }
    bounds = open_bounds(max(residuals.values()))
    for c in corners:
        core, states = cores[c.name], data[c.name][bank.name]
        spread = scatter.errors(readings(states, core, c.temp_k), c.temp_k, table, bounds,
                                fmin_db=10 * math.log10(core["fmin"]), gamma_opt=gamma(core["yopt"]),
                                scatter_db=SCATTER_DB, draws=DRAWS, seed=SEED)
        figures[c.name].update(rms_fmin_db=spread.rms_fmin_db, rms_gamma=spread.rms_gamma, refused=spread.refused)
    far = [abs(gamma(typical[s].ys) - through_tt) for s in STATES if s]
    return Score(wedge_deg=wedge_deg([gamma(typical[s].ys) for s in STATES]),
                 through=abs(through_tt - gamma(cores["tt"]["yopt"])),
                 through_inductive=typical[0].ys.imag < cores["tt"]["yopt"].imag,
                 far_min=min(far), far_max=max(far), ga_min=min(d.ga for d in typical.values()),
                 corners=figures)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build/bank/select"), help="run folder for decks and logs")
    parser.add_argument("--output", default=str(ROOT / "tables/bank_select.txt"))
    parser.add_argument("--write", metavar="NAME", help="type out cells/bank.sp for this candidate and stop")
    parser.add_argument("--extracted", nargs="*", choices=noise_grid.DRAWN, metavar="CELL",
                        help="simulate these drawn cells (default: lna_core and bank) from build/extracted; "
                             "the bank's extraction stands for the committed candidate only")
    args = parser.parse_args()
    if args.extracted == []:
        args.extracted = list(noise_grid.DRAWN)
    args.extracted = args.extracted or []

    banks = candidates()
    if args.write:
        chosen = [b for b in banks if b.name == args.write]
        if not chosen:
            raise SystemExit(f"bank_select: no candidate {args.write}")
        write_bank(chosen[0])
        return
    chosen = committed(banks)
    corners = list(noise_grid.read_corners().values())
    extracted = tuple(args.extracted)
    data, cores = run_corners(corners, banks, Path(args.folder), chosen, extracted)
    scores = {b.name: score(b, data, cores, corners) for b in banks}

    names = [c.name for c in corners]
    core = "its extracted layout" if "lna_core" in extracted else "its schematic"
    bank = "its extracted layout" if "bank" in extracted else "its schematic with the wire-load estimates"
    lines = [f"# Generated by tables/bank_select.py{' --extracted ' + ' '.join(extracted) if extracted else ''} "
             f"at {', '.join(names)} (signoff/blans.limits.toml).",
             f"# The core is simulated from {core}, the committed bank from {bank}, and every other candidate",
             "# from its schematic with the wire-load estimates.",
             "# Readings come from each corner's 7 by 7 grid of the core, the bank's .ac states and the buffer term;",
             "# the extractor reads them with the typical tables. wedge: the angle at the through state that the states span, tt.",
             "# through: distance of the through state from Gamma_opt at tt. fan: distances of the other states from it.",
             f"# Per corner: hull margin of Gamma_opt, RMS Fmin (dB) and Gamma_opt errors and refused share under "
             f"{SCATTER_DB} dB of seeded scatter ({DRAWS} draws), Rn error without scatter.",
             "# worst: the worst of those figures over its limit (0.1 dB, 0.1, 1%, 0.05 margin, 5% Rn at tt and 22% elsewhere).",
             ""]
    lines.append(f"{'set':<11} {'wedge':>5} {'through':>7} {'fan':>9} {'ga_min':>6} {'worst':>6} {'rules':<8}"
                 + "".join(f" {n + ' hull/dB/G/refused/Rn':>36}" for n in names))
    for bank in banks:
        s = scores[bank.name]
        cells = "".join(f" {f['hull']:+6.3f} {f['rms_fmin_db']:6.3f} {f['rms_gamma']:6.3f} {100 * f['refused']:5.2f}% "
                        f"{100 * f['rn_error']:+6.1f}%" for f in s.corners.values())
        lines.append(f"{bank.name:<11} {s.wedge_deg:5.1f} {s.through:7.3f} {s.far_min:4.2f}-{s.far_max:4.2f} "
                     f"{s.ga_min:6.3f} {s.worst():6.3f} {','.join(s.rules()) or 'met':<8}{cells}")
    lines.append("")
    for bank in banks:
        lines.append(f"{bank.name:<11} {bank.describe()}{'  (' + bank.note + ')' if bank.note else ''}")
    lines.append("")
    ranking = sorted((scores[b.name].worst(), b.name) for b in banks if not scores[b.name].rules())
    lines.append("Ranking of the sets that keep the placement rules, best first: "
                 + ", ".join(f"{name} {worst:.3f}" for worst, name in ranking) if ranking
                 else "No candidate keeps the placement rules.")

    lines += ["", f"cells/bank.sp holds {chosen.name}. Per corner and state: Ys (mS), Gamma_s, Ga, df_buffer, "
              "and the corner's Gamma_opt"]
    for c in corners:
        truth = gamma(cores[c.name]["yopt"])
        for state, d in data[c.name][chosen.name].items():
            g = gamma(d.ys)
            lines.append(f"{c.name:<8} {state} {d.ys.real * 1e3:8.3f} {d.ys.imag * 1e3:+8.3f}  "
                         f"{g.real:+.4f}{g.imag:+.4f}j {d.ga:7.4f} {d.df_buffer:8.5f}")
        f = scores[chosen.name].corners[c.name]
        lines.append(f"{c.name:<8} Gamma_opt {truth.real:+.4f}{truth.imag:+.4f}j, Fmin error {f['fmin_error_db']:+.4f} dB, "
                     f"Gamma_opt error {f['gamma_error']:.4f}, Rn error {100 * f['rn_error']:+.1f}% without scatter")
    text = "\n".join(lines) + "\n"
    Path(args.output).write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
