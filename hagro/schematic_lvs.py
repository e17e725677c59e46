import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

FOLDER = Path("build/xschem")
DRAWINGS = Path("xschem")
NETLISTS = Path("spice")
TIMEOUT = 600  # seconds for one tool run

# properties the kit's Netgen setup leaves out of the comparison
MOS_KEYS = ("w", "l", "nf", "m", "ad", "as", "pd", "ps")
MOS_DEFAULTS = {"nf": "1", "m": "1"}


class LvsError(Exception):
    """A cell whose drawing does not match its netlist, or a run that gave no verdict."""


# NETGEN VERDICT

def netgen_verdict(text):
    """Raise LvsError unless the output of netgen -batch lvs ends in a clean match."""
    lines = [line.strip() for line in text.splitlines()]
    if "LVS Done." not in lines:
        raise LvsError("Netgen did not finish")
    finals = [number for number, line in enumerate(lines) if line.startswith("Final result:")]
    if not finals:
        raise LvsError("Netgen gave no final result")
    tail = lines[finals[-1]:lines.index("LVS Done.", finals[-1])]
    words = [line for line in tail[1:] if line] or [tail[0][len("Final result:"):].strip()]
    if words[0] != "Circuits match uniquely.":
        raise LvsError(f"Netgen: {words[0]}")
    for line in tail:
        if "property errors" in line.lower() or "mismatch" in line.lower():
            raise LvsError(f"Netgen: {line}")


# NETLISTS

def logical_lines(text):
    """SPICE lines with continuations joined, comments and inline comments removed."""
    joined = []
    for raw in text.splitlines():
        line = re.sub(r"(^|\s)[$;].*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise LvsError(f"continuation without a line: {raw}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def tokens_of(line):
    """Split at blanks outside quotes and braces."""
    tokens = re.findall(r"(?:'[^']*'|\"[^\"]*\"|\{[^}]*\}|[^\s'\"{])+", line)
    if re.sub(r"\s", "", "".join(tokens)) != re.sub(r"\s", "", line):
        raise LvsError(f"unbalanced quote or brace: {line}")
    return tokens


def subcircuits(text):
    """Map each .subckt name to its header tokens and its element lines."""
    cells = {}
    current = None
    for line in logical_lines(text):
        tokens = tokens_of(line)
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise LvsError(f"nested .subckt {tokens[1]}")
            current = tokens[1]
            cells[current] = (tokens[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise LvsError(".ends without .subckt")
            current = None
        elif current is not None and not keyword.startswith("."):
            cells[current][1].append(tokens)
    if current is not None:
        raise LvsError(f".subckt {current} has no .ends")
    return cells


def value(text):
    text = text.strip("'\"").replace(" ", "").lower()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    try:
        return f"{float(text):.6g}"
    except ValueError:
        return text


def header(tokens):
    """Ports in order, then parameters with their values normalized."""
    normalized = []
    for token in tokens:
        if "=" in token:
            key, text = token.split("=", 1)
            token = f"{key.lower()}={value(text)}"
        normalized.append(token)
    return normalized


def mosfets(elements):
    """Every MOSFET of a cell as (model, w, l, nf, m, ad, as, pd, ps)."""
    found = Counter()
    for tokens in elements:
        if tokens[0][0].lower() != "x":
            continue
        names = [token for token in tokens[1:] if "=" not in token]
        model = names[-1].lower()
        if "fet" not in model:
            continue
        properties = dict(MOS_DEFAULTS)
        for token in tokens[1:]:
            if "=" in token:
                key, text = token.split("=", 1)
                properties[key.lower()] = value(text)
        found[(model,) + tuple(properties.get(key, "") for key in MOS_KEYS)] += 1
    return found


def compare_netlists(drawn_text, reference_text):
    """Differences in port order, subcircuit parameters and MOSFET sizes of every subcircuit.
    The kit's Netgen setup matches ports by name and drops nf, ad, as, pd and ps."""
    drawn = subcircuits(drawn_text)
    reference = subcircuits(reference_text)
    problems = []
    for name in sorted(set(drawn) ^ set(reference)):
        side = "drawing" if name in drawn else "netlist"
        problems.append(f"subcircuit {name} only in the {side}")
    for name in sorted(set(drawn) & set(reference)):
        if header(drawn[name][0]) != header(reference[name][0]):
            problems.append(f"{name} header {' '.join(drawn[name][0])}, "
                            f"netlist has {' '.join(reference[name][0])}")
        drawn_mos = mosfets(drawn[name][1])
        reference_mos = mosfets(reference[name][1])
        for device in sorted((drawn_mos - reference_mos) + (reference_mos - drawn_mos)):
            side = "drawing" if drawn_mos[device] > reference_mos[device] else "netlist"
            sizes = " ".join(f"{key}={text}" for key, text in zip(MOS_KEYS, device[1:]))
            problems.append(f"{name}: {device[0]} {sizes} only in the {side}")
    return problems


# TOOL RUNS

def netlist_drawing(cell, pdk_root):
    netlist = FOLDER / f"{cell}.spice"
    netlist.unlink(missing_ok=True)
    environment = dict(os.environ, PDK_ROOT=pdk_root,
                       XSCHEM_USER_LIBRARY_PATH=str(DRAWINGS.resolve()))
    command = ["xschem", "-n", "-s", "-q", "-x",
               "--tcl", "set undo_type memory; set top_is_subckt 1",
               "--rcfile", f"{pdk_root}/sky130A/libs.tech/xschem/xschemrc",
               "-o", str(FOLDER.resolve()), "-N", netlist.name, str(DRAWINGS / f"{cell}.sch")]
    with open(FOLDER / f"{cell}.xschem.log", "w") as log:
        subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment,
                       timeout=TIMEOUT, check=False)
    log_text = (FOLDER / f"{cell}.xschem.log").read_text()
    if not netlist.is_file() or f".subckt {cell} " not in netlist.read_text():
        raise LvsError(f"xschem wrote no netlist of {cell}")
    for line in log_text.splitlines():
        if re.search(r"error|not found|cannot", line, re.IGNORECASE):
            raise LvsError(f"xschem: {line.strip()}")
    return netlist


def compare(cell, pdk_root):
    Path.home().joinpath(".xschem").mkdir(exist_ok=True)
    FOLDER.mkdir(parents=True, exist_ok=True)
    netlist = netlist_drawing(cell, pdk_root)

    # Netgen reads an inline comment as parameters, so it gets a copy without them
    reference = FOLDER / f"{cell}.reference.spice"
    reference_text = (NETLISTS / f"{cell}.spice").read_text()
    reference.write_text("\n".join(logical_lines(reference_text)) + "\n")

    log = FOLDER / f"{cell}.netgen.log"
    command = ["netgen", "-batch", "lvs", f"{netlist} {cell}", f"{reference} {cell}",
               f"{pdk_root}/sky130A/libs.tech/netgen/sky130A_setup.tcl",
               str(FOLDER / f"{cell}.lvs.txt")]
    with open(log, "w") as output:
        subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, timeout=TIMEOUT,
                       check=False)
    problems = []
    try:
        netgen_verdict(log.read_text())
    except LvsError as error:
        problems.append(f"{error}, see {log}")
    problems += compare_netlists(netlist.read_text(), reference_text)
    if problems:
        raise LvsError("; ".join(problems))


def main(cells):
    if not cells:
        print("usage: python3 -m hagro.schematic_lvs CELL...")
        return 2
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    failed = []
    for cell in cells:
        try:
            compare(cell, pdk_root)
        except (LvsError, OSError, subprocess.TimeoutExpired) as error:
            print(f"xschem: {cell} FAILS: {error}")
            failed.append(cell)
        else:
            print(f"xschem: {cell} matches spice/{cell}.spice")
    if failed:
        print(f"xschem: no match for {' '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
