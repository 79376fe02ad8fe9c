#!/usr/bin/env python3
"""Extraction error under mismatch with the kit's per-instance mismatch left on in one group of devices at a time."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
CELLS = ("lna_core", "coil_q12", "lna_bias", "bank", "test_buffer", "powerdown")

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
KIT_DEVICES = MOS + ("cap_cmim", "rppd")
BANK = ("bank", "bank_driver")

# Each group names the subcircuits and the kit devices in them whose mismatch it keeps.
GROUPS = {
    "bank_mims": (BANK, ("cap_cmim",)),
    "bank_switches": (BANK, MOS),
    "bank_resistors": (BANK, ("rppd",)),
    "buffer": (("test_buffer", "powerdown"), KIT_DEVICES),
    "core": (("lna_core", "lna_bias"), KIT_DEVICES),
}
# Mismatch everywhere, in one group only, everywhere but one group, and nowhere
CONFIGURATIONS = (("all",) + tuple(f"only_{group}" for group in GROUPS)
                  + tuple(f"without_{group}" for group in GROUPS) + ("none",))
FIGURES = ("fmin_error_db", "gamma_opt_error")


class StudyError(Exception):
    pass


# Netlist
def instance_model(line):
    """The subcircuit or model an X line instantiates: the last token before the first parameter."""
    tokens = line.split("$")[0].split()
    before = []
    for token in tokens[1:]:
        if "=" in token:
            break
        before.append(token)
    if len(before) < 2:
        raise StudyError(f"cannot read the instance line: {line.strip()}")
    return before[-1]


def freeze(netlist, keep):
    """Add mm_ok=0 to every kit device except those that keep names as (subcircuit, device) pairs."""
    grouped = {subckt for subckts, _ in GROUPS.values() for subckt in subckts}
    lines = netlist.splitlines()
    out = []
    subckt = None
    for line in lines:
        stripped = line.strip()
        lower = stripped.lower()
        if lower.startswith(".subckt"):
            parts = stripped.split()
            if len(parts) < 2:
                raise StudyError(f"cannot read the subcircuit line: {stripped}")
            subckt = parts[1]
        elif lower.startswith(".ends"):
            subckt = None
        elif lower.startswith("x"):
            model = instance_model(stripped)
            if model in KIT_DEVICES:
                if "mm_ok" in lower:
                    raise StudyError(f"an instance already sets mm_ok: {stripped}")
                if subckt is None:
                    raise StudyError(f"a kit device stands outside every subcircuit: {stripped}")
                # A renamed block would otherwise lose its mismatch in every configuration.
                if subckt not in grouped:
                    raise StudyError(f"subcircuit {subckt} holds kit devices but belongs to no group")
                if (subckt, model) not in keep:
                    body, dollar, comment = line.partition("$")
                    line = body.rstrip() + " mm_ok=0" + (" " + dollar + comment if dollar else "")
        out.append(line)
    return "\n".join(out) + "\n"


def group_pairs(group):
    subckts, devices = GROUPS[group]
    return {(subckt, device) for subckt in subckts for device in devices}


def kept_pairs(configuration):
    everything = set().union(*(group_pairs(group) for group in GROUPS))
    if configuration == "all":
        return everything
    if configuration == "none":
        return set()
    kind, _, group = configuration.partition("_")
    if group not in GROUPS or kind not in ("only", "without"):
        raise StudyError(f"unknown configuration {configuration}")
    return group_pairs(group) if kind == "only" else everything - group_pairs(group)


def header(seed):
    """The typical corner with the kit's mismatch sections and a fixed seed."""
    return "\n".join([
        f"* tt with mismatch, seed {seed}",
        f".lib {KIT}/cornerMOSlv.lib mos_tt_mismatch",
        f".lib {KIT}/cornerMOShv.lib mos_tt_mismatch",
        f".lib {KIT}/cornerRES.lib res_typ_mismatch",
        f".lib {KIT}/cornerCAP.lib cap_typ_mismatch",
        f".lib {KIT}/cornerHBT.lib hbt_typ_mismatch",
        f".lib {KIT}/cornerDIO.lib dio_tt",
        f".include {KIT}/sg13g2_bondpad.lib",
        f".option seed={seed}",
        ".temp 27",
        ".param vdd=1.2",
        "",
    ])


# Extract bench runs
def read_figures(log):
    """fmin_error_db and gamma_opt_error as the extract bench prints them; each exactly once and finite."""
    figures = {}
    for name in FIGURES:
        values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
        if len(values) != 1:
            raise StudyError(f"expected one value of {name}, found {len(values)}")
        try:
            value = float(values[0])
        except ValueError:
            raise StudyError(f"{name} is not a number: {values[0]}") from None
        if not math.isfinite(value) or value < 0:
            raise StudyError(f"{name} is not a finite error: {values[0]}")
        figures[name] = value
    return figures


def run_extract(netlist, configuration, seed, folder):
    run = folder / configuration / f"seed{seed}"
    run.mkdir(parents=True, exist_ok=True)
    (run / "header.spice").write_text(header(seed))
    (run / "cells.spice").write_text(freeze(netlist, kept_pairs(configuration)))
    # The kit's init loads the OSDI devices; one thread a run.
    (run / ".spiceinit").write_text((KIT.parent / ".spiceinit").read_text() + "set num_threads=1\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(run / "header.spice"), SIGNOFF_NETLIST=str(run / "cells.spice"),
               SIGNOFF_DIR=str(run), SIGNOFF_TEMP="27", SIGNOFF_CORNER="tt", SIGNOFF_SEED=str(seed),
               SPICE_USERINIT_DIR=str(run), PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parents[3]))
    done = subprocess.run([sys.executable, str(ROOT / "benches/extract.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (run / "extract.log").write_text(log)
    if done.returncode != 0:
        raise StudyError(f"the extract bench failed for {configuration} seed {seed}, see {run / 'extract.log'}")
    return read_figures(log)


# Summary
def rms(values):
    if not values:
        raise StudyError("no values to summarise")
    return math.sqrt(sum(v * v for v in values) / len(values))


def summarise(results):
    """RMS and worst of each figure for each configuration; results maps configuration to {seed: figures}."""
    rows = {}
    for configuration, runs in results.items():
        row = {}
        for name in FIGURES:
            values = {seed: figures[name] for seed, figures in runs.items()}
            worst = max(values, key=values.get)
            row[name] = (rms(list(values.values())), values[worst], worst)
        rows[configuration] = row
    return rows


def main_contributor(rows, figure="fmin_error_db"):
    """The group whose mismatch alone gives the largest RMS error, and the one whose removal leaves the least."""
    alone = [group for group in GROUPS if f"only_{group}" in rows]
    removed = [group for group in GROUPS if f"without_{group}" in rows]
    if not alone or not removed:
        raise StudyError("a group has neither an only nor a without run to compare")
    return (max(alone, key=lambda group: rows[f"only_{group}"][figure][0]),
            min(removed, key=lambda group: rows[f"without_{group}"][figure][0]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=10, help="seeds 1 to N, as signoff numbers its samples")
    parser.add_argument("--netlist", help="cells to use in place of cells/*.sp, for example an extracted bank")
    parser.add_argument("--folder", default=str(ROOT / "build/mismatch"), help="run folder")
    parser.add_argument("-j", type=int, default=2, help="extract runs at once")
    args = parser.parse_args()
    if args.seeds < 2:
        raise SystemExit("mismatch_study: use at least 2 seeds")

    if args.netlist:
        netlist = Path(args.netlist).read_text()
    else:
        netlist = "".join((ROOT / "cells" / f"{cell}.sp").read_text() + "\n" for cell in CELLS)
    folder = Path(args.folder)
    jobs = [(configuration, seed) for configuration in CONFIGURATIONS for seed in range(1, args.seeds + 1)]
    try:
        with ThreadPoolExecutor(max_workers=args.j) as pool:
            figures = list(pool.map(lambda job: run_extract(netlist, job[0], job[1], folder), jobs))
        results = {}
        for (configuration, seed), value in zip(jobs, figures):
            results.setdefault(configuration, {})[seed] = value
        rows = summarise(results)
        alone, removed = main_contributor(rows)
    except StudyError as error:
        raise SystemExit(f"mismatch_study: {error}")

    print(f"Extraction error at tt over seeds 1 to {args.seeds}, with the kit's mismatch on in the named devices")
    print(f"{'devices':24} {'Fmin RMS':>9} {'Fmin worst':>11} {'seed':>5} {'Gopt RMS':>9} {'Gopt worst':>11} {'seed':>5}")
    for configuration in CONFIGURATIONS:
        fmin, gamma = rows[configuration]["fmin_error_db"], rows[configuration]["gamma_opt_error"]
        print(f"{configuration:24} {fmin[0]:9.4f} {fmin[1]:11.4f} {fmin[2]:5d} {gamma[0]:9.4f} {gamma[1]:11.4f} {gamma[2]:5d}")
    print(f"largest_alone = {alone}")
    print(f"largest_when_removed = {removed}")


if __name__ == "__main__":
    main()
