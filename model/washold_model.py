from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.integrate import solve_ivp

BOLTZMANN = 1.380649e-23
RTOL = 1e-8
ATOL = 2e-9                     # volts, on the deviation of each node from its start
DV_SCALE = 10e-3                # asinh(dv / DV_SCALE) is linear through the 1 mV and 3 mV columns
NOISE_BAND = (0.5, 1e3)
READ_OFFSET_SIGMA = 1.25e-3     # volts, the offset_sigma row (30 samples at tt, schematic, CI run of 11f89af)
TEXT_COLUMNS = {"node", "other"}
STAGE_COLUMNS = ("vnode", "dv", "current")


class BenchOutputError(Exception):
    pass


# TABLES
def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise BenchOutputError(f"{path}: missing")
    lines = path.read_text().splitlines()
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise BenchOutputError(f"{path}: empty")
    number, header = numbered[0]
    if header != list(columns):
        raise BenchOutputError(f"{path}, line {number}: header {' '.join(header)!r}, expected {' '.join(columns)!r}")
    if len(numbered) == 1:
        raise BenchOutputError(f"{path}: header only, no rows")

    values = {name: [] for name in columns}
    for number, fields in numbered[1:]:
        if len(fields) != len(columns):
            raise BenchOutputError(f"{path}, line {number}: {len(fields)} fields, expected {len(columns)}")
        for name, field in zip(columns, fields):
            if name in TEXT_COLUMNS:
                values[name].append(field)
                continue
            try:
                value = float(field)
            except ValueError:
                raise BenchOutputError(f"{path}, line {number}: {name} {field!r} is not a number") from None
            if not np.isfinite(value):
                raise BenchOutputError(f"{path}, line {number}: {name} is {field}")
            values[name].append(value)
    return {name: np.array(column, dtype=str if name in TEXT_COLUMNS else float) for name, column in values.items()}


def _check_steps(source, grid):
    # A missing row of an even grid shows as a step of twice the usual one.
    steps = np.diff(grid)
    if len(steps) and steps.max() > 1.5 * np.median(steps):
        at = grid[np.argmax(steps)]
        raise BenchOutputError(f"{source}: hole in the vnode grid after {at:.4g} V")


# MONOTONE CUBIC
def _slopes(x, y):
    """Fritsch-Carlson slopes at the knots, as scipy's PchipInterpolator takes them."""
    if len(x) == 2:
        secant = (y[1] - y[0]) / (x[1] - x[0])
        return np.array([secant, secant])
    h = np.diff(x)
    secant = np.diff(y) / h
    slope = np.zeros_like(y)
    left, right = secant[:-1], secant[1:]
    w1 = 2 * h[1:] + h[:-1]
    w2 = h[1:] + 2 * h[:-1]
    same = (np.sign(left) * np.sign(right)) > 0
    with np.errstate(divide="ignore", invalid="ignore"):
        harmonic = (w1 + w2) / (w1 / left + w2 / right)
    slope[1:-1] = np.where(same, harmonic, 0.0)
    slope[0] = _end_slope(h[0], h[1], secant[0], secant[1])
    slope[-1] = _end_slope(h[-1], h[-2], secant[-1], secant[-2])
    return slope


def _end_slope(h0, h1, m0, m1):
    slope = ((2 * h0 + h1) * m0 - h0 * m1) / (h0 + h1)
    if np.sign(slope) != np.sign(m0):
        return 0.0
    if np.sign(m0) != np.sign(m1) and abs(slope) > abs(3 * m0):
        return 3 * m0
    return slope


def _hermite(x0, x1, y0, y1, m0, m1, x):
    h = x1 - x0
    t = np.divide(x - x0, h, out=np.zeros_like(np.asarray(x, dtype=float)), where=h > 0)
    return ((2 * t**3 - 3 * t**2 + 1) * y0 + (t**3 - 2 * t**2 + t) * h * m0
            + (-2 * t**3 + 3 * t**2) * y1 + (t**3 - t**2) * h * m1)


def _cubic(x, y, slope, at):
    at = np.clip(at, x[0], x[-1])
    i = np.clip(np.searchsorted(x, at, side="right") - 1, 0, max(len(x) - 2, 0))
    j = np.minimum(i + 1, len(x) - 1)
    return _hermite(x[i], x[j], y[i], y[j], slope[i], slope[j], at)


# CURRENT TABLES
class Curve:
    """A quantity against vnode, clamped to the end rows outside the table."""

    def __init__(self, source, vnode, value):
        order = np.argsort(vnode)
        self.source = source
        self.vnode = np.asarray(vnode, dtype=float)[order]
        self.value = np.asarray(value, dtype=float)[order]
        if len(self.vnode) < 2:
            raise BenchOutputError(f"{source}: fewer than two rows")
        if np.any(np.diff(self.vnode) <= 0):
            raise BenchOutputError(f"{source}: vnode {self.vnode[np.argmin(np.diff(self.vnode))]:.4g} V appears twice")
        _check_steps(source, self.vnode)
        self.slope = _slopes(self.vnode, self.value)

    def __call__(self, vnode):
        return float(_cubic(self.vnode, self.value, self.slope, vnode))


class Surface:
    """A stage current against vnode and dv, one column of the table for each dv."""

    def __init__(self, source, vnode, dv, current, input_limited=False):
        vnode = np.round(np.asarray(vnode, dtype=float), 9)
        dv = np.round(np.asarray(dv, dtype=float), 9)
        current = np.asarray(current, dtype=float)
        self.source = source

        # Where the input node sits on a rail, the off device of that side has VGS = 0, a
        # regime that the hold-phase input (0.2 V to VDD-0.2 V) never reaches. At ss_cold the
        # TG's current into HOLD was -3.7 fA there, against +7.8 fA with WIN 50 mV higher.
        # Such a row would be blended into points 0.2 V from the rail, so it is dropped and
        # filled as a missing one.
        if input_limited:
            level = vnode + dv
            inside = (level > level.min() + 1e-6) & (level < level.max() - 1e-6)
            vnode, dv, current = vnode[inside], dv[inside], current[inside]
        self.dv = np.unique(dv)
        if len(self.dv) < 2:
            raise BenchOutputError(f"{source}: a single dv column")
        self.coordinate = np.arcsinh(self.dv / DV_SCALE)

        # common vnode grid, each column a run of it
        grid = np.unique(vnode)
        if len(grid) < 2:
            raise BenchOutputError(f"{source}: a single vnode row")
        _check_steps(source, grid)
        self.vnode = grid
        self.value = np.full((len(grid), len(self.dv)), np.nan)
        for column, step in enumerate(self.dv):
            rows = dv == step
            index = np.searchsorted(grid, vnode[rows])
            if len(np.unique(index)) != len(index):
                raise BenchOutputError(f"{source}: a vnode appears twice in the dv = {step:g} V column")
            if index.max() - index.min() != len(index) - 1:
                missing = sorted(set(range(index.min(), index.max() + 1)) - set(index))
                raise BenchOutputError(f"{source}: hole in the dv = {step:g} V column at vnode {grid[missing[0]]:.4g} V")
            self.value[index, column] = current[rows]

        # Stage 1 and the TG have no rows where WIN would leave the rails. Such a row takes
        # the current of the nearest column in dv that has it, which clamps dv there and
        # keeps the surface continuous, so the integrator never meets a step. The far end
        # row of such a column would be another bias point altogether (the TG's NMOS at
        # VGS = 0 in place of -0.2 V).
        held = ~np.isnan(self.value)
        for row in range(len(grid)):
            having = np.flatnonzero(held[row])
            for column in np.flatnonzero(~held[row]):
                nearest = having[np.argmin(np.abs(self.coordinate[having] - self.coordinate[column]))]
                self.value[row, column] = self.value[row, nearest]
        self.slope = np.column_stack([_slopes(grid, column) for column in self.value.T])

    def __call__(self, vnode, dv):
        # Beyond the vnode grid the current is that of the end row.
        along = _cubic(self.vnode, self.value, self.slope, vnode)
        return float(_cubic(self.coordinate, along, _slopes(self.coordinate, along), np.arcsinh(dv / DV_SCALE)))


def _surface(folder, name, input_limited=False):
    path = Path(folder) / name
    table = read_table(path, STAGE_COLUMNS)
    return Surface(str(path), table["vnode"], table["dv"], table["current"], input_limited)


# CAPACITANCE
class Maxwell:
    """Maxwell capacitance matrix: a node's total on the diagonal, minus each coupling off it."""

    def __init__(self, source, nodes, matrix):
        self.source = source
        self.nodes = list(nodes)
        self.matrix = np.asarray(matrix, dtype=float)

    @classmethod
    def from_table(cls, source, node, other, capacitance, nodes):
        index = {name: number for number, name in enumerate(nodes)}
        matrix = np.full((len(nodes), len(nodes)), np.nan)
        for a, b, value in zip(node, other, capacitance):
            a, b = a.upper(), b.upper()
            if a not in index or b not in index:
                raise BenchOutputError(f"{source}: node {a if a not in index else b} is not one of {' '.join(nodes)}")
            row, column = index[a], index[b]
            if not np.isnan(matrix[row, column]):
                raise BenchOutputError(f"{source}: {a} {b} appears twice")
            matrix[row, column] = value

        # Either half of the matrix can be given. Where both are, we take their mean, and
        # halves more than 10 % apart are taken for a broken extraction.
        mirror = matrix.T
        both = ~np.isnan(matrix) & ~np.isnan(mirror)
        apart = np.abs(matrix - mirror) > 0.1 * np.maximum(np.abs(matrix), np.abs(mirror))
        if np.any(both & apart):
            row, column = np.argwhere(both & apart)[0]
            raise BenchOutputError(f"{source}: {nodes[row]} {nodes[column]} and {nodes[column]} {nodes[row]} differ by over 10 %")
        matrix = np.where(np.isnan(matrix), mirror, np.where(np.isnan(mirror), matrix, (matrix + mirror) / 2))
        if np.isnan(matrix).any():
            row, column = np.argwhere(np.isnan(matrix))[0]
            raise BenchOutputError(f"{source}: no entry for {nodes[row]} {nodes[column]}")
        if np.any(np.diag(matrix) <= 0):
            raise BenchOutputError(f"{source}: a node total is not positive")
        return cls(source, nodes, matrix)

    def entry(self, a, b):
        return self.matrix[self.nodes.index(a), self.nodes.index(b)]

    def total(self, node):
        return self.entry(node, node)

    def coupling(self, a, b):
        return -self.entry(a, b)

    def ground(self, node):
        """Capacitance to everything outside the matrix (the rails and the substrate)."""
        return self.matrix[self.nodes.index(node)].sum()


def _maxwell(folder, name, nodes):
    path = Path(folder) / name
    table = read_table(path, ("node", "other", "capacitance"))
    return Maxwell.from_table(str(path), table["node"], table["other"], table["capacitance"], nodes)


# BLOCKS
@dataclass
class Charge:
    """Charge that a stage's opening edge leaves on its output node, against the stored level."""
    switch: Curve
    dummy: Curve

    def __call__(self, stored):
        return self.switch(stored) + self.dummy(stored)


@dataclass
class Blocks:
    stage1: Surface
    stage2: Surface
    stage3: Surface
    tg: Surface
    tub1: Curve
    tub2: Curve
    rbuf: Curve
    caps_sw3: Maxwell
    caps_tg: Maxwell
    charge: dict = None          # stage number to Charge
    tg_charge: Charge = None
    noise: tuple = None          # frequency (Hz), density (V/sqrt(Hz))
    rbuf_capacitance: Curve = None   # read buffer's input on HOLD


def load_blocks(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise BenchOutputError(f"{folder}: no such folder")

    tubs = read_table(folder / "tubs.txt", ("vnode", "tub1", "tub2"))
    rbuf = read_table(folder / "rbuf.txt", ("vnode", "current", "capacitance"))

    # opening charge
    path = folder / "charge.txt"
    table = read_table(path, ("stage", "vnode", "switch", "dummy"))
    charge = {}
    for stage in (1, 2, 3):
        rows = table["stage"] == stage
        if not rows.any():
            raise BenchOutputError(f"{path}: no rows for stage {stage}")
        source = f"{path}, stage {stage}"
        charge[stage] = Charge(Curve(source, table["vnode"][rows], table["switch"][rows]),
                               Curve(source, table["vnode"][rows], table["dummy"][rows]))
    if set(np.unique(table["stage"])) != {1, 2, 3}:
        raise BenchOutputError(f"{path}: stage other than 1, 2 and 3")
    path = folder / "tg_charge.txt"
    table = read_table(path, ("vnode", "switch", "dummy"))
    tg_charge = Charge(Curve(str(path), table["vnode"], table["switch"]), Curve(str(path), table["vnode"], table["dummy"]))

    path = folder / "noise.txt"
    table = read_table(path, ("frequency", "density"))
    order = np.argsort(table["frequency"])
    frequency, density = table["frequency"][order], table["density"][order]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BenchOutputError(f"{path}: frequencies must be positive and distinct")
    if frequency[0] > NOISE_BAND[0] * 1.001 or frequency[-1] < NOISE_BAND[1] * 0.999:
        raise BenchOutputError(f"{path}: spans {frequency[0]:g} Hz to {frequency[-1]:g} Hz, short of 0.5 Hz to 1 kHz")

    return Blocks(
        stage1=_surface(folder, "stage1.txt", input_limited=True),
        stage2=_surface(folder, "stage2.txt"),
        stage3=_surface(folder, "stage3.txt"),
        tg=_surface(folder, "tg.txt", input_limited=True),
        tub1=Curve(f"{folder / 'tubs.txt'}, tub1", tubs["vnode"], tubs["tub1"]),
        tub2=Curve(f"{folder / 'tubs.txt'}, tub2", tubs["vnode"], tubs["tub2"]),
        rbuf=Curve(str(folder / "rbuf.txt"), rbuf["vnode"], rbuf["current"]),
        caps_sw3=_maxwell(folder, "caps_sw3.txt", ["WIN", "N1", "N2", "HOLD"]),
        caps_tg=_maxwell(folder, "caps_tg.txt", ["WIN", "HOLD"]),
        charge=charge,
        tg_charge=tg_charge,
        noise=(frequency, density),
        rbuf_capacitance=Curve(f"{folder / 'rbuf.txt'}, capacitance", rbuf["vnode"], rbuf["capacitance"]),
    )


def input_capacitance(blocks, level):
    """The read buffer's input pair on HOLD, which the switch's matrix leaves out."""
    return 0.0 if blocks.rbuf_capacitance is None else blocks.rbuf_capacitance(level)


# LADDER
@dataclass
class Ladder:
    """k nodes in a row from WIN, the last one HOLD. Stage j feeds node j from node j - 1."""
    stages: list
    tubs: list                  # one Curve for each inner node
    capacitance: np.ndarray     # Maxwell matrix of the k nodes
    win: np.ndarray             # Maxwell entries of each node to WIN
    charges: list               # one Charge for each node


def _stretched(caps, k):
    """washold's capacitance spread over k - 1 inner nodes, HOLD as it is."""
    inner = ["N1", "N2"]

    # share of N1 and N2 that each inner node takes, the last one N2's
    share = np.zeros((k - 1, 2))
    share[-1, 1] = 1.0
    if k == 2:
        share[0, 0] = 1.0
    else:
        share[:-1, 0] = 1.0 / (k - 2)

    ground = np.append(share @ [caps.ground(node) for node in inner], caps.ground("HOLD"))
    to_win = np.append(share @ [caps.coupling("WIN", node) for node in inner], caps.coupling("WIN", "HOLD"))
    coupling = np.zeros((k, k))
    for node in range(k - 2):
        coupling[node, node + 1] = coupling[node + 1, node] = caps.coupling("N1", "N2")
    coupling[:-1, -1] = coupling[-1, :-1] = share @ [caps.coupling(node, "HOLD") for node in inner]

    matrix = -coupling
    np.fill_diagonal(matrix, ground + coupling.sum(axis=1) + to_win)
    return matrix, -to_win


def ladder(blocks, k):
    if k == 1:
        caps = blocks.caps_tg
        return Ladder([blocks.tg], [], np.array([[caps.total("HOLD")]]), np.array([caps.entry("HOLD", "WIN")]),
                      [blocks.tg_charge])

    charge = blocks.charge or {}
    if k == 3:
        caps = blocks.caps_sw3
        nodes = ["N1", "N2", "HOLD"]
        matrix = np.array([[caps.entry(a, b) for b in nodes] for a in nodes])
        win = np.array([caps.entry(node, "WIN") for node in nodes])
        return Ladder([blocks.stage1, blocks.stage2, blocks.stage3], [blocks.tub1, blocks.tub2], matrix, win,
                      [charge.get(1), charge.get(2), charge.get(3)])

    if k in (2, 4):
        # No transistor circuit stands behind k = 2 or k = 4. The ladder borrows washold's
        # tables and spreads its inner capacitance (the last inner node keeps that of N2),
        # so it predicts, and nothing checks it.
        matrix, win = _stretched(blocks.caps_sw3, k)
        middle = k - 2
        stages = [blocks.stage1] + [blocks.stage2] * middle + [blocks.stage3]
        tubs = [blocks.tub1] * middle + [blocks.tub2]
        charges = [charge.get(1)] + [charge.get(2)] * middle + [charge.get(3)]
        return Ladder(stages, tubs, matrix, win, charges)

    raise ValueError(f"k = {k}: the model has ladders of 1 to 4 nodes")


# DROOP
def _currents(chain, blocks, volts, win):
    """Current into each node: its stage from the left, its tub, less the next stage."""
    k = len(volts)
    current = np.zeros(k)
    left = np.concatenate(([win], volts[:-1]))
    for node in range(k):
        flow = chain.stages[node](volts[node], left[node] - volts[node])
        current[node] += flow
        if node > 0:
            current[node - 1] -= flow
    for node, tub in enumerate(chain.tubs):
        current[node] += tub(volts[node])
    current[-1] += blocks.rbuf(volts[-1])
    return current


def opening_steps(chain, stored):
    """Step of each node when the stages open, from the charge each leaves on its output."""
    if any(charge is None for charge in chain.charges):
        raise BenchOutputError("no opening charge tables in these blocks")
    return np.array([charge(stored) / chain.capacitance[node, node] for node, charge in enumerate(chain.charges)])


def droop(blocks, k, stored, held, times, from_pedestal=True):
    """Signed HOLD change at each time after the hold, the WIN step included, the pedestal not."""
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if np.any(times < 0):
        raise ValueError("times must not be negative")
    chain = ladder(blocks, k)
    chain.capacitance = chain.capacitance.copy()
    chain.capacitance[-1, -1] += input_capacitance(blocks, stored)

    # The transistor bench starts its droop after the opening edge, so every node starts
    # from the stored level plus its own pedestal step. An inner step sets a difference
    # across the next stage from the start. On the bench tables of tt and sf at 70 C this
    # moved the 100 ms droop by under 1 %, toward the transistors.
    start = np.full(k, float(stored))
    if from_pedestal:
        start += opening_steps(chain, stored)

    # WIN moves to the hold-phase level at t = 0 and carries charge in through its couplings.
    inverse = np.linalg.inv(chain.capacitance)
    kick = -inverse @ chain.win * (held - stored)

    def slope(_, deviation):
        return inverse @ _currents(chain, blocks, start + deviation, held)

    end = times.max()
    if end == 0:
        return np.full(times.shape, kick[-1])
    solution = solve_ivp(slope, (0.0, end), kick, method="Radau", t_eval=np.unique(times),
                         rtol=RTOL, atol=ATOL)
    if not solution.success:
        raise RuntimeError(f"droop at k = {k}, stored {stored:.3g} V, held {held:.3g} V: {solution.message}")
    return np.interp(times, solution.t, solution.y[-1])


# GUARDED HOLD
def guarded_capacitance(blocks, stored):
    """HOLD's capacitance with N1 and N2 moving with it, so their couplings carry no current."""
    caps = blocks.caps_sw3
    return float(sum(caps.entry("HOLD", node) for node in ("N1", "N2", "HOLD")) + input_capacitance(blocks, stored))


def guarded_droop(blocks, stored, vos, times, held=None):
    """Signed HOLD change with the guards closed, N1 and N2 driven to HOLD + vos.

    HOLD then sees only stage 3's table at a difference of vos, which holds the stage 3
    channels and every junction on HOLD in the N2 tub, and the read buffer's input. A
    hold-phase input other than the stored level kicks HOLD through its coupling to WIN.
    """
    if blocks.stage3 is None or blocks.rbuf is None:
        raise BenchOutputError("the guarded hold needs the stage 3 and read buffer tables")
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if np.any(times < 0):
        raise ValueError("times must not be negative")
    capacitance = guarded_capacitance(blocks, stored)
    kick = 0.0 if held is None else -blocks.caps_sw3.entry("HOLD", "WIN") * (held - stored) / capacitance

    def slope(_, deviation):
        level = stored + deviation[0]
        return [(blocks.stage3(level, vos) + blocks.rbuf(level)) / capacitance]

    end = times.max()
    if end == 0:
        return np.full(times.shape, kick)
    solution = solve_ivp(slope, (0.0, end), [kick], method="Radau", t_eval=np.unique(times), rtol=RTOL, atol=ATOL)
    if not solution.success:
        raise RuntimeError(f"guarded droop at stored {stored:.3g} V, vos {1e3 * vos:.3g} mV: {solution.message}")
    return np.interp(times, solution.t, solution.y[0])


# FIGURES
def worst(values):
    """Point of largest magnitude. A tie goes to the first point in sorted order."""
    if not values:
        raise ValueError("no points")
    return max(sorted(values.items()), key=lambda item: abs(item[1]))


def agreement(model, transistors):
    if set(model) != set(transistors):
        only = sorted(set(model) ^ set(transistors))
        raise ValueError(f"model and transistor points differ: {only}")
    errors = {point: abs(model[point] - transistors[point]) / max(0.25 * abs(transistors[point]), 50e-6)
              for point in model}
    return worst(errors)[1]


def improvement(blocks, k, levels, time, from_pedestal=True):
    if k == 1:
        return 1.0
    grid = [(stored, held) for stored in levels for held in levels]
    tg = {point: droop(blocks, 1, *point, [time], from_pedestal)[0] for point in grid}
    ladder_droop = {point: droop(blocks, k, *point, [time], from_pedestal)[0] for point in grid}
    return float(abs(worst(tg)[1]) / abs(worst(ladder_droop)[1]))


class Pedestal(NamedTuple):
    hold: float
    n1: float
    n2: float


def pedestal(blocks, stored):
    """Steps of HOLD (stage 3), N2 (stage 2) and N1 (stage 1) on the opening edge, each over its node total."""
    hold, n1, n2 = (float(blocks.charge[stage](stored) / blocks.caps_sw3.total(node))
                    for stage, node in ((3, "HOLD"), (1, "N1"), (2, "N2")))
    hold *= blocks.caps_sw3.total("HOLD") / (blocks.caps_sw3.total("HOLD") + input_capacitance(blocks, stored))
    return Pedestal(hold, n1, n2)


def ktc_rms(blocks, temp_c):
    # The buffer's input capacitance rises toward the rails, so its median over the table stands for it.
    extra = 0.0 if blocks.rbuf_capacitance is None else float(np.median(blocks.rbuf_capacitance.value))
    return float(np.sqrt(BOLTZMANN * (temp_c + 273.15) / (blocks.caps_sw3.total("HOLD") + extra)))


def read_noise_rms(blocks):
    """Estimate of the read-path noise in the band, from a stationary .noise run."""
    frequency, density = blocks.noise
    low, high = NOISE_BAND
    log_f, log_p = np.log(frequency), 2 * np.log(np.maximum(density, 1e-30))
    inside = (frequency > low) & (frequency < high)
    f = np.concatenate(([low], frequency[inside], [high]))
    p = np.exp(np.interp(np.log(f), log_f, log_p))

    # Each segment is integrated as a power law, which is exact for white and 1/f noise.
    total = 0.0
    for f0, f1, p0, p1 in zip(f[:-1], f[1:], p[:-1], p[1:]):
        exponent = np.log(p1 / p0) / np.log(f1 / f0)
        if abs(exponent + 1) < 1e-9:
            total += p0 * f0 * np.log(f1 / f0)
        else:
            total += p0 * f0 / (exponent + 1) * ((f1 / f0) ** (exponent + 1) - 1)
    return float(np.sqrt(total))
