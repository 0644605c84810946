#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TUBS = ROOT / "cells" / "sw3tubs.spice"
TOP = "washold"
TUB_LINE = "Xtubs N1 N2 VSS sw3tubs"

# Lines of an ngspice log that void the run; a measure that fails prints its own line.
FAILURES = [
    re.compile(r"error", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"\bmeas\w*\b.*\bfail", re.I),
    re.compile(r"no such vector", re.I),
]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)\s*$")


class BenchFailure(Exception):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchFailure(f"{', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


# Magic extracts no tub junction, so the subcircuit of the drawn top gets the
# schematic tubs at its N1 and N2 nets.
def with_tubs(text):
    lines = text.splitlines()
    starts = [n for n, line in enumerate(lines) if re.match(rf"(?i)^\.subckt\s+{TOP}\s", line)]
    ends = [n for n, line in enumerate(lines) if re.match(rf"(?i)^\.ends(\s+{TOP})?\s*$", line) and starts and n > starts[0]]
    if len(starts) != 1 or not ends:
        raise BenchFailure(f"the netlist holds {len(starts)} subcircuits {TOP}")
    body = " ".join(lines[starts[0] + 1:ends[0]]).lower()
    for net in ("n1", "n2", "vss"):
        if not re.search(rf"(?<![\w.]){net}(?![\w.])", body):
            raise BenchFailure(f"the extracted {TOP} has no net {net.upper()} for the tubs")
    lines.insert(ends[0], TUB_LINE)
    return "\n".join(lines) + "\n" + TUBS.read_text()


# The bench deck less its title, its own copy of the top and its .end. With a
# resistance, every cap_cmim of the top gets it in place of the kit's 55 mOhm,
# set at the start of the deck's control block.
def bench_body(deck, netlist, resistance):
    lines = deck.read_text().splitlines()[1:]
    kept = [line for line in lines if not re.match(rf"(?i)^\.include\s+\S*cells/{TOP}\.spice\s*$", line.strip())]
    if len(kept) != len(lines) - 1:
        raise BenchFailure(f"{deck} does not include cells/{TOP}.spice once")
    kept = [line for line in kept if line.strip().lower() != ".end"]
    if resistance:
        duts = re.findall(rf"(?im)^(x\S+)\s.*\s{TOP}\s*$", "\n".join(kept))
        caps = re.findall(r"(?im)^(x\S+)\s+\S+\s+\S+\s+cap_cmim\b", netlist)
        starts = [n for n, line in enumerate(kept) if line.strip().lower() == ".control"]
        if len(duts) != 1 or not caps or not starts:
            raise BenchFailure(f"{deck}: no single {TOP} and control block for the cap_cmim resistors")
        alters = [f"alter @r.{duts[0].lower()}.{cap.lower()}.r1[resistance]={resistance}" for cap in caps]
        kept[starts[0] + 1:starts[0] + 1] = alters
    return "\n".join(kept)


def run(setting, deck, resistance=None):
    folder = Path(setting["SIGNOFF_DIR"])
    netlist = folder / f"{TOP}_tubs.spice"
    text = with_tubs(Path(setting["SIGNOFF_NETLIST"]).read_text())
    netlist.write_text(text)
    path = folder / f"{deck.stem}.sp"
    path.write_text("\n".join([
        f"{deck.stem} on the extracted {TOP} with the tubs of sw3",
        f'.include "{setting["SIGNOFF_HEADER"]}"',
        f'.include "{netlist}"',
        f".param vdd={float(setting['SIGNOFF_VDD'])}",
        bench_body(deck, text, resistance),
        ".end",
        ""]))
    log = path.with_suffix(".log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text()
    for line in text.splitlines():
        if any(failure.search(line) for failure in FAILURES):
            raise BenchFailure(f"{log.name}: {line.strip()}")
    if result.returncode != 0:
        raise BenchFailure(f"{log.name}: ngspice exited with {result.returncode}")
    # Only the figures that the deck echoes; ngspice's own measure lines stay in the log.
    echoed = set(re.findall(r'(?im)^\s*echo\s+"(\w+) = ', path.read_text()))
    figures = [match.group(1, 2) for match in map(FIGURE.match, text.splitlines()) if match and match[1] in echoed]
    if not echoed or {name for name, _ in figures} != echoed:
        raise BenchFailure(f"{log.name}: missing figures {' '.join(sorted(echoed - {name for name, _ in figures}))}")
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 4) or len(sys.argv) == 4 and sys.argv[2] != "--cmim-resistance":
        sys.exit("usage: with_tubs.py DECK [--cmim-resistance VALUE]")
    try:
        run(environment(), ROOT / sys.argv[1], sys.argv[3] if len(sys.argv) == 4 else None)
    except (BenchFailure, OSError) as error:
        sys.exit(f"with_tubs: {error}")
