"""Excess loop delay, loop delay and race margin of the quantizer and DACs on the modulator's own loads."""

import sys
from dataclasses import dataclass

import numpy as np

from . import ngspice, toplevel
from .loop_bench import FLOP, INPUT_CM, kit_cell
from .ngspice import Corner, bits_of
from .resonator_bench import SOURCE_OHMS, loop_nodesets

PERIOD = 10e-9
CLOCK_START = 1e-9
EDGE = 0.2e-9
# the loop is open, so both resonators sit at a middle f code and the most damped q code
F_CODE = 32
Q_CODE = 0
MAX_STEP = 0.2e-9

# differential input ramps through zero, one a period, alternating in direction
RAMP_VOLTS = 0.3
RAMP_SECONDS = 3e-9

# aperture sweep: ramp crossings stepped across the comparator clock edge
SWEEP_FIRST = 2
SWEEP_CYCLES = 28
SWEEP_SPAN = (-20e-12, 200e-12)
BREAK_SPACING = 40e-12
BREAK_WINDOW = (-0.1e-9, 0.6e-9)

# time points around the clock edges whose delays are measured, from the clock pin to the
# dac current, so that those timings do not rest on the truncation error control
EDGE_SPACING = 20e-12
EDGE_WINDOW = (-0.3e-9, 1.6e-9)

# the sweep run goes on for 22 quiet periods, and the measuring run starts from the state
# extrapolated from the last 20 of them, because the resonators ring for microseconds after
# the clock starts and the DAC's two-section driver rail settles with about 180 ns
PRE_CYCLES = 3
SETTLING_CYCLES = 22
STATE_PAIRS = 10
# farthest a node may move from the sweep run's last point
STATE_STEP_VOLTS = 0.2
SWEEP_RUN_CYCLES = SWEEP_FIRST + SWEEP_CYCLES + SETTLING_CYCLES
MEASURED_FIRST = 2
MEASURED_CYCLES = 4
MEASURING_CYCLES = MEASURED_FIRST + MEASURED_CYCLES + 2

DECISION_VOLTS = 5e-3
SPLIT_WINDOW = (-3.0e-9, -0.5e-9)
ON_WINDOW = (1.2e-9, 3.2e-9)
SWITCH_WINDOW = (-0.2e-9, 1.5e-9)
RAIL_SETTLED_VOLTS = 2e-3
RAIL_CONSTANTS = (10e-9, 1e-6)
# periods after the sweep that the rail fit leaves out, and periods it must hold without
RAIL_SKIPPED_PERIODS = 2
RAIL_CHECK_PERIODS = 4


class BenchError(RuntimeError):
    pass


@dataclass
class Dac:
    name: str
    kind: str
    data: str
    datab: str
    enable: str
    meters: tuple


@dataclass
class Fixture:
    """The top level with the comparator inputs cut and ammeters in the DAC outputs and supplies."""
    lines: list
    pins: list
    clk: str
    clkb: str
    clkc: str
    inputs: tuple
    nodes: tuple
    dacs: list
    supplies: list
    rails: list
    regeneration: tuple


def build_fixture(corner: Corner) -> Fixture:
    netlist = toplevel.Netlist.read()
    ports = toplevel.ports_of(corner.netlist)

    def net(instance, port):
        return instance.nets[ports[instance.model.lower()].index(port)]

    clocks = netlist.instances_of("clkgen")
    quantizers = netlist.instances_of("quantizer")
    if len(clocks) != 1 or len(quantizers) != 1:
        raise BenchError("the top level must hold one clkgen and one quantizer")
    clock, quant = clocks[0], quantizers[0]
    clk, clkb, clkc = net(clock, "clk"), net(clock, "clkb"), net(clock, "clkc")
    if (net(quant, "clk"), net(quant, "clkb"), net(quant, "clkc")) != (clk, clkb, clkc):
        raise BenchError("the quantizer is not clocked by clkgen")

    # the slave latch takes the master's output on clk, the comparator sits in the quantizer
    level = toplevel.Netlist((toplevel.ROOT / "spice" / "quantizer.sp").read_text(), "quantizer")
    latch_ports = ports["latch"]
    slaves = [l for l in level.instances_of("latch")
              if l.nets[latch_ports.index("d")] == "rz" and l.nets[latch_ports.index("clk")] == "clk"]
    comparators = level.instances_of("comparator")
    if len(slaves) != 1 or len(comparators) != 1:
        raise BenchError("the quantizer must hold one slave latch on clk and one comparator")
    comparator = f"{quant.name}.{comparators[0].name}".lower()

    extra = []
    old_p = netlist.cut(quant.name, "inp", "qinp", ports)
    old_n = netlist.cut(quant.name, "inn", "qinn", ports)

    rz, rzb = net(quant, "rz"), net(quant, "rzb")
    hz, hzb = net(quant, "hz"), net(quant, "hzb")
    dacs = []
    for d in netlist.instances_of("dac"):
        data, datab, enable = net(d, "d"), net(d, "db"), net(d, "en")
        if (data, datab, enable) == (rz, rzb, clk):
            kind = "rz"
        elif (data, datab, enable) == (hz, hzb, clkb):
            kind = "hrz"
        else:
            raise BenchError(f"{d.name} takes neither the master on clk nor the slave on clkb")
        tag = d.name[1:].lower()
        extra.append(netlist.ammeter(d.name, "outp", ports, f"{tag}_p"))
        extra.append(netlist.ammeter(d.name, "outn", ports, f"{tag}_n"))
        dacs.append(Dac(d.name.lower(), kind, data, datab, enable, (f"v{tag}_p", f"v{tag}_n")))
    if {d.kind for d in dacs} != {"rz", "hrz"}:
        raise BenchError("the top level lacks an rz or an hrz dac")

    supplies = []
    for instance in [clock, quant, *netlist.instances_of("dac")]:
        tag = f"supply_{instance.name[1:].lower()}"
        extra.append(netlist.ammeter(instance.name, "vdd", ports, tag))
        supplies.append(f"v{tag}")

    return Fixture(netlist.lines() + extra, netlist.pins, clk, clkb, clkc, ("qinp", "qinn"),
                   (old_p, old_n), dacs, supplies,
                   [(f"{d.name}.railmid", f"{d.name}.rail") for d in dacs],
                   (f"{comparator}.ap", f"{comparator}.an"))


def nodeset_lines(corner: Corner) -> dict:
    """The resonator fixtures' operating points, by node name at the deck's top."""
    values = {}
    prefix = ".nodeset v(xdut."
    for line in loop_nodesets(corner).splitlines():
        if not line.startswith(prefix):
            raise BenchError(f"unexpected nodeset line: {line}")
        name, value = line[len(prefix):].split(")=")
        values[name] = float(value)
    return values


def clock_edges(cycles: int) -> np.ndarray:
    """50% points of the clock pin's rising edges."""
    return CLOCK_START + EDGE / 2 + PERIOD * np.arange(cycles)


def ramp_points(crossings: np.ndarray, stop: float, breaks: list) -> list:
    """The differential input as (time, volts): a ramp through zero at each crossing.

    Points on the flat parts and along the ramps at the break times leave the
    waveform unchanged and make ngspice land on them, which bounds the step
    while the comparator regenerates.
    """
    half = RAMP_SECONDS / 2
    level = RAMP_VOLTS / 2
    corners = [(0.0, -level)]
    direction = 1
    for crossing in crossings:
        start, end = crossing - half, crossing + half
        if start <= corners[-1][0]:
            raise BenchError("input ramps overlap")
        corners += [(start, -direction * level), (end, direction * level)]
        direction = -direction
    corners.append((stop, corners[-1][1]))
    times = np.array([t for t, _ in corners])
    volts = np.array([v for _, v in corners])
    extra = np.array([t for t in breaks if 0 < t < stop and np.min(np.abs(times - t)) > 1e-12])
    every = np.sort(np.concatenate([times, extra]))
    return list(zip(every, np.interp(every, times, volts)))


def edge_points(edges) -> list:
    """Forced time points around the given clock edges."""
    points = []
    for edge in edges:
        points += list(np.arange(edge + EDGE_WINDOW[0], edge + EDGE_WINDOW[1], EDGE_SPACING))
    return points


def deck(corner: Corner, fixture: Fixture, common: float, start: list, points: list, stop: float,
         name: str, snapshot: bool = False) -> str:
    vdd = corner.vdd
    codes = toplevel.code_pins(fixture.pins)
    code_sources = []
    for which in (1, 2):
        for kind, code in (("q", Q_CODE), ("f", F_CODE)):
            pins = codes[which][kind]
            code_sources += [f"v{p} {p} 0 dc {vdd * b}" for p, b in zip(pins, bits_of(code, len(pins)))]
    positive = " ".join(f"{t:.6g} {common + v / 2:.6g}" for t, v in points)
    negative = " ".join(f"{t:.6g} {common - v / 2:.6g}" for t, v in points)
    inp, inn = fixture.inputs
    half = SOURCE_OHMS / 2
    saved = [f"v({n})" for n in ("clk", fixture.clk, fixture.clkb, fixture.clkc, inp, inn,
                                  "drivep", "driven")]
    saved += [f"v({n})" for n in sorted({d.data for d in fixture.dacs} | {d.datab for d in fixture.dacs})]
    saved += [f"v({n})" for n in fixture.regeneration]
    saved += [f"v({n})" for pair in fixture.rails for n in pair]
    saved += [f"i({m})" for d in fixture.dacs for m in d.meters]
    saved += [f"i({s})" for s in fixture.supplies]
    lines = [
        f"* eld fixture at {corner.name}",
        ngspice.includes(corner, ("resonator", "quantizer")),
        kit_cell(FLOP),
        f"vdd vdd 0 dc {vdd}",
        f"vclk clks 0 pulse(0 {vdd} {CLOCK_START:.4g} {EDGE:.4g} {EDGE:.4g} "
        f"{PERIOD / 2 - EDGE:.4g} {PERIOD:.4g})",
        "rclk clks clk 50",
        f"vinp sp 0 dc {INPUT_CM}",
        f"vinn sn 0 dc {INPUT_CM}",
        f"rsp sp inp {half}",
        f"rsn sn inn {half}",
        *code_sources,
        *fixture.lines,
        f"xflop clk out 0 0 vdd vdd flopq {FLOP}",
        "cout out 0 20f",
        "coutb outb 0 20f",
        "* comparator inputs through kit resistors onto node-sized capacitors",
        f"vdrivep drivep 0 pwl({positive})",
        f"vdriven driven 0 pwl({negative})",
        f"xsourcep drivep {inp} 0 sky130_fd_pr__res_high_po w=5.73 l=1",
        f"xsourcen driven {inn} 0 sky130_fd_pr__res_high_po w=5.73 l=1",
        f"xnodep {inp} 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50",
        f"xnoden {inn} 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50",
        *start,
        "* gear, because trapezoidal steps invert the comparator's regeneration",
        ".option method=gear",
        ".control",
        "set num_threads=1",
        "save " + ("all " if snapshot else "") + " ".join(saved),
        f"tran 10p {stop:.6g} 0 {MAX_STEP:.4g}",
        f"wrdata {name}.txt " + " ".join(saved),
        *(["set filetype=binary", f"write {name}.raw"] if snapshot else []),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Record:
    """The saved vectors of one run, each on its own time points."""

    def __init__(self, path, names):
        self.first = {}
        self.final = {}
        self.states = ([], np.zeros((0, 0)))
        table = ngspice.read_table(path, 2 * len(names))
        self.time = table[:, 0]
        self.values = {n: table[:, 2 * k + 1] for k, n in enumerate(names)}

    def __getitem__(self, name):
        return self.values[name]

    def at(self, name, time):
        return np.interp(time, self.time, self.values[name])

    def mean(self, wave, start, stop):
        """Mean of a saved vector (by name) or of a derived one over [start, stop]."""
        values = self.values[wave] if isinstance(wave, str) else wave
        grid = np.linspace(start, stop, 401)
        return float(np.mean(np.interp(grid, self.time, values)))

    def crossing(self, wave, level, rising, start, stop):
        """First crossing of a level inside [start, stop], linearly interpolated."""
        window = (self.time >= start) & (self.time <= stop)
        t, y = self.time[window], np.asarray(wave)[window] - level
        if rising:
            hits = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
        else:
            hits = np.nonzero((y[:-1] > 0) & (y[1:] <= 0))[0]
        if hits.size == 0:
            raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} "
                             f"between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
        k = hits[0]
        return float(t[k] - y[k] * (t[k + 1] - t[k]) / (y[k + 1] - y[k]))


def run(corner: Corner, fixture: Fixture, common: float, start: list, crossings: np.ndarray,
        stop: float, breaks: list, name: str, snapshot: bool = False, states=()) -> Record:
    """One transient; with snapshot, every node at the first and last points and at the given times."""
    breaks = list(breaks) + list(states)
    text = deck(corner, fixture, common, start, ramp_points(crossings, stop, breaks), stop, name, snapshot)
    workdir = corner.workdir / "eld"
    log = ngspice.run(text, workdir, name)
    if "transient op started" in log.lower():
        raise BenchError("the operating point failed and ngspice fell back to a transient one")
    names = text.split(f"\nwrdata {name}.txt ")[1].split("\n")[0].split()
    record = Record(workdir / f"{name}.txt", names)
    if snapshot:
        names, table = ngspice.read_raw(workdir / f"{name}.raw")
        time = table[:, names.index("time")]
        if time[0] != 0 or abs(time[-1] - stop) > 1e-15:
            raise BenchError(f"the {name} run did not span 0 to {stop * 1e9:.1f} ns")
        record.first = dict(zip(names, table[0].tolist()))
        record.final = dict(zip(names, table[-1].tolist()))
        rows = [int(np.argmin(np.abs(time - t))) for t in states]
        if any(abs(time[k] - t) > 1e-15 for k, t in zip(rows, states)):
            raise BenchError(f"the {name} run has no time point on a state to keep")
        record.states = (names, np.array(table[rows]))
        del table
        (workdir / f"{name}.raw").unlink()
    return record


def state_lines(point: dict, card: str, moved: dict = None) -> list:
    """.ic or .nodeset lines that set every node to a run's point, some moved by the given volts."""
    moved = moved or {}
    lines = []
    for name, value in point.items():
        # device-internal nodes and branches (x#body, v#branch) take no .ic
        if name == "time" or name.startswith("i(") or "#" in name.rstrip("#"):
            continue
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        lines.append(f"{card} v({node})={value + moved.get(node, 0.0):.9g}")
    if not lines:
        raise BenchError("the snapshot holds no node voltages")
    return lines


def settled_state(names: list, states: np.ndarray) -> dict:
    """Fixed point of the states a whole number of pairs of periods apart, by node.

    The states after a pair of periods follow a map whose slow modes (the
    resonators' ringing, the bias and driver rails) decay geometrically, and
    reduced rank extrapolation weights the states so that their differences
    cancel.
    """
    nodes = [k for k, n in enumerate(names) if n != "time" and not n.startswith("i(")
             and "#" not in n.rstrip("#")]
    values = states[:, nodes].T
    steps = np.diff(values, axis=1)
    gram = steps.T @ steps
    gram += 1e-12 * np.trace(gram) / len(gram) * np.eye(len(gram))
    weights = np.linalg.solve(gram, np.ones(len(gram)))
    weights /= weights.sum()
    return {names[k]: float(v) for k, v in zip(nodes, values[:, :-1] @ weights)}


def differential(record: Record, positive: str, negative: str) -> np.ndarray:
    return record[f"v({positive})"] - record[f"v({negative})"]


def rising_ramp(cycle: int) -> bool:
    return cycle % 2 == 0


def ramp_lag(record: Record, crossings: np.ndarray, cycles) -> dict:
    """Delay of the input at the comparator behind its source, for rising and falling ramps."""
    source = differential(record, "drivep", "driven")
    node = differential(record, "qinp", "qinn")
    lags = {True: [], False: []}
    for k in cycles:
        rising = rising_ramp(k)
        start, stop = crossings[k] - RAMP_SECONDS / 2, crossings[k] + RAMP_SECONDS
        at_source = record.crossing(source, 0.0, rising, start, stop)
        lags[rising].append(record.crossing(node, 0.0, rising, at_source - 0.1e-9, stop) - at_source)
    if not lags[True] or not lags[False]:
        raise BenchError("no quiet ramp of each direction")
    return {rising: float(np.mean(v)) for rising, v in lags.items()}


def strobes(record: Record, fixture: Fixture, edges: np.ndarray, half: float) -> np.ndarray:
    """50% points of the comparator clock's rising edges, one a cycle."""
    wave = record[f"v({fixture.clkc})"]
    return np.array([record.crossing(wave, half, True, e - 0.5e-9, e + 2e-9) for e in edges])


def master(fixture: Fixture) -> Dac:
    return next(d for d in fixture.dacs if d.kind == "rz")


def resolution(record: Record, fixture: Fixture, start: float, stop: float, half: float) -> float:
    """First time after start at which the regeneration nodes are half a supply apart."""
    window = (record.time >= start) & (record.time <= stop)
    apart = np.abs(differential(record, *fixture.regeneration)[window]) >= half
    if not np.any(apart):
        return np.inf
    return float(record.time[window][np.argmax(apart)])


def aperture(record: Record, fixture: Fixture, crossings: np.ndarray, lag: dict,
             strobe: np.ndarray, edges: np.ndarray, half: float) -> tuple:
    """Effective sampling instant after the comparator clock's 50% point.

    In each sweep cycle the ramp at the comparator crosses zero at a known
    offset from the comparator clock. A crossing before the effective instant
    is decided in the ramp's new direction, one after it in the old
    direction. The instant is the middle of the flip, averaged over rising
    and falling ramps so that an offset cancels.
    """
    rz = master(fixture)
    clkc = record[f"v({fixture.clkc})"]
    brackets = {}
    slowest = 0.0
    for rising in (True, False):
        offsets, early = [], []
        for k in range(SWEEP_FIRST, SWEEP_FIRST + SWEEP_CYCLES):
            if rising_ramp(k) != rising:
                continue
            reset = record.crossing(clkc, half, False, strobe[k], strobe[k] + PERIOD)
            resolved = resolution(record, fixture, strobe[k], reset, half)
            if not resolved < reset:
                raise BenchError(f"the comparator did not resolve before its reset in cycle {k}")
            slowest = max(slowest, resolved - strobe[k])
            held = record.at(f"v({rz.data})", edges[k + 1] + PERIOD / 4) - \
                record.at(f"v({rz.datab})", edges[k + 1] + PERIOD / 4)
            offsets.append(crossings[k] + lag[rising] - strobe[k])
            early.append((held > 0) == rising)
        order = np.argsort(offsets)
        offsets, early = np.array(offsets)[order], np.array(early)[order]
        pattern = " ".join(f"{o * 1e12:.0f}{'+' if e else '-'}" for o, e in zip(offsets, early))
        flips = np.nonzero(early[:-1] != early[1:])[0]
        if flips.size != 1 or not early[0] or early[-1]:
            raise BenchError(f"the {'rising' if rising else 'falling'} sweep does not flip once "
                             f"inside its span (offset ps, early +): {pattern}")
        brackets[rising] = (offsets[flips[0]], offsets[flips[0] + 1])
    instant = float(np.mean([0.5 * (a + b) for a, b in brackets.values()]))
    return instant, brackets, slowest


def rail_settling(record: Record, node: str, start: float, stop: float) -> tuple:
    """Settled value and time constant of an exponential fitted to a node's means.

    The means are over pairs of periods, because the decisions alternate, from
    start to the last pair that ends by stop. The time constant is taken from
    a grid and the rest by least squares.
    """
    ends = np.arange(start + 2 * PERIOD, stop + 1e-12, 2 * PERIOD)
    if ends.size < 4:
        raise BenchError("too few periods to fit the driver rail")
    means = np.array([record.mean(f"v({node})", end - 2 * PERIOD, end) for end in ends])
    centres = ends - PERIOD
    best = None
    for constant in np.geomspace(*RAIL_CONSTANTS, 400):
        basis = np.vstack([np.ones_like(centres), np.exp(-(centres - centres[0]) / constant)]).T
        fit, *_ = np.linalg.lstsq(basis, means, rcond=None)
        error = float(np.sum((basis @ fit - means) ** 2))
        if best is None or error < best[0]:
            best = (error, constant, fit[0])
    return float(best[2]), float(best[1])


def main() -> int:
    corner = Corner.from_environment()
    vdd = corner.vdd
    half = vdd / 2
    fixture = build_fixture(corner)
    nodesets = nodeset_lines(corner)
    for node in fixture.nodes:
        if node not in nodesets:
            raise BenchError(f"no operating point for {node}")
    common = 0.5 * (nodesets[fixture.nodes[0]] + nodesets[fixture.nodes[1]])
    print("figures from the schematic netlists, the top level with the comparator inputs cut")

    # comparator clock and input lag, to centre the sweep
    edges = clock_edges(PRE_CYCLES + 1)
    start = [f".nodeset v({n})={v:.6g}" for n, v in nodesets.items()]
    crossings = edges[:-1] + PERIOD / 2
    pre = run(corner, fixture, common, start, crossings, edges[-1],
              edge_points([t for e in edges[1:PRE_CYCLES] for t in (e, e + PERIOD / 2)]), "timing",
              snapshot=True)
    strobe_delay = float(np.mean(strobes(pre, fixture, edges[1:PRE_CYCLES], half) - edges[1:PRE_CYCLES]))
    lag = ramp_lag(pre, crossings, range(PRE_CYCLES))

    # sweep, then quiet periods that give the settled state
    cycles = SWEEP_RUN_CYCLES
    edges = clock_edges(cycles + 1)
    stop = cycles * PERIOD
    crossings = edges[:-1] + PERIOD / 2
    breaks = []
    planned = np.linspace(*SWEEP_SPAN, SWEEP_CYCLES)
    for j, k in enumerate(range(SWEEP_FIRST, SWEEP_FIRST + SWEEP_CYCLES)):
        sampled = edges[k] + strobe_delay
        crossings[k] = sampled + planned[j] - lag[rising_ramp(k)]
        breaks += list(np.arange(sampled + BREAK_WINDOW[0], sampled + BREAK_WINDOW[1], BREAK_SPACING))
    # the timing run's operating point spares this run its own gmin stepping
    sweep = run(corner, fixture, common, state_lines(pre.first, ".nodeset"), crossings, stop, breaks,
                "sweep", snapshot=True, states=stop - 2 * PERIOD * np.arange(STATE_PAIRS, -1, -1))
    strobe = strobes(sweep, fixture, edges[:-1], half)
    quiet = range(SWEEP_FIRST + SWEEP_CYCLES, cycles)
    lag = ramp_lag(sweep, crossings, quiet)
    instant, brackets, slowest = aperture(sweep, fixture, crossings, lag, strobe, edges, half)

    settle_start = edges[SWEEP_FIRST + SWEEP_CYCLES + RAIL_SKIPPED_PERIODS] - EDGE / 2
    rails = {}
    moved = {}
    for node in (n for pair in fixture.rails for n in pair):
        settled, constant = rail_settling(sweep, node, settle_start, stop)
        shorter, _ = rail_settling(sweep, node, settle_start, stop - RAIL_CHECK_PERIODS * PERIOD)
        rails[node] = (settled, constant, abs(settled - shorter))
        # the last pair's mean, carried on to the end of the run along the fit
        last = sweep.mean(f"v({node})", stop - 2 * PERIOD, stop)
        moved[node] = (settled - last) * np.exp(-PERIOD / constant)

    # every other node from the extrapolated state, the rail nodes from their own fit
    state = settled_state(*sweep.states)
    step = max(abs(value - sweep.final[name]) for name, value in state.items())
    if step > STATE_STEP_VOLTS:
        raise BenchError(f"the settled state lies {step:.3f} V from the sweep run's last point")
    for node in moved:
        state[f"v({node})"] = sweep.final[f"v({node})"]

    # measured decisions from the settled state, with time points forced where delays are read
    cycles = MEASURING_CYCLES
    edges = clock_edges(cycles + 1)
    stop = cycles * PERIOD
    crossings = edges[:-1] + PERIOD / 2
    measured = range(MEASURED_FIRST, MEASURED_FIRST + MEASURED_CYCLES)
    breaks = edge_points([edges[k] for k in range(MEASURED_FIRST, cycles)] +
                         [edges[k + 1] + PERIOD / 2 for k in measured])
    record = run(corner, fixture, common, state_lines(state, ".ic", moved), crossings, stop,
                 breaks, "measuring")
    strobe = strobes(record, fixture, edges[:-1], half)

    # decisions from the input at each effective sampling instant
    node = differential(record, *fixture.inputs)
    signs = {}
    for k in range(MEASURED_FIRST, MEASURED_FIRST + MEASURED_CYCLES + 1):
        level = float(np.interp(strobe[k] + instant, record.time, node))
        if abs(level) < DECISION_VOLTS:
            raise BenchError(f"input {level * 1e3:.2f} mV at the sampling instant of cycle {k}")
        signs[k] = 1 if level > 0 else -1
    if any(signs[k] == signs[k + 1] for k in measured):
        raise BenchError("the measured decisions do not alternate")

    clock = record[f"v({fixture.clk})"]
    delays = {"rz": [], "hrz": []}
    loop = []
    races = []
    for k in measured:
        rise = record.crossing(clock, half, True, edges[k + 1] - 0.3e-9, edges[k + 1] + 1.5e-9)
        fall = record.crossing(clock, half, False, rise + 2e-9, rise + PERIOD - 2e-9)
        sampled = strobe[k] + instant
        for d in fixture.dacs:
            current = record[f"i({d.meters[0]})"] - record[f"i({d.meters[1]})"]
            opening = rise if d.kind == "rz" else fall
            split = record.mean(current, *(opening + np.array(SPLIT_WINDOW)))
            on = record.mean(current, *(opening + np.array(ON_WINDOW)))
            if np.sign(on - split) != signs[k]:
                raise BenchError(f"{d.name} does not carry the decision sampled one period earlier "
                                 f"(cycle {k}, {(on - split) * 1e6:.2f} uA against decision {signs[k]:+d})")
            step = (current - split) / (on - split)
            switched = record.crossing(step, 0.5, True, *(opening + np.array(SWITCH_WINDOW)))
            delays[d.kind].append(switched - opening)
            loop.append(switched - sampled - (0 if d.kind == "rz" else PERIOD / 2))

            # the window closes on the edge that opens the latch feeding it
            enable = record[f"v({d.enable})"]
            guess = fall if d.kind == "rz" else edges[k + 2]
            closing = record.crossing(enable, half, False, guess - 0.5e-9, guess + 1.5e-9)
            for net, sign in ((d.data, signs[k + 1]), (d.datab, -signs[k + 1])):
                changed = record.crossing(record[f"v({net})"], half, sign > 0, closing - 1e-9, closing + 3e-9)
                races.append(changed - closing)

    # supply of the clock, the quantizer and the dac drivers, over whole periods
    start, end = edges[MEASURED_FIRST], edges[MEASURED_FIRST + MEASURED_CYCLES]
    power = vdd * sum(record.mean(f"i({s})", start, end) for s in fixture.supplies)

    # rails over the measured periods against the settled values, which must hold when the
    # last periods of the sweep run are left out of the fit
    checked = []
    for _, rail in fixture.rails:
        settled, constant, spread = rails[rail]
        now = record.mean(f"v({rail})", start, end)
        checked.append((now, settled, constant, max(abs(now - settled), spread)))
    rail_error = max(error for *_, error in checked)
    if rail_error > RAIL_SETTLED_VOLTS:
        raise BenchError(f"a driver rail is {rail_error * 1e3:.2f} mV from its settled value")

    loop = np.array(loop)
    worst = loop[np.argmax(np.abs(loop - PERIOD))]
    rising_flip, falling_flip = brackets[True], brackets[False]
    print(f"comparator clock 50% {strobe_delay * 1e12:.1f} ps after the clock pin's")
    print(f"input lag behind its source {lag[True] * 1e12:.1f} ps rising, {lag[False] * 1e12:.1f} ps falling")
    print(f"aperture flip between {rising_flip[0] * 1e12:.1f} and {rising_flip[1] * 1e12:.1f} ps rising, "
          f"{falling_flip[0] * 1e12:.1f} and {falling_flip[1] * 1e12:.1f} ps falling")
    print(f"slowest sweep decision resolved {slowest * 1e12:.0f} ps after the comparator clock")
    for d, (now, settled, constant, _) in zip(fixture.dacs, checked):
        print(f"{d.name} driver rail {now:.4f} V, settling to {settled:.4f} V "
              f"with {constant * 1e9:.0f} ns")
    print(f"aperture_ps = {instant * 1e12:.2f}")
    print(f"eld_ns = {max(np.abs(delays['rz'] + delays['hrz'])) * 1e9:.4f}")
    print(f"eld_rz_ns = {max(np.abs(delays['rz'])) * 1e9:.4f}")
    print(f"eld_hrz_ns = {max(np.abs(delays['hrz'])) * 1e9:.4f}")
    print(f"loop_delay_ns = {worst * 1e9:.4f}")
    print(f"loop_delay_error_ns = {abs(worst - PERIOD) * 1e9:.4f}")
    print(f"margin_ns = {min(races) * 1e9:.4f}")
    print(f"rail_error_mv = {rail_error * 1e3:.3f}")
    print(f"power_uw = {power * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ngspice.SimulationError, toplevel.NetlistError) as error:
        print(f"eld bench failed: {error}", file=sys.stderr)
        sys.exit(1)
