#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import gen_droop  # noqa: E402

WORK = Path("build/guard_record")
RECORD = ROOT / "doc" / "records" / "guard_hold.txt"
CONFIG = "signoff/washold.toml"
CORNER = "ff_hot"
VDD = 3.6
SCAN_TEMP = 70
TEMPS = [37, 70]
SAMPLES = 30
LEVELS = {"0.2 V": 0.2, "VDD-0.2 V": VDD - 0.2}
MODES = {"passive": 0, "guarded": 1}
TIMES = [0.1, 0.3, 1.0, 3.0]
JOBS = 2
OPTIONS = ".option gmin=1e-18 abstol=1e-15 chgtol=1e-17 reltol=1e-5 method=gear"

HOLD_AT = 10e-6
START = HOLD_AT + 1e-6
# The run goes on past the last check time, because a measure at the very end of a
# transient of 3 s fell out of its interval.
STOP = START + TIMES[-1] + 1e-3


# DECK
def circuit():
    breakpoints = " ".join(f"{at:.9g} 0" for at in [START + time for time in [0.0] + TIMES] + [STOP])
    return "\n".join([
        "washold read-buffer offset in the netlist of the guarded hold record",
        "",
        "* Leakage of fA needs gmin far below the 1e-12 S default.",
        OPTIONS,
        ".param stored=0.2 guard=0",
        "",
        "* SUPPLY, PHASES AND INPUT",
        "VDD vdd 0 {vdd}",
        f"Vsample samp 0 PWL(0 {{vdd}} {HOLD_AT:.9g} {{vdd}} {{{HOLD_AT:.9g}+2n}} 0 {breakpoints})",
        "Rsample samp sample 1k",
        "Vguard guardsrc 0 {guard*vdd}",
        "Rguard guardsrc guard 1k",
        "Vin src 0 {stored}",
        "Rin src in 10k",
        "",
        ".include cells/washold.spice",
        "Xdut vdd 0 in sample guard out washold",
        "Cload out 0 5p",
        "",
    ])


def scan_control():
    lines = [".control", "set num_threads=1"]
    for index, level in enumerate(LEVELS.values()):
        lines += [f"alterparam stored = {level:.9g}", "reset", "op",
                  f"let offset{index} = 1000*(v(out)-v(xdut.hold))", f'echo "offset{index}_mv = $&offset{index}"']
    return "\n".join(lines + [".endc", ".end", ""])


def hold_control(stored, guard):
    end = START + TIMES[-1]
    lines = [".control", "set num_threads=1", f"alterparam stored = {stored:.9g}", f"alterparam guard = {guard}", "reset"]
    lines += gen_droop.alter_lines("xdut", "washold")
    lines += ["save v(xdut.hold) v(xdut.n2) v(out)", f"tran 1u {STOP:.9g} 0 {TIMES[0] / 100:.6g}",
              "let drift = v(xdut.hold)-v(xdut.hold)[0]",
              f"meas tran base find drift at={START:.9g}",
              f"meas tran n2low min v(xdut.n2) from={START:.9g} to={end:.9g}",
              f"meas tran offset find v(out) at={START + TIMES[0]:.9g}",
              f"meas tran level find v(xdut.hold) at={START + TIMES[0]:.9g}",
              "let offset_mv = 1000*(offset-level)", 'echo "offset_mv = $&offset_mv"',
              'echo "n2_low_v = $&n2low"']
    for index, time in enumerate(TIMES):
        lines += [f"meas tran at{index} find drift at={START + time:.9g}",
                  f"let droop{index} = 1e6*(at{index}-base)", f'echo "droop{index}_uv = $&droop{index}"']
    return "\n".join(lines + [".endc", ".end", ""])


def body(run_deck):
    """The circuit of a signoff run, its models and mismatch draw, up to its control block."""
    text = run_deck.read_text()
    found = re.search(r"(?ims)^\.control\b", text)
    if not found:
        raise RuntimeError(f"{run_deck}: no control block")
    return text[:found.start()]


# RUNS
def signoff(arguments, log):
    with open(log, "w") as stream:
        done = subprocess.run(["signoff", "sim", *arguments], cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    return done.returncode


def printed(text):
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, flags=re.M):
        try:
            found[name] = float(value)
        except ValueError:
            found[name] = float("nan")
    return found


def sample_runs(folder):
    """Seed and printed figures of every sample run below folder."""
    runs = {}
    for deck in sorted(folder.glob("**/run.sp")):
        seed = re.search(r"(?m)^\.option seed=(\d+)", deck.read_text())
        log = deck.with_name("run.log")
        if seed and log.is_file():
            runs.setdefault(int(seed[1]), []).append((deck, printed(log.read_text())))
    return runs


def ngspice(job):
    deck, environment = job
    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream,
                              stderr=subprocess.STDOUT, env=environment)
    text = log.read_text()
    errors = [line.strip() for line in text.splitlines()
              if re.search(r"error|timestep too small|aborted|failed", line, flags=re.I)]
    if done.returncode:
        errors.append(f"ngspice exited with {done.returncode}")
    return deck, printed(text), errors[:3]


def overlap(netlist):
    lines = [line for line in netlist.read_text().splitlines() if re.search(r"\bsg13_hv_pmos\b", line)]
    drawn = [line for line in lines if re.search(r"\bpre_layout\s*=\s*0\b", line)]
    if not drawn:
        return f"every one of {len(lines)} sg13_hv_pmos in the netlist on the kit's default overlap (pre_layout=1)"
    return f"{len(drawn)} of {len(lines)} sg13_hv_pmos in the netlist on pre_layout=0, the rest on the kit's default"


def pays_from(passive, guarded):
    """Hold time from which the guarded droop is the smaller, on a log-log line between check times."""
    for index, time in enumerate(TIMES):
        if guarded[index] < passive[index]:
            if index == 0:
                return time
            before = math.log(passive[index - 1] / guarded[index - 1])
            after = math.log(passive[index] / guarded[index])
            return TIMES[index - 1] * (time / TIMES[index - 1]) ** (before / (before - after))
    return math.inf


def crossover(passive, guarded):
    time = pays_from(passive, guarded)
    if time == TIMES[0]:
        return f"at or before {time:g} s"
    if math.isinf(time):
        return f"not within {TIMES[-1]:g} s"
    later = next(at for at in TIMES if at > time)
    earlier = max(at for at in TIMES if at < time)
    return f"between {earlier:g} s and {later:g} s, about {time:.2g} s on a log-log line"


def main():
    work = ROOT / WORK
    work.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "describe", "--always", "--dirty=, with changes not committed"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    failures = []

    # OFFSET SCAN IN THE RECORD'S OWN NETLIST
    # The kit draws mismatch in the order of the instances, so a seed of the offset bench
    # is another read buffer inside washold. The seeds are chosen in this netlist.
    (work / "guardrec.sp").write_text(circuit() + scan_control())
    config = (ROOT / CONFIG).read_text() + f'\n[[bench]]\nname = "guardrec"\ndeck = "{WORK}/guardrec.sp"\n'
    (work / "record.toml").write_text(config)
    scan = WORK / "scan"
    code = signoff([str(WORK / "record.toml"), "guardrec", "--corner", CORNER, "--at", f"temp={SCAN_TEMP}",
                    "--samples", str(SAMPLES), "-j", str(JOBS), "--out", str(scan)], work / "scan.log")
    if code:
        failures.append(f"offset scan: signoff sim exited with {code} (see {WORK}/scan.log)")
    scanned = {}
    for seed, runs in sample_runs(ROOT / scan).items():
        deck, figures = runs[0]
        values = [figures.get(f"offset{index}_mv", float("nan")) for index in range(len(LEVELS))]
        if all(value == value for value in values):
            scanned[seed] = (deck, values)
    if len(scanned) < SAMPLES:
        failures.append(f"offset scan: {len(scanned)} of {SAMPLES} samples printed both offsets")

    offset_bench = WORK / "offset"
    code = signoff([CONFIG, "offset", "--corner", CORNER, "--samples", str(SAMPLES), "-j", str(JOBS),
                    "--out", str(offset_bench)], work / "offset.log")
    if code:
        failures.append(f"offset bench: signoff sim exited with {code} (see {WORK}/offset.log)")
    bench_offsets = {}
    for seed, runs in sample_runs(ROOT / offset_bench).items():
        bench_offsets[seed] = max((figures.get("offset_mv", 0.0) for _, figures in runs), key=abs)

    chosen = {}
    if scanned:
        largest = {seed: max(values, key=abs) for seed, (_, values) in scanned.items()}
        chosen["positive"] = max(largest, key=largest.get)
        chosen["negative"] = min(largest, key=largest.get)

    # LONG HOLDS
    jobs, cases = [], {}
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / scan / "spice"))
    for sign, seed in chosen.items():
        deck, _ = scanned[seed]
        circuit_text = body(deck)
        for temp in TEMPS:
            text = re.sub(r"(?m)^\.temp \S+$", f".temp {temp}", circuit_text, count=1)
            for level_name, level in LEVELS.items():
                for mode, guard in MODES.items():
                    folder = work / "hold" / f"seed{seed}_{temp}c_{level:.1f}v_{mode}"
                    folder.mkdir(parents=True, exist_ok=True)
                    (folder / "cells.spice").write_text((deck.parent / "cells.spice").read_text())
                    path = folder / "run.sp"
                    path.write_text(text + hold_control(level, guard))
                    cases[path] = (sign, seed, temp, level_name, mode)
                    jobs.append((path, environment))
    results = {}
    with ThreadPoolExecutor(JOBS) as pool:
        for path, figures, errors in pool.map(ngspice, jobs):
            results[cases[path]] = (figures, errors)

    # RECORD
    netlist = next((deck.parent / "cells.spice" for deck, _ in scanned.values()), None)
    lines = [f"Generated by benches/guard_record.py (make guard-record) at commit {commit}.",
             "",
             f"Droop of HOLD after the hold edge at {CORNER} ({VDD:g} V), passive (GUARD low) and guarded (GUARD high),",
             "with the input held at the stored level. sw3 and tgref are simulated from their extracted layouts and",
             "every other block from its schematic, with signoff's models of the corner and one mismatch sample.",
             f"Settings: gmin 1e-18 S, reltol 1e-5, abstol 1e-15 A, Gear, each cap_cmim's series resistor at 1 kOhm;",
             f"{overlap(netlist) if netlist else 'no netlist was written'}.",
             "",
             f"The two samples are those of largest read-buffer offset of either sign among {SAMPLES} seeds, each",
             "measured as VOUT - HOLD while tracking at both stored levels in this netlist at "
             f"{SCAN_TEMP} C. The offset bench",
             "draws another read buffer under the same seed, because the kit draws mismatch in instance order:",
             ""]
    lines.append(f"{'seed':>5} {'sign':>9} {'VOUT-HOLD at 0.2 V':>19} {'at VDD-0.2 V':>13} {'offset bench, same seed':>24}")
    for sign, seed in chosen.items():
        values = scanned[seed][1]
        bench = bench_offsets.get(seed)
        bench_text = f"{bench:+.3f} mV" if bench is not None else "not run"
        lines.append(f"{seed:5d} {sign:>9} {values[0]:+15.3f} mV {values[1]:+10.3f} mV {bench_text:>24}")
    lines += ["", "Droop in uV, signed, with the offset and the lowest N2 of the hold. Below 0 V N2 would forward-bias "
              "its tub.", ""]
    header = f"{'seed':>5} {'temp':>5} {'stored':>10} {'mode':>8} " + "".join(f"{f'{time:g} s':>11}" for time in TIMES)
    lines.append(header + f"{'offset':>11} {'N2 low':>8}")
    summary = {}
    for (sign, seed, temp, level_name, mode), (figures, errors) in sorted(results.items(), key=lambda item: (
            item[0][1], item[0][2], item[0][3], item[0][4])):
        droops = [figures.get(f"droop{index}_uv") for index in range(len(TIMES))]
        where = f"{seed:5d} {temp:3d} C {level_name:>10} {mode:>8} "
        if errors or any(value is None or value != value for value in droops):
            reason = "; ".join(errors) or "a droop was not printed"
            lines.append(where + f"failed: {reason}")
            failures.append(f"seed {seed}, {temp} C, stored {level_name}, {mode}: {reason}")
            continue
        summary[(seed, temp, level_name, mode)] = droops
        lines.append(where + "".join(f"{value:11.1f}" for value in droops)
                     + f"{figures.get('offset_mv', float('nan')):+8.3f} mV {figures.get('n2_low_v', float('nan')):7.3f} V")

    lines += ["", "Where the guard starts to pay (the guarded droop below the passive one in magnitude):", ""]
    for temp in TEMPS:
        latest = []
        for level_name in LEVELS:
            for seed in chosen.values():
                passive = summary.get((seed, temp, level_name, "passive"))
                guarded = summary.get((seed, temp, level_name, "guarded"))
                if passive is None or guarded is None:
                    lines.append(f"- {temp} C, stored {level_name}, seed {seed}: a run failed, no comparison")
                    latest.append(math.nan)
                    continue
                passive, guarded = [abs(value) for value in passive], [abs(value) for value in guarded]
                latest.append(pays_from(passive, guarded))
                lines.append(f"- {temp} C, stored {level_name}, seed {seed}: {crossover(passive, guarded)}")
        if latest and all(time == time for time in latest):
            worst = max(latest)
            text = f"not within {TIMES[-1]:g} s" if math.isinf(worst) else (
                f"at or before {worst:g} s" if worst == TIMES[0] else f"from about {worst:.2g} s")
            lines.append(f"- {temp} C, both samples and levels: the guard pays {text}")
    if failures:
        lines += ["", "Failed:"] + [f"- {failure}" for failure in failures]
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
