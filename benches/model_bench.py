#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BODIES = ROOT / "benches" / "model"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import gen_droop  # noqa: E402

# GRIDS
NODE_MARGIN = 0.3
NODE_STEP = 0.05
DV_INNER = [0.0] + [sign * step for step in (1e-3, 3e-3, 10e-3, 30e-3, 0.1, 0.2, 0.3, 0.5, 1.0) for sign in (1, -1)]
CHARGE_STEP = 0.1
HOLD_TIME = 100e-3
CHECKS = ("_10ms", "_30ms")                 # check times of the droop deck
CURVE_TIMES = np.logspace(-4, 0, 41)
REL_FLOOR = 10e-6                           # least transistor droop that rel_err judges
GUARD_SIGMAS = 3                            # guarded droop at this many offset sigmas, either sign
GUARD_TIMES = {"100ms": 100e-3, "1s": 1.0}

# The stage ladder of sw3: gate nets, input node and output node of each stage.
SW3_STAGES = {1: ({"P1", "P1B"}, "WIN", "N1"), 2: ({"P2", "P2B"}, "N1", "N2"), 3: ({"P3", "P3B"}, "N2", "HOLD")}
TG_STAGE = ({"P3", "P3B"}, "WIN", "HOLD")
RAILS = {"VDD", "VSS"}
MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos"}

# Lines of an ngspice log that void the run. A measure that fails prints its own line. An
# operating point found by the transient fallback has not settled to fA, so it voids the run too.
FAILURES = [
    re.compile(r"transient op started", re.I),
    re.compile(r"error", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"\bmeas\w*\b.*\bfail", re.I),
    re.compile(r"out of interval", re.I),
]


class BenchFailure(Exception):
    pass


class NoJudgedPoint(BenchFailure):
    pass


# ENVIRONMENT
def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchFailure(f"{', '.join(missing)} not set")
    setting = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(setting[name]).is_file():
            raise BenchFailure(f"{name}: no file {setting[name]}")
    try:
        setting["vdd"] = float(setting["SIGNOFF_VDD"])
        setting["temp"] = float(setting["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchFailure("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    setting["dir"] = Path(setting["SIGNOFF_DIR"])
    return setting


# NETLIST
def subcircuit(text, name):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body = None
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            body = []
        elif body is not None and keyword.startswith(".ends"):
            return body
        elif body is not None and not keyword.startswith("*"):
            body.append(fields)
    raise BenchFailure(f"no subcircuit {name} in the netlist")


def cmim_instances(body):
    names = [fields[0].lower() for fields in body if "cap_cmim" in (field.lower() for field in fields[1:4])]
    if not names:
        raise BenchFailure("no cap_cmim in the subcircuit")
    return names


def mos_devices(body):
    devices = []
    for fields in body:
        if len(fields) > 5 and fields[0].lower().startswith("x") and fields[5].lower() in MOS_MODELS:
            drain, gate, source, bulk = (net.upper() for net in fields[1:5])
            devices.append({"name": fields[0].lower(), "drain": drain, "gate": gate, "source": source,
                            "bulk": bulk, "model": fields[5], "params": fields[6:]})
    return devices


def stage_devices(devices, stage):
    gates, input_node, output_node = stage
    switches, dummies = [], []
    for device in devices:
        if device["gate"] not in gates:
            continue
        ends = {device["drain"], device["source"]}
        if ends == {output_node}:
            dummies.append(device)
        elif ends == {input_node, output_node}:
            switches.append(device)
        else:
            raise BenchFailure(f"{device['name']} on {device['gate']} has terminals {' '.join(sorted(ends))}")
    if len(switches) != 2 or len(dummies) != 2:
        raise BenchFailure(f"stage on {' '.join(sorted(gates))}: {len(switches)} switches and {len(dummies)} dummies, "
                           "expected two of each")
    return switches, dummies


# DECKS
def node_grid(vdd):
    count = int(round((vdd + 2 * NODE_MARGIN) / NODE_STEP))
    return [round(-NODE_MARGIN + NODE_STEP * index, 6) for index in range(count + 1)]


def level_grid(vdd, step):
    count = int(np.floor(vdd / step + 1e-9))
    levels = [round(step * index, 6) for index in range(count + 1)]
    if vdd - levels[-1] > 1e-9:
        levels.append(vdd)
    return levels


def fill(body, parts):
    lines = []
    for line in body.splitlines():
        marker = re.fullmatch(r"%(\w+)%", line.strip())
        if marker:
            if marker.group(1) not in parts:
                raise BenchFailure(f"no lines for {line.strip()}")
            lines += parts[marker.group(1)]
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def alters(instance, cmims):
    # Raise each cap_cmim's 55 mOhm for the DC runs. Its 18 S turns round-off on a 3 V node into fA.
    return [f"alter @r.{instance}.{name}.r1[resistance]=1e9" for name in cmims]


def sweeps(prefix, grid, dvs, columns, keep=lambda node, dv: True):
    # Each sweep starts at the node nearest mid-range and runs out to both ends. A first
    # point at -0.3 V, with the junctions forward, does not converge at gmin 1e-18 S.
    lines, expected = [], {}
    for index, dv in enumerate(dvs):
        nodes = [node for node in grid if keep(node, dv)]
        if not nodes:
            continue
        middle = len(nodes) // 2
        if dv is not None:
            lines.append(f"alter vdv dc={dv:.9g}")
        halves = []
        for half, end, step in (("up", nodes[-1], NODE_STEP), ("down", nodes[0], -NODE_STEP)):
            name = f"{prefix}_{index:02d}_{half}.raw"
            halves.append(name)
            lines += [f"dc vnode {nodes[middle]:.9g} {end:.9g} {step:.9g}", f"wrdata {name} {columns}"]
        expected[tuple(halves)] = (dv, nodes)
    return lines, expected


def read_sweep(folder, halves, columns, nodes, node_vector):
    up, down = (read_raw(folder / name, columns) for name in halves)
    table = {name: np.concatenate((down[name][:0:-1], up[name])) for name in up}
    if len(table[node_vector]) != len(nodes) or np.max(np.abs(table[node_vector] - nodes)) > 1e-6:
        raise BenchFailure(f"{halves[0]}: the sweep does not cover {nodes[0]:g} V to {nodes[-1]:g} V")
    return table


def write_deck(setting, name, title, body):
    lines = [title, f'.include "{setting["SIGNOFF_HEADER"]}"', f'.include "{setting["SIGNOFF_NETLIST"]}"']
    path = setting["dir"] / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n" + body)
    return path


def check_log(text, source):
    for line in text.splitlines():
        for failure in FAILURES:
            if failure.search(line):
                raise BenchFailure(f"{source}: {line.strip()}")


def run_deck(setting, deck):
    log = deck.with_suffix(".log")
    try:
        with open(log, "w") as stream:
            result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", str(deck)], cwd=setting["dir"], stdout=stream,
                                    stderr=subprocess.STDOUT)
    except OSError as error:
        raise BenchFailure(f"{deck.name}: {error}") from None
    text = log.read_text()
    check_log(text, log.name)
    if result.returncode != 0:
        raise BenchFailure(f"{log.name}: ngspice exited with {result.returncode}")
    if not text.strip():
        raise BenchFailure(f"{log.name}: empty")
    return text


def read_raw(path, columns=None):
    if not path.is_file():
        raise BenchFailure(f"{path.name}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchFailure(f"{path.name}: empty")
    header = [name.lower() for name in lines[0]]
    if columns is not None and header[1:] != [name.lower() for name in columns]:
        raise BenchFailure(f"{path.name}: columns {' '.join(header)}")
    try:
        values = np.array([[float(field) for field in row] for row in lines[1:]])
    except ValueError:
        raise BenchFailure(f"{path.name}: a row that is not numbers") from None
    if values.shape[1] != len(header) or not np.all(np.isfinite(values)):
        raise BenchFailure(f"{path.name}: ragged or non-finite rows")
    return dict(zip(header, values.T))


def write_table(path, columns, rows):
    if not rows:
        raise BenchFailure(f"{path.name}: no rows")
    text = [" ".join(columns)]
    for row in rows:
        text.append(" ".join(value if isinstance(value, str) else f"{value:.10e}" for value in row))
    path.write_text("\n".join(text) + "\n")


# BLOCK TABLES
def dc_table(setting, name, title, instance, cmims, dvs, node_vector, input_vector=None, keep=lambda n, d: True):
    columns = f"{node_vector} i(vnode)" + (f" {input_vector}" if input_vector else "")
    sweep_lines, expected = sweeps(name, node_grid(setting["vdd"]), dvs, columns, keep)
    body = fill((BODIES / f"{name}.sp").read_text(), {"alters": alters(instance, cmims), "sweeps": sweep_lines})
    run_deck(setting, write_deck(setting, name, title, body))
    rows = []
    for halves, (dv, nodes) in expected.items():
        table = read_sweep(setting["dir"], halves, columns.split(), nodes, node_vector)
        if input_vector:
            offset = table[input_vector] - table[node_vector]
            if np.max(np.abs(offset - dv)) > 1e-9:
                raise BenchFailure(f"{halves[0]}: input offset is not {dv:g} V")
        for vnode, current in zip(table[node_vector], table["i(vnode)"]):
            rows.append((vnode, dv, current))
    write_table(setting["dir"] / f"{name}.txt", ["vnode", "dv", "current"], rows)


def leakage_tables(setting, sw3_cmims, tg_cmims):
    vdd = setting["vdd"]
    # Past 1 V the off device of stage 1 or the TG sees its VGS shrink as WIN nears a rail,
    # and its current grows by decades in a few hundred mV. These columns are 0.1 V apart
    # up to VDD, so no point of the hold-phase range lies far from one.
    steps = [round(0.1 * count, 6) for count in range(11, int(vdd * 10 + 1e-6) + 1)]
    if vdd - steps[-1] > 1e-6:
        steps.append(vdd)
    outer = DV_INNER + [sign * step for step in steps for sign in (1, -1)]

    def inside(node, dv):
        return -1e-9 <= node + dv <= vdd + 1e-9

    dc_table(setting, "stage1", "stage 1 of sw3 in hold, current into N1", "xsw", sw3_cmims, outer,
             "v(n1)", "v(win)", inside)
    dc_table(setting, "stage2", "stage 2 of sw3 in hold, current into N2", "xsw", sw3_cmims, DV_INNER,
             "v(n2)", "v(n1)")
    dc_table(setting, "stage3", "stage 3 of sw3 in hold, current into HOLD", "xsw", sw3_cmims, DV_INNER,
             "v(hold)", "v(n2)")
    dc_table(setting, "tg", "tgref in hold, current into HOLD", "xsw", tg_cmims, outer,
             "v(hold)", "v(win)", inside)

    # tub junctions
    columns = ["v(n1)", "i(vnode)", "i(vn2)"]
    sweep_lines, expected = sweeps("tubs", node_grid(vdd), [None], " ".join(columns))
    body = fill((BODIES / "tubs.sp").read_text(), {"sweeps": sweep_lines})
    run_deck(setting, write_deck(setting, "tubs", "sw3 tub junctions, current into N1 and N2", body))
    (halves, (_, nodes)), = expected.items()
    table = read_sweep(setting["dir"], halves, columns, nodes, "v(n1)")
    write_table(setting["dir"] / "tubs.txt", ["vnode", "tub1", "tub2"],
                list(zip(table["v(n1)"], table["i(vnode)"], table["i(vn2)"])))

    # read buffer input
    columns = ["v(hold)", "i(vnode)"]
    levels = [level for level in node_grid(vdd) if -1e-9 <= level <= vdd + 1e-9]
    sweep_lines, expected = sweeps("rbuf", levels, [None], " ".join(columns))
    small_signal = []
    for index, level in enumerate(levels):
        small_signal += [f"alter vnode dc={level:.9g}", "ac lin 1 1k 1k", "let capacitance = -imag(i(vnode))/(2*pi*1k)",
                         f"wrdata rbuf_ac_{index:02d}.raw capacitance"]
    body = fill((BODIES / "rbuf.sp").read_text(), {"sweeps": sweep_lines, "small_signal": small_signal})
    run_deck(setting, write_deck(setting, "rbuf", "read buffer input current and capacitance, bias running", body))
    (halves, (_, nodes)), = expected.items()
    table = read_sweep(setting["dir"], halves, columns, nodes, "v(hold)")
    capacitance = [read_raw(setting["dir"] / f"rbuf_ac_{index:02d}.raw", ["capacitance"])["capacitance"][0]
                   for index in range(len(levels))]
    write_table(setting["dir"] / "rbuf.txt", ["vnode", "current", "capacitance"],
                list(zip(table["v(hold)"], table["i(vnode)"], capacitance)))


def capacitance_tables(setting):
    for name, nodes, title in (("caps_sw3", ["WIN", "N1", "N2", "HOLD"], "sw3 and its tubs in hold, capacitance matrix"),
                               ("caps_tg", ["WIN", "HOLD"], "tgref in hold, capacitance matrix")):
        run_deck(setting, write_deck(setting, name, title, (BODIES / f"{name}.sp").read_text()))
        rows = []
        for driven in nodes:
            table = read_raw(setting["dir"] / f"{name}_{driven.lower()}.raw", [node.lower() for node in nodes])
            for node in nodes:
                rows.append((node, driven, float(table[node.lower()][0])))
        write_table(setting["dir"] / f"{name}.txt", ["node", "other", "capacitance"], rows)


def charge_deck(setting, name, title, stages, levels):
    lines, writes, files = [], [], []
    for index, level in enumerate(levels):
        lines.append(f"Vtub{index} tub{index} 0 {level:.9g}")
        vectors = []
        for devices in stages.values():
            for device in devices[0] + devices[1]:
                tag = f"{index}_{device['name']}"
                bulk = device["bulk"] if device["bulk"] in RAILS else f"tub{index}"
                lines += [f"Vq{tag} sd{tag} 0 {level:.9g}",
                          f"Xq{tag} sd{tag} {device['gate']} sd{tag} {bulk} {device['model']} {' '.join(device['params'])}"]
                vectors.append(f"i(vq{tag})")
        files.append(f"{name}_{index:02d}.raw")
        writes.append(f"wrdata {files[-1]} {' '.join(vectors)}")
    body = fill((BODIES / f"{name}.sp").read_text(), {"devices": lines, "write": writes})
    run_deck(setting, write_deck(setting, name, title, body))

    # Charge into the output node: half of what a switch releases, all of a dummy's.
    rows = []
    for index, (level, raw) in enumerate(zip(levels, files)):
        table = read_raw(setting["dir"] / raw)
        time = table["time"]
        if time[-1] < 50e-9:
            raise BenchFailure(f"{raw}: ends at {time[-1]:g} s")
        for stage, (switches, dummies) in stages.items():
            switch = sum(np.trapezoid(table[f"i(vq{index}_{device['name']})"], time) for device in switches)
            dummy = sum(np.trapezoid(table[f"i(vq{index}_{device['name']})"], time) for device in dummies)
            rows.append((stage, level, 0.5 * switch, dummy))
    return rows


def charge_tables(setting, sw3_devices, tg_devices):
    levels = level_grid(setting["vdd"], CHARGE_STEP)
    stages = {stage: stage_devices(sw3_devices, ports) for stage, ports in SW3_STAGES.items()}
    rows = charge_deck(setting, "charge", "sw3 opening charge of each stage's switch and dummies", stages, levels)
    write_table(setting["dir"] / "charge.txt", ["stage", "vnode", "switch", "dummy"],
                [(f"{stage:d}", level, switch, dummy) for stage, level, switch, dummy in rows])
    rows = charge_deck(setting, "tg_charge", "tgref opening charge of its switch and dummies",
                       {0: stage_devices(tg_devices, TG_STAGE)}, levels)
    write_table(setting["dir"] / "tg_charge.txt", ["vnode", "switch", "dummy"],
                [(level, switch, dummy) for _, level, switch, dummy in rows])


def noise_table(setting):
    run_deck(setting, write_deck(setting, "noise", "read path output noise density, switch in hold",
                                 (BODIES / "noise.sp").read_text()))
    table = read_raw(setting["dir"] / "noise.raw", ["onoise_spectrum"])
    write_table(setting["dir"] / "noise.txt", ["frequency", "density"],
                list(zip(table["frequency"], table["onoise_spectrum"])))


# TRANSISTOR DROOP
def droop_points(setting):
    lines = (ROOT / "benches" / "droop.sp").read_text().splitlines()[1:]
    body = []
    for line in lines:
        found = re.fullmatch(r"\.include\s+(\S+)\s*", line, flags=re.I)
        if found and not Path(found.group(1)).is_absolute():
            line = f'.include "{ROOT / found.group(1)}"'
        body.append(line)
    deck = write_deck(setting, "droop", "washold and tghold droop on the stored and hold-phase grid", "\n".join(body) + "\n")
    return parse_droop(run_deck(setting, deck))


def parse_droop(text):
    found = {}
    for name, value in re.findall(r"^((?:droop|tg)_mv_\w+) = (\S+)\s*$", text, flags=re.M):
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchFailure(f"droop.log: {name} = {value}") from None
        if not np.isfinite(found[name]):
            raise BenchFailure(f"droop.log: {name} = {value}")
    points = {}
    for stored, _ in gen_droop.LEVELS:
        for held, _ in gen_droop.LEVELS:
            for kind, label in ((3, "droop_mv"), (1, "tg_mv")):
                for suffix in ("", *CHECKS):
                    name = f"{label}_{stored}_{held}{suffix}"
                    if name not in found:
                        raise BenchFailure(f"droop.log: no {name}")
                    points[(kind, stored, held, suffix)] = 1e-3 * found[name]
    return points


# MODEL FIGURES
def relative_errors(predicted, measured, floor=REL_FLOOR):
    """|model - transistors| / |transistors| at each point where the transistors droop by more than floor."""
    if set(predicted) != set(measured):
        raise BenchFailure(f"model and transistor points differ: {sorted(set(predicted) ^ set(measured), key=str)}")
    errors = {}
    for point, transistor in measured.items():
        model = predicted[point]
        if not (np.isfinite(model) and np.isfinite(transistor)):
            raise BenchFailure(f"droop at {point} is not finite")
        if abs(transistor) > floor:
            errors[point] = abs(model - transistor) / abs(transistor)
    if not errors:
        raise NoJudgedPoint(f"no grid point droops by more than {1e6 * floor:g} uV")
    return errors


def figures(setting, points):
    import washold_model as model

    try:
        blocks = model.load_blocks(setting["dir"])
    except model.BenchOutputError as error:
        raise BenchFailure(str(error)) from None

    vdd = setting["vdd"]
    volts = {name: 0.2 + share * (vdd - 0.4) for name, share in gen_droop.LEVELS}
    grid = [(stored, held) for stored in volts for held in volts]

    droop = {}
    for k in (1, 2, 3, 4):
        for stored, held in grid:
            droop[(k, stored, held)] = float(model.droop(blocks, k, volts[stored], volts[held], [HOLD_TIME])[0])

    result = {}
    agreement = []
    for k in (3, 1):
        measured = {point: points[(k, *point, "")] for point in grid}
        predicted = {point: droop[(k, *point)] for point in grid}
        agreement.append(model.agreement(predicted, measured))
        if k == 3:
            # At 37 C every point can lie under the floor. rel_err is then left out, so a row
            # that judges it fails for a missing figure while the rest of the bench still serves.
            try:
                errors = relative_errors(predicted, measured)
            except NoJudgedPoint as reason:
                result["rel_points"], result["rel_missing"] = [], str(reason)
            else:
                result["rel_points"] = [(point, predicted[point], measured[point], error)
                                        for point, error in errors.items()]
                result["rel_err"] = max(error for *_, error in result["rel_points"])
        result[f"transistor_k{k}_mv"] = 1e3 * max(abs(value) for value in measured.values())
        result[f"model_k{k}_mv"] = 1e3 * max(abs(value) for value in predicted.values())
    result["agreement"] = max(agreement)
    for k in (2, 4):
        result[f"model_k{k}_mv"] = 1e3 * max(abs(droop[(k, *point)]) for point in grid)
    for k in (2, 3, 4):
        result[f"improvement_k{k}"] = float(model.improvement(blocks, k, list(volts.values()), HOLD_TIME))

    stored_range = [level for level in level_grid(vdd, CHARGE_STEP) if 0.2 - 1e-9 <= level <= vdd - 0.2 + 1e-9]
    result["pedestal_mv"] = 1e3 * max(abs(model.pedestal(blocks, level).hold) for level in stored_range)
    result["ktc_uv"] = 1e6 * model.ktc_rms(blocks, setting["temp"])
    result["read_noise_uv"] = 1e6 * model.read_noise_rms(blocks)

    # CURVES AND POINTS FOR THE DATASHEET
    columns = [CURVE_TIMES]
    for k in (1, 2, 3, 4):
        stored, held = max(grid, key=lambda point: abs(droop[(k, *point)]))
        columns.append(model.droop(blocks, k, volts[stored], volts[held], CURVE_TIMES))
    write_table(setting["dir"] / "droop_curves.txt", ["time_s", "droop_k1_v", "droop_k2_v", "droop_k3_v", "droop_k4_v"],
                list(zip(*columns)))
    rows = []
    for stored, held in grid:
        rows.append((volts[stored], volts[held], points[(3, stored, held, "")], droop[(3, stored, held)],
                     points[(1, stored, held, "")], droop[(1, stored, held)],
                     *(points[(k, stored, held, suffix)] for k in (3, 1) for suffix in CHECKS)))
    write_table(setting["dir"] / "points.txt",
                ["stored_v", "held_v", "transistor_k3_v", "model_k3_v", "transistor_k1_v", "model_k1_v",
                 "transistor_k3_10ms_v", "transistor_k3_30ms_v", "transistor_k1_10ms_v", "transistor_k1_30ms_v"], rows)
    return result


def guarded_figures(setting):
    import washold_model as model

    try:
        blocks = model.load_blocks(setting["dir"])
    except model.BenchOutputError as error:
        raise BenchFailure(str(error)) from None
    vdd = setting["vdd"]
    stored_range = [level for level in level_grid(vdd, CHARGE_STEP) if 0.2 - 1e-9 <= level <= vdd - 0.2 + 1e-9]
    offset = GUARD_SIGMAS * model.READ_OFFSET_SIGMA
    times = list(GUARD_TIMES.values())
    worst = np.zeros(len(times))
    for stored in stored_range:
        for held in (0.2, vdd - 0.2):
            for vos in (offset, -offset):
                worst = np.maximum(worst, np.abs(model.guarded_droop(blocks, stored, vos, times, held)))
    return {f"guard_{name}_uv": 1e6 * float(value) for name, value in zip(GUARD_TIMES, worst)}


ORDER = ["agreement", "transistor_k3_mv", "model_k3_mv", "transistor_k1_mv", "model_k1_mv", "model_k2_mv",
         "model_k4_mv", "improvement_k2", "improvement_k3", "improvement_k4", "pedestal_mv", "ktc_uv", "read_noise_uv"]


def main():
    try:
        setting = environment()
        text = Path(setting["SIGNOFF_NETLIST"]).read_text()
        sw3, tgref = subcircuit(text, "sw3"), subcircuit(text, "tgref")
        leakage_tables(setting, cmim_instances(sw3), cmim_instances(tgref))
        capacitance_tables(setting)
        charge_tables(setting, mos_devices(sw3), mos_devices(tgref))
        noise_table(setting)
        points = droop_points(setting)
        result = figures(setting, points)
        result.update(guarded_figures(setting))
    except BenchFailure as failure:
        print(f"model bench: {failure}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"model bench: {type(error).__name__}: {error}".splitlines()[0], file=sys.stderr)
        return 1
    for name in ORDER + [f"guard_{name}_uv" for name in GUARD_TIMES]:
        if not np.isfinite(result[name]):
            print(f"model bench: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {result[name]:.6g}")

    # k = 3 relative error, point by point
    for (stored, held), predicted, measured, error in result["rel_points"]:
        print(f"rel_err at stored {stored}, held {held}: model {1e6 * predicted:.4g} uV, "
              f"transistors {1e6 * measured:.4g} uV, error {error:.4f}")
    if "rel_err" in result:
        print(f"rel_err = {result['rel_err']:.6g}")
    else:
        print(f"rel_err not judged: {result['rel_missing']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
