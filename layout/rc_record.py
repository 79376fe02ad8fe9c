"""Wire resistance of the drawn bank and core, from their RC extraction through signoff sim, outside CI.

Copies of signoff/bank.toml, signoff/lna_core.toml and signoff/blans.toml with parasitics = "rc" go to
build/rc_record. Both blocks run through signoff sim, the resistances come from the extracted resistor networks
by a DC solve, tables/make_tables.py --rc makes tables/rc from the blocks' RC netlists, and the whole amplifier
runs its noise and extract benches with both blocks RC-extracted, its extract bench reading tables/rc. The
extract figures are held to the extract rows of signoff/blans.toml.
"""
import argparse
import csv
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "rc_record"
CORNERS = ["tt", "ss_hot"]
AMPLIFIER_CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
RC_TABLES = "tables/rc"
EXTRACT_COMMAND = 'command = "python3 benches/extract.py"'
ARMS = 5
THROUGH_GAIN_MIN = -0.3     # dB, the bank's through_gain row
THROUGH_PATH_MAX = 0.3      # ohm, pad to core plane
ARM_SHARE = 0.2             # of the switch's Ron, for each arm's return to VSS and its MIM-to-drain path
CORE_LOSS_MAX = 0.3         # dB, core gain with capacitance only less core gain with wire resistance
# figures of the whole amplifier's benches that the record prints
AMPLIFIER_FIGURES = [("noise.nf_db", "NF, higher of normal and test mode", "dB"),
                     ("extract.fmin_error_db", "Fmin error", "dB"),
                     ("extract.gamma_opt_error", "Gamma_opt error", ""), ("extract.rn_error_pct", "Rn error", "%"),
                     ("extract.rms_fmin_error_db", "RMS Fmin error, 0.05 dB scatter", "dB"),
                     ("extract.rms_gamma_opt_error", "RMS Gamma_opt error, 0.05 dB scatter", ""),
                     ("extract.refused_pct", "refused, 0.05 dB scatter", "%"),
                     ("extract.hull_margin", "hull margin", ""),
                     ("extract.table_gamma_difference", "tables match (Gamma_s difference)", ""),
                     ("extract.buffer_term_max", "buffer term", "")]


class RecordError(Exception):
    pass


def write_copy(name, text):
    path = OUT / f"{name}.toml"
    path.write_text(f"# Written by layout/rc_record.py from signoff/{name}.toml; do not edit.\n" + text)
    return path


def rc_copy(name):
    """signoff/NAME.toml with parasitics = "rc" in its [library], written to build/rc_record."""
    text = (ROOT / "signoff" / f"{name}.toml").read_text()
    if "parasitics" in text or not re.search(r"^\[library\]$", text, re.M):
        raise RecordError(f"signoff/{name}.toml: expected a [library] without parasitics")
    return write_copy(name, re.sub(r"^\[library\]$", '[library]\nparasitics = "rc"', text, count=1, flags=re.M))


def amplifier_copy():
    """signoff/blans.toml with both drawn blocks' parasitics = "c" turned to "rc" and the extract bench reading
    tables/rc, written to build/rc_record."""
    text = (ROOT / "signoff" / "blans.toml").read_text()
    text, count = re.subn(r'^parasitics = "c"$', 'parasitics = "rc"', text, flags=re.M)
    if count != 2:
        raise RecordError(f'signoff/blans.toml: {count} cells with parasitics = "c", expected the core and the bank')
    text, count = re.subn(rf"^{re.escape(EXTRACT_COMMAND)}$", f'{EXTRACT_COMMAND[:-1]} --tables {RC_TABLES}"',
                          text, flags=re.M)
    if count != 1:
        raise RecordError(f"signoff/blans.toml: {count} lines {EXTRACT_COMMAND}, expected one")
    return write_copy("blans", text)


def extract_rows():
    """The rows of signoff/blans.toml and the file that it includes whose figure the extract bench prints."""
    config = tomllib.loads((ROOT / "signoff" / "blans.toml").read_text())
    rows = list(config.get("spec", []))
    include = config.get("include")
    if include:
        for name in [include] if isinstance(include, str) else include:
            rows += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    rows = [row for row in rows if row.get("figure", "").startswith("extract.")]
    for row in rows:
        if "max" not in row and "min" not in row:
            raise RecordError(f"row {row['name']} has neither max nor min")
    if not rows:
        raise RecordError("signoff/blans.toml holds no extract rows")
    return rows


def make_tables():
    command = [sys.executable, "tables/make_tables.py", "--rc"]
    print("$ " + " ".join(command[1:]), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / "make_tables.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RecordError(f"make_tables.py --rc failed ({done.returncode}), see {OUT / 'make_tables.log'}: "
                          f"{done.stderr.strip()[-500:]}")
    for name in ("typical.csv", "bounds.toml"):
        path = ROOT / RC_TABLES / name
        if not path.is_file() or "--rc" not in path.read_text().splitlines()[0]:
            raise RecordError(f"{path} was not written by make_tables.py --rc")


def simulate(config, benches, corners, out, options=(), netlist="layout"):
    """signoff sim of some benches; returns {(row, corner): [figures]} from its values.csv.
    A run with some blocks from their schematics gives netlist "schematic" on every row."""
    if out.exists():
        shutil.rmtree(out)
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *benches, "--corner", ",".join(corners),
               "--out", str(out.relative_to(ROOT)), *options]
    print("$ " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(done.stdout + done.stderr)
    print(done.stdout.rstrip(), flush=True)
    # signoff sim exits 1 when a row is missed, which its own lines above report
    if done.returncode not in (0, 1):
        raise RecordError(f"signoff sim {' '.join(benches)} failed ({done.returncode}): {done.stderr.strip()[-500:]}")
    values = out / "spec" / "values.csv"
    if not values.exists():
        raise RecordError(f"{values} is missing")
    figures = {}
    with open(values) as handle:
        for row in csv.DictReader(handle):
            if row["netlist"] != netlist:
                raise RecordError(f"{values}: {row['row']} at {row['where']} ran on the {row['netlist']}, not the {netlist}")
            figures.setdefault((row["row"], row["where"]), []).append(float(row["value"]))
    return figures


def figures_of(figures, row, corner, source):
    if (row, corner) not in figures:
        raise RecordError(f"{source}: no figure of {row} at {corner}")
    return figures[row, corner]


def figure(figures, row, corner, source):
    values = figures_of(figures, row, corner, source)
    if len(values) != 1:
        raise RecordError(f"{source}: {len(values)} figures of {row} at {corner}, expected one")
    return values[0]


def amplifier_layouts(out, bench, corners):
    """Checks that each amplifier run carried the core and the bank with their wire resistors."""
    for corner in corners:
        cells = out / "spec" / bench / corner / "cells.spice"
        for name in ("lna_core", "bank"):
            Extracted(cells, name)


class Extracted:
    """One subcircuit of an RC-extracted netlist: its resistors and devices."""

    def __init__(self, path, name):
        self.path = path
        lines = path.read_text().splitlines()
        start = next((i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {name} ")), None)
        if start is None:
            raise RecordError(f"{path}: no subcircuit {name}")
        self.ports = lines[start].split()[2:]
        self.resistors, self.devices = [], []
        for line in lines[start + 1:]:
            if line.lower().startswith(".ends"):
                break
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0][0] in "Rr":
                self.resistors.append((words[1], words[2], float(words[3])))
            elif words[0][0] in "Xx":
                # the model is the last word that is no parameter
                model = max(index for index, word in enumerate(words) if "=" not in word)
                self.devices.append((words[model], words[1:model],
                                     dict(word.split("=", 1) for word in words if "=" in word)))
        if not self.resistors:
            raise RecordError(f"{path}: no wire resistors; was it extracted with parasitics = \"rc\"?")

    def resistance(self, sources, sinks):
        """Resistance between two node sets, with the current shared equally among each set's nodes."""
        sources, sinks = list(sources), list(sinks)
        if not sources or not sinks:
            raise RecordError(f"{self.path}: a path with no terminals")
        nodes = {}
        for a, b, _ in self.resistors:
            nodes.setdefault(a, len(nodes))
            nodes.setdefault(b, len(nodes))
        if set(sources) & set(sinks):
            raise RecordError(f"{self.path}: {sources[:3]} and {sinks[:3]} share a node")
        for node in sources + sinks:
            if node not in nodes:
                raise RecordError(f"{self.path}: node {node} has no wire resistor")
        size = len(nodes)
        laplacian = numpy.zeros((size, size))
        for a, b, value in self.resistors:
            if value <= 0:
                raise RecordError(f"{self.path}: resistor {a} {b} of {value} ohm")
            i, j, g = nodes[a], nodes[b], 1.0 / value
            laplacian[i, i] += g
            laplacian[j, j] += g
            laplacian[i, j] -= g
            laplacian[j, i] -= g
        current = numpy.zeros(size)
        for node in sources:
            current[nodes[node]] += 1.0 / len(sources)
        for node in sinks:
            current[nodes[node]] -= 1.0 / len(sinks)
        # keep the connected part that holds the terminals, grounded at the first sink
        reach, todo = {nodes[sinks[0]]}, [nodes[sinks[0]]]
        while todo:
            here = todo.pop()
            for there in numpy.nonzero(laplacian[here])[0]:
                if there not in reach:
                    reach.add(int(there))
                    todo.append(int(there))
        for node in sources + sinks:
            if nodes[node] not in reach:
                raise RecordError(f"{self.path}: {node} is not joined to {sinks[0]} by wire")
        keep = sorted(reach - {nodes[sinks[0]]})
        voltage = numpy.linalg.solve(laplacian[numpy.ix_(keep, keep)], current[keep])
        return float(current[keep] @ voltage)


def net(node):
    return node.split("__", 1)[0]


def bank_resistances(extracted):
    """The through path's two sides and, for each arm, its MIM-to-switch and switch-to-VSS resistances."""
    through = [device for model, terminals, _ in extracted.devices if model == "cap_cmim"
               for device in [terminals] if {net(node) for node in terminals} == {"plane", "pad"}]
    if len(through) != 1:
        raise RecordError(f"{extracted.path}: {len(through)} capacitors between pad and plane, expected Cdc alone")
    plate = {net(node): node for node in through[0]}
    figures = {"pad side": extracted.resistance([plate["pad"]], ["pad"]),
               "plane side": extracted.resistance([plate["plane"]], ["plane"])}
    for arm in range(1, ARMS + 1):
        switches = [terminals for model, terminals, _ in extracted.devices
                    if model == "sg13_lv_nmos" and net(terminals[1]) == f"gate{arm}"]
        if not switches:
            raise RecordError(f"{extracted.path}: no switch of arm {arm}")
        drains = [node for terminals in switches for node in (terminals[0], terminals[2])
                  if net(node) == f"bottom{arm}"]
        sources = [node for terminals in switches for node in (terminals[0], terminals[2]) if net(node) == "vss"]
        plates = [terminals[1] for model, terminals, _ in extracted.devices
                  if model == "cap_cmim" and net(terminals[1]) == f"bottom{arm}"]
        if len(drains) != len(switches) or len(sources) != len(switches) or not plates:
            raise RecordError(f"{extracted.path}: arm {arm}'s switches are not between bottom{arm} and vss")
        figures[f"arm{arm} plate"] = extracted.resistance(plates, drains)
        figures[f"arm{arm} return"] = extracted.resistance(sources, ["vss"])
    return figures


def core_resistances(extracted):
    """M1's gate path and source path, from the ports to its working fingers."""
    fingers, dummies = [], 0
    for model, terminals, values in extracted.devices:
        if model != "sg13_lv_nmos" or values.get("rfmode") != "1" or net(terminals[1]) != "gate":
            continue
        # A dummy finger has one strip on the source net and its end strip open.
        ends = sorted(net(terminals[index]) for index in (0, 2))
        if ends == ["middle", "source"]:
            fingers.append(terminals)
        elif "source" in ends and "middle" not in ends and ends != ["source", "source"]:
            dummies += 1
        else:
            raise RecordError(f"{extracted.path}: an M1 finger between {ends[0]} and {ends[1]}")
    if not fingers:
        raise RecordError(f"{extracted.path}: no finger of M1")
    sources = [node for terminals in fingers for node in (terminals[0], terminals[2]) if net(node) == "source"]
    return {"fingers": len(fingers), "dummies": dummies,
            "gate": extracted.resistance([terminals[1] for terminals in fingers], ["gate"]),
            "source": extracted.resistance(sources, ["source"])}


def switch_ron(run_deck, folder):
    """Each arm's switch resistance at one corner: its units from cells/bank.sp, on, with 1 mA into the drain."""
    header = []
    for line in run_deck.read_text().splitlines():
        if line.startswith(".include cells.spice"):
            break
        header.append(line)
    else:
        raise RecordError(f"{run_deck}: no .include of the cells")
    units = {arm: [] for arm in range(1, ARMS + 1)}
    for line in (ROOT / "cells" / "bank.sp").read_text().splitlines():
        found = re.match(r"XMswitch(\d)_\d+ bottom\d gate\d vss vss (.*)$", line)
        if found:
            units[int(found.group(1))].append(found.group(2))
    deck = ["* switch resistance of each arm"] + header[1:] + ["Vgate gate 0 {vdd}"]
    for arm, lines in units.items():
        if not lines:
            raise RecordError(f"cells/bank.sp: no switch unit of arm {arm}")
        deck += [f"XMswitch{arm}_{index} drain{arm} gate 0 0 {text}" for index, text in enumerate(lines)]
        deck.append(f"Idrive{arm} 0 drain{arm} dc 1m")
    deck += [".control", "op"] + [f"print v(drain{arm})" for arm in units] + [".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(run_deck.parent.parent.parent.parent / "spice" / ".spiceinit", folder / ".spiceinit")
    (folder / "ron.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "ron.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ron.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RecordError(f"{folder / 'ron.log'}: ngspice failed")
    ron = {}
    for arm in units:
        found = re.search(rf"^v\(drain{arm}\)\s*=\s*(\S+)", done.stdout, re.M)
        if not found:
            raise RecordError(f"{folder / 'ron.log'}: no voltage of arm {arm}")
        ron[arm] = float(found.group(1)) / 1e-3
    return ron


def extract_figures(out, corner):
    """The extract bench's printed figures at one corner, from its command.log; none when it refused."""
    log = out / "spec" / "extract" / corner / "command.log"
    if not log.exists():
        raise RecordError(f"{log} is missing")
    text = log.read_text()
    figures = {f"extract.{name}": float(value)
               for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M) if not name.startswith("#")}
    if "extract.fmin_error_db" not in figures:
        lines = text.strip().splitlines()
        return {}, lines[-1] if lines else f"{log} is empty"
    return figures, ""


def judge(rows, figures, corners):
    """Each extract row at each corner where it holds: (row, corner, figure, limit text, verdict, gates)."""
    results = []
    for row in rows:
        if row.get("samples"):
            continue
        for corner in row.get("corners", corners):
            if corner not in corners:
                continue
            value = figures[corner].get(row["figure"])
            limits = []
            holds = value is not None
            if "max" in row:
                limits.append(f"at most {row['max']}")
                holds = holds and value <= row["max"]
            if "min" in row:
                limits.append(f"at least {row['min']}")
                holds = holds and value >= row["min"]
            verdict = "met" if holds else "MISSED"
            if row.get("stretch"):
                verdict = f"{verdict.lower()} (stretch, gates nothing)"
            results.append((row["name"], corner, value, " and ".join(limits), verdict, not row.get("stretch")))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    failed = []
    rows = extract_rows()

    bank_config, core_config, amplifier_config = rc_copy("bank"), rc_copy("lna_core"), amplifier_copy()
    # The two block runs leave the RC netlists that tables/make_tables.py --rc reads.
    with ThreadPoolExecutor(max_workers=2) as pool:
        bank_job = pool.submit(simulate, bank_config, ["bank_through"], CORNERS, OUT / "bank", ["-j", "1"])
        core_job = pool.submit(simulate, core_config, ["core_gain"], ["tt"], OUT / "lna_core", ["-j", "1"])
        gain, core_gain = bank_job.result(), core_job.result()
    core_gain_c = simulate(ROOT / "signoff" / "lna_core.toml", ["core_gain"], ["tt"], OUT / "lna_core_c")
    bank = bank_resistances(Extracted(OUT / "bank/spec/bank_through/tt/cells.spice", "bank"))
    core = core_resistances(Extracted(OUT / "lna_core/spec/core_gain/tt/cells.spice", "lna_core"))
    ron = {corner: switch_ron(OUT / f"bank/spec/bank_through/{corner}/run.sp", OUT / "ron" / corner)
           for corner in CORNERS}
    make_tables()

    # The extract figures come from each corner's log, since a corner where the extractor refuses the
    # readings gives no figure and leaves rows out of values.csv.
    amplifier = simulate(amplifier_config, ["noise", "extract"], AMPLIFIER_CORNERS, OUT / "blans",
                         ["--samples", "0", "-j", "2"], netlist="schematic")
    for bench in ("noise", "extract"):
        amplifier_layouts(OUT / "blans", bench, AMPLIFIER_CORNERS)
    figures, refusals = {}, {}
    for corner in AMPLIFIER_CORNERS:
        figures[corner], refusals[corner] = extract_figures(OUT / "blans", corner)
        nf = amplifier.get(("nf", corner))
        if nf:
            figures[corner]["noise.nf_db"] = max(nf)

    print("\nRC extraction of the drawn bank and core (layout/rc_record.py)")
    for corner in CORNERS:
        value = figure(gain, "through_gain", corner, "bank_through")
        verdict = "met" if value >= THROUGH_GAIN_MIN else "MISSED"
        failed += [] if verdict == "met" else [f"through gain at {corner}"]
        print(f"bank through-state available gain at {corner}: {value:.3f} dB (at least {THROUGH_GAIN_MIN}) {verdict}")
    through = bank["pad side"] + bank["plane side"]
    verdict = "met" if through < THROUGH_PATH_MAX else "MISSED"
    failed += [] if verdict == "met" else ["through path"]
    print(f"through path, RFIN pad to core plane through Cdc: {through:.3f} ohm (under {THROUGH_PATH_MAX}) {verdict}, "
          f"{bank['pad side']:.3f} ohm on the pad side and {bank['plane side']:.3f} ohm on the plane side")
    print("arm  Ron tt  Ron ss_hot  return to VSS  MIM plate to switch  limit Ron/5 at tt  verdict")
    for arm in range(1, ARMS + 1):
        limit = ARM_SHARE * ron["tt"][arm]
        missed = [path for path in ("return", "plate") if bank[f"arm{arm} {path}"] >= limit]
        failed += [f"arm {arm} {path}" for path in missed]
        print(f"{arm:3}  {ron['tt'][arm]:6.3f}  {ron['ss_hot'][arm]:10.3f}  {bank[f'arm{arm} return']:13.3f}  "
              f"{bank[f'arm{arm} plate']:19.3f}  {limit:17.3f}  {'MISSED' if missed else 'met'}")
    with_wire, without = figure(core_gain, "core_gain", "tt", "core_gain"), figure(core_gain_c, "core_gain", "tt", "core_gain")
    verdict = "met" if without - with_wire < CORE_LOSS_MAX else "MISSED"
    failed += [] if verdict == "met" else ["core wire loss"]
    print(f"core gain at tt: {without:.3f} dB with capacitance only, {with_wire:.3f} dB with wire resistance, "
          f"a loss of {without - with_wire:.3f} dB (under {CORE_LOSS_MAX}) {verdict}")
    print(f"M1 ({core['fingers']} fingers and {core['dummies']} dummies): gate path {core['gate']:.3f} ohm, source path {core['source']:.3f} ohm")

    print(f"\nwhole amplifier, core and bank RC-extracted, extract reading {RC_TABLES} (signoff sim noise extract --samples 0):")
    for corner in AMPLIFIER_CORNERS:
        if refusals[corner]:
            print(f"  extract at {corner} gave no figures: {refusals[corner]}")
    print("  " + f"{'figure':<38}" + "".join(f"{corner:>10}" for corner in AMPLIFIER_CORNERS))
    for name, text, unit in AMPLIFIER_FIGURES:
        cells = "".join(f"{figures[corner][name]:10.4g}" if name in figures[corner] else f"{'none':>10}"
                        for corner in AMPLIFIER_CORNERS)
        print(f"  {(text + (' (' + unit + ')' if unit else '')):<38}{cells}")
    print("extract rows of signoff/blans.toml on this run:")
    extract_failed = []
    for name, corner, value, limits, verdict, gates in judge(rows, figures, AMPLIFIER_CORNERS):
        shown = "no figure" if value is None else f"{value:.5g}"
        print(f"  {name:<26} {corner:<8} {shown:>10}  {limits:<14} {verdict}")
        if gates and verdict != "met":
            extract_failed.append(f"{name} at {corner}")
    for row in rows:
        if row.get("samples"):
            print(f"  {row['name']:<26} not run here: mismatch with {row['samples']} samples, and this record runs none")
    wire = "met" if not failed else "MISSED " + ", ".join(failed)
    print(f"rc record, wire resistance: {wire}")
    extract = "met" if not extract_failed else "MISSED " + ", ".join(extract_failed)
    print(f"rc record, extract with {RC_TABLES}: {extract}")
    if failed or extract_failed:
        print("rc record: MISSED")
        return 1
    print("rc record: met")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, OSError, ValueError, KeyError, StopIteration) as error:
        print(f"ERROR {error}", file=sys.stderr)
        sys.exit(2)
