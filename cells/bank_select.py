#!/usr/bin/env python3
"""Choose the bank's arm values by their extraction error at the four locked corners."""

import argparse
import cmath
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import noise_grid  # noqa: E402
from extractor import ExtractionError, fit  # noqa: E402

FREQUENCY = 2.44e9
OMEGA = 2 * math.pi * FREQUENCY
Z0 = 50.0
T0 = 290.0
BOLTZMANN = 1.380649e-23
STATES = range(6)
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"

# name: MOS, resistor and MIM corner, supply, temperature
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 1.2, 27.0),
    "ss_hot": ("mos_ss", "res_wcs", "cap_wcs", 1.08, 85.0),
    "ss_cold": ("mos_ss", "res_wcs", "cap_wcs", 1.08, -20.0),
    "ff_cold": ("mos_ff", "res_bcs", "cap_bcs", 1.32, -20.0),
}

# MIM density and perimeter term of the kit's cmim model, for sizing only
MIM_AREA = 1.5e-3  # F/m^2
MIM_PERIMETER = 40e-12  # F/m
# Switch Ron times width at tt with the gate at 1.2 V, from a one-device .ac run
RON_WIDTH = 660e-6  # ohm m
FINGER = 5e-6
# Ron as a share of the arm's MIM reactance at tt. The rule is 10%, but Ron moves 1.4 times at ss_hot,
# and at 7% that alone moved Gamma_opt by 0.07 in the extraction.
RON_SHARE = 0.03
RPPD_SHEET = 260.0
RPPD_CONTACT = 35e-6  # ohm m, each end


def corner_header(corner):
    mos, res, cap, vdd, temp = CORNERS[corner]
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib {mos}",
        f".lib {MODELS}/cornerRES.lib {res}",
        f".lib {MODELS}/cornerCAP.lib {cap}",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
    ]) + "\n"


# Candidate banks

@dataclass
class Arm:
    place: str  # "pad" or "plane"
    capacitance: float
    resistance: float = 0.0

    @property
    def side(self):
        """Square MIM side in um, from area and perimeter terms."""
        a, p = MIM_AREA, 4 * MIM_PERIMETER
        side = (-p + math.sqrt(p * p + 4 * a * self.capacitance)) / (2 * a)
        return round(side * 1e6 * 2) / 2

    @property
    def fingers(self):
        """Even number of 5 um fingers that keeps Ron under RON_SHARE of the MIM reactance."""
        width = RON_WIDTH * OMEGA * self.capacitance / RON_SHARE
        return max(2, 2 * math.ceil(width / FINGER / 2))

    @property
    def resistor_width(self):
        """rppd width in um at 1 um length for the series resistance, contacts included."""
        return round((RPPD_SHEET * 1e-6 + 2 * RPPD_CONTACT) / self.resistance * 1e6 * 10) / 10


@dataclass
class Bank:
    name: str
    dc_block: float
    arms: list = field(default_factory=list)

    @property
    def dc_side(self):
        return Arm("pad", self.dc_block).side

    def describe(self):
        parts = [f"Cdc {self.dc_block * 1e12:.2f}p"]
        for arm in self.arms:
            text = f"{arm.place} {arm.capacitance * 1e12:.2f}p"
            if arm.resistance:
                text += f"+{arm.resistance:.0f}R"
            parts.append(text)
        return ", ".join(parts)

    def subckt(self):
        lines = [f".subckt {self.name} pad plane arm1 arm2 arm3 arm4 arm5 vdd vss",
                 f"Xdc plane pad cap_cmim w={self.dc_side}u l={self.dc_side}u",
                 "Xdc_plate pad vss cparasitic c=12f"]
        for index, arm in enumerate(self.arms, start=1):
            node = "pad" if arm.place == "pad" else "plane"
            size = f"cap_w={arm.side}u cap_l={arm.side}u fingers={arm.fingers}"
            if arm.resistance:
                lines.append(f"Xarm{index} {node} arm{index} vdd vss bank_arm_rc {size} res_w={arm.resistor_width}u res_l=1u")
            else:
                lines.append(f"Xarm{index} {node} arm{index} vdd vss bank_arm {size}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def elements(text, name):
    """Element lines of subckt name, without comments, with numbers in one spelling."""
    body = text.split(f".subckt {name} ", 1)[1].split(f".ends {name}", 1)[0].splitlines()[1:]
    lines = []
    for line in body:
        line = line.split(" $ ")[0].strip()
        if line and not line.startswith("*"):
            lines.append(re.sub(r"(\d+)\.0u\b", r"\1u", " ".join(line.split())))
    return lines


def committed(banks):
    """The candidate that cells/bank.sp holds."""
    text = (ROOT / "cells/bank.sp").read_text()
    for bank in banks:
        if elements(text, "bank") == elements(bank.subckt(), bank.name):
            return bank
    raise SystemExit("bank_select: cells/bank.sp holds none of the candidates")


def candidates():
    """Families of mostly lossless arms with one mild RC arm, each at a few scalings."""
    families = [
        # Cdc in pF, arms as (place, pF, ohm)
        (4.90, [("plane", 0.62, 8), ("plane", 0.11, 0), ("pad", 0.27, 0), ("pad", 0.27, 0), ("pad", 0.2, 0)]),
        (5.09, [("pad", 0.21, 0), ("pad", 0.14, 0), ("pad", 0.57, 0), ("plane", 0.14, 0), ("plane", 0.15, 0)]),
        (7.26, [("pad", 0.92, 0), ("pad", 0.11, 25), ("plane", 0.38, 0), ("pad", 0.32, 0), ("plane", 0.44, 0)]),
        (4.46, [("pad", 0.6, 0), ("plane", 0.19, 0), ("plane", 0.11, 0), ("plane", 0.26, 0), ("plane", 0.23, 0)]),
        (7.26, [("pad", 1.38, 0), ("pad", 0.17, 25), ("plane", 0.57, 0), ("pad", 0.48, 0), ("plane", 0.66, 0)]),
    ]
    banks = []
    for dc_block, arms in families:
        for pad_scale in (0.8, 1.0, 1.25):
            for plane_scale in (0.8, 1.0, 1.25):
                scaled = [Arm(place, value * 1e-12 * (pad_scale if place == "pad" else plane_scale), ohms)
                          for place, value, ohms in arms]
                banks.append(Bank(f"candidate{len(banks)}", dc_block * 1e-12, scaled))
    return banks


# ngspice

def run_ngspice(deck, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(Path("/opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env={"PDK_ROOT": "/opt/pdk", "PDK": "ihp-sg13g2", "PATH": "/usr/local/bin:/usr/bin:/bin"})
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    # gmin stepping that completes is fine; one that fails turns the op into a transient one
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|stepping failed|transient op|no convergence", log):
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


def network_deck(header, banks):
    """Ys at the core plane and available gain of every bank and state, all in one .ac run.

    Each bank and state gets two copies of the input network: one with the port's EMF off and 1 A
    into the plane (V is the source impedance), and one with 1 V of EMF and the plane open (V is
    the open-circuit voltage).
    """
    lines = ["* bank networks at 2.44 GHz", header,
             f".include {ROOT}/cells/bank.sp"]
    lines += [bank.subckt() for bank in banks if bank.name != "bank"]
    lines.append("Vdd vdd 0 {vdd}")
    results = []
    for b, bank in enumerate(banks):
        for state in STATES:
            arms = " ".join("vdd" if state == k else "0" for k in range(1, 6))
            for copy in ("y", "v"):
                tag = f"{copy}{b}_{state}"
                emf = f"e_{tag}"
                if copy == "y":
                    lines.append(f"Rport_{tag} 0 port_{tag} 50 noisy=0")
                else:
                    lines.append(f"Vemf_{tag} {emf} 0 dc 0 ac 1")
                    lines.append(f"Rport_{tag} {emf} port_{tag} 50 noisy=0")
                lines += [
                    f"Lbond_{tag} port_{tag} bond_{tag} 1n",
                    f"Rbond_{tag} bond_{tag} pad_{tag} 0.1",
                    f"Xpad_{tag} pad_{tag} 0 cparasitic c=100f",
                    f"Xbank_{tag} pad_{tag} plane_{tag} {arms} vdd 0 {bank.name}",
                    f"Xwire_{tag} plane_{tag} 0 cparasitic c=15f",
                    f"Rhold_{tag} plane_{tag} 0 1e12 noisy=0",
                ]
                if copy == "y":
                    lines.append(f"Iplane_{tag} 0 plane_{tag} dc 0 ac 1")
            results.append((b, state))
    lines += [".control", "set num_threads=1", "ac lin 1 2.44e9 2.44e9"]
    names = []
    for b, state in results:
        lines += [f"let zr_{b}_{state} = real(v(plane_y{b}_{state}))",
                  f"let zi_{b}_{state} = imag(v(plane_y{b}_{state}))",
                  f"let vo_{b}_{state} = mag(v(plane_v{b}_{state}))",
                  f"print zr_{b}_{state} zi_{b}_{state} vo_{b}_{state}"]
        names += [f"zr_{b}_{state}", f"zi_{b}_{state}", f"vo_{b}_{state}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


@dataclass
class StateData:
    ys: complex
    ga: float
    df_buffer: float = float("nan")


def bank_networks(corner, banks, folder):
    deck, names = network_deck(corner_header(corner), banks)
    values = printed(run_ngspice(deck, folder, f"networks_{corner}"), names)
    data = {}
    for b, bank in enumerate(banks):
        data[bank.name] = {}
        for state in STATES:
            zs = complex(values[f"zr_{b}_{state}"], values[f"zi_{b}_{state}"])
            ga = Z0 * values[f"vo_{b}_{state}"] ** 2 / zs.real
            data[bank.name][state] = StateData(1 / zs, ga)
    return data


def gamma(admittance):
    return (1 / Z0 - admittance) / (1 / Z0 + admittance)


# Buffer term

def buffer_deck(header, zs_list):
    """F at TESTOUT and at RFOUT for each source impedance at the core plane, in one session.

    The source is a 290 K resistor with an ideal series L and C, as in the core's own grid, and the
    difference of the two is the buffer's added noise at the core plane.
    """
    inductance = (max(z.imag for z in zs_list) + Z0) / OMEGA
    lines = ["* buffer term at the core plane", header]
    lines += [f".include {ROOT}/cells/{cell}.sp" for cell in ("coil_q12", "lna_core", "lna_bias", "powerdown", "test_buffer", "bank", "blans")]
    lines.append(f"""Vsupply supply 0 {{vdd}}
Lsupply supply supply_lead 1n
Rsupply supply_lead vdd 0.2 noisy=0
Ibias 0 ibias 100u
Rbias ibias 0 1meg noisy=0
Vtest test_en 0 {{vdd}}
Xpowerdown test_en vref vsink vdd 0 powerdown
Vsource emf 0 dc 0 ac 1
Rsource emf source_r 50 temp=16.85
Lseries source_r source_l {inductance:.9g}
Cseries source_l plane 1p
Xamplifier plane rfout ibias vref vdd 0 amplifier
Cload rfout 0 250f
Xbuffer rfout testout vsink vdd 0 test_buffer
Xtestout testout 0 cparasitic c=130f
Rtester testout 0 50 noisy=0
.control
set num_threads=1
op""")
    names = []
    for n, zs in enumerate(zs_list):
        capacitance = 1 / (OMEGA * (OMEGA * inductance - zs.imag))
        lines += [f"alter rsource = {zs.real:.9g}", f"alter cseries = {capacitance:.9g}"]
        for node, tag in (("testout", "test"), ("rfout", "out")):
            lines += [f"noise v({node}) vsource lin 1 2.44e9 2.44e9",
                      f"let f{tag}_{n} = inoise_spectrum^2/(4*{BOLTZMANN}*{T0}*{zs.real:.9g})",
                      f"print f{tag}_{n}"]
            names.append(f"f{tag}_{n}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def buffer_terms(corner, data, folder):
    """Fill df_buffer of every bank and state."""
    keys = [(name, state) for name in data for state in STATES]
    deck, names = buffer_deck(corner_header(corner), [1 / data[name][state].ys for name, state in keys])
    values = printed(run_ngspice(deck, folder, f"buffer_{corner}"), names)
    for n, (name, state) in enumerate(keys):
        data[name][state].df_buffer = values[f"ftest_{n}"] - values[f"fout_{n}"]


# Extraction on synthetic readings

@dataclass
class Row:
    gs: float
    bs: float
    ga: float
    df_buffer: float


class Bounds:
    """Open bounds, so that the selection sees every error instead of a refusal."""
    condition_max = math.inf
    residual_max_db = math.inf
    step_min_db = -math.inf
    step_max_db = math.inf


def core_parameters(corner, folder):
    header, netlist = noise_grid.corner_files(corner, folder)
    result = noise_grid.noise_parameters(header, netlist, folder)
    return {
        "fmin": 10 ** (result["fmin_db"] / 10),
        "rn": result["rn_ohm"],
        "yopt": complex(result["gopt_ms"], result["bopt_ms"]) * 1e-3,
    }


def readings(states, core, temp_k):
    """Tester NF in dB of each state from the core's noise parameters, the bank and the buffer term."""
    nf_db = {}
    for state, d in states.items():
        core_factor = core["fmin"] + core["rn"] / d.ys.real * abs(d.ys - core["yopt"]) ** 2
        bank_factor = 1 + temp_k / T0 * (1 / d.ga - 1)
        nf_db[state] = 10 * math.log10(bank_factor + (core_factor + d.df_buffer - 1) / d.ga)
    return nf_db


def table_rows(states):
    return {state: Row(d.ys.real, d.ys.imag, d.ga, d.df_buffer) for state, d in states.items()}


def condition(rows):
    g = np.array([rows[s].gs for s in STATES]) * Z0
    b = np.array([rows[s].bs for s in STATES]) * Z0
    return float(np.linalg.cond(np.column_stack([np.ones(6), g + b ** 2 / g, 1 / g, b / g])))


@dataclass
class Score:
    fmin_error_db: float
    gamma_error: float
    residual_db: float
    step_db: float
    misread_step_db: float


def score(states, typical, core, temp_k):
    nf_db = readings(states, core, temp_k)
    lossiest = min(typical, key=lambda state: typical[state].ga)
    truth = gamma(core["yopt"])
    misread = {state: 10 ** (value / 10) for state, value in nf_db.items()}
    try:
        result = fit.extract(nf_db, temp_k, typical, Bounds)
    except ExtractionError:
        return Score(math.inf, math.inf, math.inf, math.nan, math.nan)
    return Score(abs(result.fmin_db - 10 * math.log10(core["fmin"])), abs(result.gamma_opt - truth),
                 result.residual_db, nf_db[lossiest] - nf_db[0], misread[lossiest] - misread[0])


def repeatability(states, core, temp_k, scatter_db=0.02, draws=200):
    """RMS Fmin (dB) and Gamma_opt errors from seeded reading scatter, with exact tables."""
    rng = np.random.default_rng(1)
    exact = readings(states, core, temp_k)
    rows = table_rows(states)
    truth = gamma(core["yopt"])
    fmin_errors, gamma_errors, refused = [], [], 0
    for _ in range(draws):
        noisy = {state: value + rng.normal(0.0, scatter_db) for state, value in exact.items()}
        try:
            result = fit.extract(noisy, temp_k, rows, Bounds)
        except ExtractionError:
            refused += 1
            continue
        fmin_errors.append(result.fmin_db - 10 * math.log10(core["fmin"]))
        gamma_errors.append(abs(result.gamma_opt - truth))
    if refused > draws // 10:
        return math.inf, math.inf
    return float(np.sqrt(np.mean(np.square(fmin_errors)))), float(np.sqrt(np.mean(np.square(gamma_errors))))


def run_corner(corner, banks, folder):
    data = bank_networks(corner, banks, folder)
    buffer_terms(corner, data, folder)
    return data, core_parameters(corner, folder / f"grid_{corner}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build/bank/select"), help="run folder for decks and logs")
    parser.add_argument("--output", default=str(ROOT / "cells/bank_select.txt"))
    args = parser.parse_args()
    folder = Path(args.folder)

    banks = candidates()
    chosen = committed(banks)
    results = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {corner: pool.submit(run_corner, corner, banks, folder) for corner in CORNERS}
        for corner, job in jobs.items():
            results[corner] = job.result()

    typical_data, _ = results["tt"]
    lines = [f"# Generated by cells/bank_select.py from schematic runs at {', '.join(CORNERS)}.",
             "# Errors of the extractor with the typical tables on synthetic readings at each corner.",
             "# Readings come from the core's 7 by 7 grid at that corner, the bank's .ac data and the buffer term.",
             "# through: distance from Gamma_opt at tt. scatter: RMS errors at tt from 0.02 dB of seeded reading scatter.",
             "# A set is ranked by its worst error against 0.15 dB and 0.08 at the other corners and 0.1 and 0.1 for scatter.",
             ""]
    header = f"{'set':<12} {'through':>7} {'ga_min':>6} {'cond':>6} {'scatter dB':>10} {'scatter G':>9}" + "".join(
        f" {corner + ' dB':>12} {corner + ' G':>11}" for corner in CORNERS)
    lines.append(header)
    ranking = []
    for bank in banks:
        typical = table_rows(typical_data[bank.name])
        through = abs(gamma(typical[0].gs + 1j * typical[0].bs) - gamma(results["tt"][1]["yopt"]))
        ga_min = min(row.ga for row in typical.values())
        scores = {}
        for corner, (data, core) in results.items():
            scores[corner] = score(data[bank.name], typical, core, CORNERS[corner][4] + 273.15)
        worst = max(max(s.fmin_error_db / 0.15, s.gamma_error / 0.08) for c, s in scores.items() if c != "tt")
        scatter = repeatability(typical_data[bank.name], results["tt"][1], CORNERS["tt"][4] + 273.15)
        worst = max(worst, scatter[0] / 0.1, scatter[1] / 0.1)
        if through <= 0.15 and ga_min >= 0.5:
            ranking.append((worst, bank.name))
        lines.append(f"{bank.name:<12} {through:7.3f} {ga_min:6.3f} {condition(typical):6.1f} {scatter[0]:10.4f} {scatter[1]:9.4f}" + "".join(
            f" {s.fmin_error_db:12.4f} {s.gamma_error:11.4f}" for s in scores.values()))
    lines.append("")
    for bank in banks:
        if bank.name != "bank":
            lines.append(f"{bank.name:<12} {bank.describe()}")
    lines.append("")
    ranking.sort()
    lines.append(f"Best set: {ranking[0][1]} (worst error {ranking[0][0]:.3f} of its limit)"
                 if ranking else "No candidate meets the through-state and gain rules.")

    # The committed bank in detail, for the tables and bounds
    lines += ["", f"cells/bank.sp holds {chosen.name}. Per corner and state: Ys (mS), Ga, df_buffer"]
    for corner, (data, core) in results.items():
        for state in STATES:
            d = data[chosen.name][state]
            lines.append(f"{corner:<8} {state} {d.ys.real * 1e3:8.3f} {d.ys.imag * 1e3:+8.3f} {d.ga:7.4f} {d.df_buffer:8.5f}")
        s = score(data[chosen.name], table_rows(typical_data[chosen.name]), core, CORNERS[corner][4] + 273.15)
        lines.append(f"{corner:<8} residual {s.residual_db:.5f} dB, step {s.step_db:.4f} dB, "
                     f"step of linear F read as dB {s.misread_step_db:.4f}")
    text = "\n".join(lines) + "\n"
    Path(args.output).write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
