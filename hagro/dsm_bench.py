import argparse
import os
import random
import re
import subprocess
import sys
from pathlib import Path

from hagro import dsm

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "benches" / "hagro_dsm_tb.sv"
RTL = ROOT / "rtl" / "hagro_dsm.sv"
CELL_MODELS = Path("sky130A/libs.ref/sky130_fd_sc_hd/verilog")

MEAN_PERIODS = 256
END_WORDS = (4, 5, 1014, 1015, 0, 1023)
MIDDLE_WORDS = (129, 510, 514, 515, 771)
RAMP_STEP = 3
RANDOM_PERIODS = 1024
SEED = 20261

RESULTS = ("periods", "resets", "means", "mismatches", "mean_failures", "reset_errors",
           "reset_unknowns")
RESULT_LINE = re.compile(r"^(\w+) = (-?\d+)$")


class BenchError(Exception):
    pass


def sequences():
    """Word sequences, each run from reset, with the word its mean is checked against or None.

    Every constant word runs 256 periods and is checked against its limited value. The ramp
    and the random sequence change the word every period."""
    out = [([word] * MEAN_PERIODS, dsm.limit(word)) for word in END_WORDS + MIDDLE_WORDS]
    ramp = list(range(0, 1 << dsm.FINE_BITS, RAMP_STEP))
    ramp += ramp[::-1]
    generator = random.Random(SEED)
    noise = [generator.randrange(1 << dsm.FINE_BITS) for _ in range(RANDOM_PERIODS)]
    return out + [(ramp, None), (noise, None)]


def vector_lines(cases):
    lines = []
    for words, mean_word in cases:
        lines.append("R")
        lines += [f"V {word} {code}" for word, code in zip(words, dsm.codes(words))]
        if mean_word is not None:
            lines.append(f"M {mean_word}")
    return lines


def parse_log(text):
    """Result lines of the testbench's log, each exactly once; any other line but a note fails."""
    results = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("note: "):
            continue
        match = RESULT_LINE.match(line)
        if not match or match.group(1) not in RESULTS:
            raise BenchError(f"unparsed line in the testbench's log: {line!r}")
        name = match.group(1)
        if name in results:
            raise BenchError(f"{name} printed twice")
        results[name] = int(match.group(2))
    missing = [name for name in RESULTS if name not in results]
    if missing:
        raise BenchError(f"no result line for {', '.join(missing)}")
    return results


def judge(results, lines):
    """failures and reset_unknowns, once the testbench is seen to have read every vector."""
    expected = {"periods": sum(line.startswith("V ") for line in lines),
                "resets": lines.count("R"),
                "means": sum(line.startswith("M ") for line in lines)}
    for name, count in expected.items():
        if results[name] != count:
            raise BenchError(f"testbench ran {results[name]} {name} of {count}")
    failures = results["mismatches"] + results["mean_failures"] + results["reset_errors"]
    return failures, results["reset_unknowns"]


def simulate(folder, lines, sources, defines=()):
    folder.mkdir(parents=True, exist_ok=True)
    vectors = folder / "vectors.txt"
    vectors.write_text("\n".join(lines) + "\n")
    compiled = folder / "hagro_dsm_tb.vvp"
    compile_command = ["iverilog", "-g2012", *defines, "-s", "hagro_dsm_tb", "-o", str(compiled),
                       str(TESTBENCH), *map(str, sources)]
    run_command = ["vvp", "-n", str(compiled), f"+vectors={vectors}",
                   f"+reset_code={dsm.RESET_CODE}"]
    for command, log in ((compile_command, folder / "iverilog.log"),
                         (run_command, folder / "vvp.log")):
        done = subprocess.run(command, capture_output=True, text=True)
        log.write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise BenchError(f"{command[0]} failed ({done.returncode}): "
                             f"{(done.stdout + done.stderr).strip()[-2000:]}")
    return parse_log(log.read_text())


def gate_sources(netlist):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CELL_MODELS
    return [models / "primitives.v", models / "sky130_fd_sc_hd.v", netlist]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hagro.dsm_bench")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--netlist", help="run the synthesised netlist with the kit's cell models")
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        print("dsm_bench: no run folder (set SIGNOFF_DIR or --folder)", file=sys.stderr)
        return 2

    try:
        lines = vector_lines(sequences())
        if arguments.netlist:
            results = simulate(Path(arguments.folder), lines, gate_sources(arguments.netlist),
                               ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"])
        else:
            results = simulate(Path(arguments.folder), lines, [RTL])
        failures, unknowns = judge(results, lines)
    except (BenchError, OSError) as error:
        print(f"dsm_bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
