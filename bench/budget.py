#!/usr/bin/env python3
"""Random-jitter budget at P8 at 400 MHz.

The figure is an estimate from simulated impulse sensitivities and device noise densities, not
from a noisy transient. Charge kicks on the running core at its 400 MHz lock code give the
sensitivity of the P8 edge to each node, and .noise at the switching points of each stage and at
the bias point of the rails gives the noise currents that the model in model/budget.py weights.
"""
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import jitter_budget as budget  # noqa: E402
import model  # noqa: E402
import model_fit as fit  # noqa: E402

ROOT = model.ROOT
PERIOD = 2.5e-9
EDGE = 60e-12
TARGET = PERIOD
FIXED = 600e-12  # delay that the starving current does not move, for the search's prediction
LAW = fit.hop_table.load_law()
TOP_CODE = fit.hop_table.step_count(LAW) - 1
START_CODES = tuple(fit.hop_table.step_index(LAW, *code) for code in ((5, 40), (7, 32)))
SEARCH_RUNS = 10
SEARCH_CYCLES = 5

# KICKS
# Each kick is a trapezoid of current into the node, 2 ps edges and an 8 ps top, so its charge is
# the peak times 10 ps.
KICK_RISE = 2e-12
KICK_TOP = 8e-12
STAGE_CHARGE = 0.5e-15  # about 2% of a stage node's swing
RAIL_CHARGE = 2e-15  # about 2 mV on a rail
SETTLE_CYCLES = 3
RAIL_CYCLES = 4  # edges that follow a kick on a rail, over which its shift dies away
CELL_OFFSETS = (-1.0, -0.5, 0.0, 0.5, 1.0)  # kick times against the node's mid crossing, in 20 to 80% times
BUFFER_OFFSETS = (-0.75, 0.0, 0.75)

# Kicked nodes, with the block they stand for and how many copies of them the P8 edge passes. The
# nine cells from D0 to C8 are the same circuit with the same loads, so C4 stands for all of them.
# Every node listed switches on the rising P8 edge: each cell's mid node and each buffer's first
# node fall while the cell outputs, the line input and P8 rise.
SWITCHING = (
    (budget.Node("inbuf_mid", "inbuf", 1, "xinbuf.mid", False), BUFFER_OFFSETS),
    (budget.Node("inbuf_out", "inbuf", 1, "in", True), BUFFER_OFFSETS),
    (budget.Node("cell_mid", "cell", 9, "xline.xc4_mid", False), CELL_OFFSETS),
    (budget.Node("cell_out", "cell", 9, "xline.tap4", True), CELL_OFFSETS),
    (budget.Node("tapbuf_mid", "tapbuf", 1, "xline.xb8_mid", False), BUFFER_OFFSETS),
    (budget.Node("tapbuf_out", "tapbuf", 1, "p8", True), BUFFER_OFFSETS),
)

# Each node's stage in the noise rig, as its input source, the node there and the devices that
# drive the node's edge: the pull-down stack for a falling node and the pull-up for a rising one.
# The other stack is on at the switching point but off while the edge passes, so it is left out.
STAGES = {
    "inbuf_mid": ("vtinbuf", "xtinbuf.mid", ("xtinbuf.xm2",)),
    "inbuf_out": ("vtinbuf", "tinbuf_out", ("xtinbuf.xm3",)),
    "cell_mid": ("vtcell", "xtcell.mid", ("xtcell.xmn1", "xtcell.xmn2")),
    "cell_out": ("vtcell", "tcell_out", ("xtcell.xmp3", "xtcell.xmp4")),
    "tapbuf_mid": ("vtbuf", "xtbuf.mid", ("xtbuf.xmn1",)),
    "tapbuf_out": ("vtbuf", "tbuf_out", ("xtbuf.xmp2",)),
}
RAIL_BLOCKS = {"bias": "xbias.", "dac": "xdac."}
# The devices whose noise enters at vbp: the mirror that copies vbn to it and its diode. Every other
# bias and DAC device feeds vbn, and a kick there moves vbp as the mirror does.
VBP_DEVICES = ("xdac.xmmn", "xdac.xmdp")
RAILS = (("vbn", "vbn"), ("vbp", "vbp"))
RAIL_PHASE = 0.2  # kick time on a rail, as a fraction of the period after a reference edge

# NOISE
NOISE_POINTS = 10  # a decade
NOISE_START = budget.BAND[0]
NOISE_STOP = 2.6e8  # the first point of the decade grid above the band's end


class BudgetError(Exception):
    pass


def split_code(code):
    """Coarse and fine code of a DAC code, counted in the steps of the counter."""
    try:
        return fit.hop_table.step_code(LAW, code)
    except fit.hop_table.LawError as error:
        raise BudgetError(str(error)) from None


# LINE RIG
# The extracted line with the readers, bias and DAC of the core around it, fed from the reference
# pin through the input buffer, as the spacing bench drives it. The divider's buffer and the
# divider stay on the line input as its load.
READERS = """* TAP LOADS AND READERS
xcp0 p0 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xbufclk p0 pd_clk vdd 0 mandl_clkbuf
xsamp0 p0 bank_clk s0 vdd 0 mandl_samp
xbufdata p8 pd_data vdd 0 mandl_clkbuf
xsamp8 p8 bank_clk s8 vdd 0 mandl_samp
xcp8 p8 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xpd pd_data pd_clk pd_q vdd 0 mandl_pd
xbufbank pd_clk bank_clk vdd 0 mandl_clkbuf
xdummydata pd_data dummydata vdd 0 mandl_clkbuf
cdummydata dummydata 0 17f
""" + "".join(f"xcp{k} p{k} 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1\n"
              f"xdummy{k} p{k} dummy{k} vdd 0 mandl_clkbuf\n"
              f"cdummy{k} dummy{k} 0 17f\n"
              f"xsamp{k} p{k} bank_clk s{k} vdd 0 mandl_samp\n" for k in range(1, 8))


def code_drivers(vdd, code):
    """The DAC's code inputs, each driven through 1 kOhm, about a standard cell's drive."""
    levels = model.code_levels(*split_code(code))
    lines = ["* CODE DRIVERS"]
    for name in model.CODE_NAMES:
        lines += [f"vcode_{name} level_{name} 0 {levels[name] * vdd:.4g}", f"rcode_{name} level_{name} {name} 1k"]
    return lines


# OPERATING POINT
# The line rig's nodesets, as the line, spacing and mux benches use them, and the noise rig's. Every
# deck reads its list back after its first analysis, because ngspice drops a nodeset on a missing
# net with no error.
LINE_NODESETS = ROOT / "bench" / "line_nodesets.spice"
NOISE_NODESETS = ROOT / "bench" / "budget_nodesets.spice"
READ_BACK = ["foreach node $nodesets", "let found = v($node)", "end"]


def rig_lines(header, netlist, vdd, code, reference):
    lines = ["mandl budget bench: the extracted line at a fixed code", f'.include "{header}"', f'.include "{netlist}"',
             "", "* SUPPLY", "vdd vdd 0 {vdd}", "",
             "* REFERENCE", f"vref ref_src 0 {reference}", "rref ref_src pad 50", "xinbuf pad in vdd 0 mandl_inbuf",
             "xbufdiv in divclk vdd 0 mandl_clkbuf", "xdiv4 divclk clk_logic vdd 0 mandl_div4", "",
             "* LINE", "xline in p0 p1 p2 p3 p4 p5 p6 p7 p8 vbn vbp vdd 0 mandl_line", "", READERS,
             "* BIAS AND DAC", "ven en_level 0 {vdd}", "ren en_level en 1k", "xbias en iref vdd 0 mandl_bias",
             "xdac " + " ".join(model.CODE_NAMES) + " iref vbn vbp vdd 0 mandl_dac", ""]
    return lines + code_drivers(vdd, code) + ["", f'.include "{LINE_NODESETS}"']


def clock(cycles, vdd):
    width = PERIOD / 2 - EDGE
    return f"pulse(0 {vdd:.4g} {PERIOD:.6g} {EDGE:.6g} {EDGE:.6g} {width:.6g} {PERIOD:.6g})", (cycles + 1) * PERIOD


def kick_source(name, node, kicks):
    """A current source into node with one trapezoid of the given charge at each time."""
    points = [(0.0, 0.0)]
    for time, charge in kicks:
        peak = charge / (KICK_TOP + KICK_RISE)
        points += [(time, 0.0), (time + KICK_RISE, peak), (time + KICK_RISE + KICK_TOP, peak),
                   (time + 2 * KICK_RISE + KICK_TOP, 0.0)]
    return f"i{name} 0 {node} " + model.pwl(points)


def transient_deck(header, netlist, vdd, code, cycles, kicks, probes, table, accurate):
    """kicks maps a node to its (time, charge) list; probes are the nodes written beside P0 and P8."""
    reference, stop = clock(cycles, vdd)
    lines = rig_lines(header, netlist, vdd, code, reference)
    lines += ["", "* KICKS"]
    for index, (node, times) in enumerate(sorted(kicks.items())):
        lines.append(kick_source(f"kick{index}", node, times))
    # The kick runs compare two runs, one with each sign of every kick, on the same time steps. The
    # truncation error is let through (trtol), so that every step is the largest or ends on a
    # breakpoint of the sources, which both runs share. Device bypass stays off: its skipped
    # evaluations differ between two runs and moved the edges by a picosecond, and at ff it left
    # the operating point with the line input at half the supply.
    tolerances = " trtol=1000" if accurate else ""
    lines += ["", f".option method=trap reltol=1e-3 klu{tolerances}",
              f".tran 1p {stop:.6g} 0 20p", "", ".control", "run", *READ_BACK, "set wr_singlescale", "set wr_vecnames",
              f"wrdata {table} v(pad) v(p0) v(p8) " + " ".join(f"v({node})" for node in probes),
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


WRITTEN = ("pad", "p0", "p8")


def start_transient(where, name, header, netlist, vdd, code, cycles, kicks=None, probes=(), accurate=False):
    table = f"{name}.txt"
    probes = [node for node in probes if node not in WRITTEN]
    deck = transient_deck(header, netlist, vdd, code, cycles, kicks or {}, probes, table, accurate)
    return model.start_ngspice(where, name, deck), table


def finish_transient(where, started, probes=()):
    run, table = started
    model.finish_ngspice(where, run)
    return fit.read_wrdata(where / table, [*WRITTEN, *(node for node in probes if node not in WRITTEN)])


def run_transient(where, name, header, netlist, vdd, code, cycles, kicks=None, probes=(), accurate=False):
    started = start_transient(where, name, header, netlist, vdd, code, cycles, kicks, probes, accurate)
    return finish_transient(where, started, probes)


def rising_edges(waves, vdd):
    """Reference, P0 and P8 rising edges, each P0 and P8 edge matched to its reference edge."""
    half = vdd / 2
    times = waves["time"]
    reference = fit.crossings(times, waves["pad"], half)
    p0 = fit.crossings(times, waves["p0"], half)
    p8 = fit.crossings(times, waves["p8"], half)
    return reference, p0, p8


def running_delay(waves, vdd):
    """P0 to P8 delay of the last edge that reached P8, which must be within a period of the one before."""
    _, p0, p8 = rising_edges(waves, vdd)
    if len(p0) < SETTLE_CYCLES + 1 or len(p8) < SETTLE_CYCLES:
        return None
    delays = []
    for edge in p0[SETTLE_CYCLES - 1:]:
        later = [time for time in p8 if time > edge + PERIOD / 2]
        if later:
            delays.append(later[0] - edge)
    if len(delays) < 2 or abs(delays[-1] - delays[-2]) > PERIOD / 4:
        return None
    return delays[-1]


# LOCK CODE SEARCH
def find_lock_code(where, header, netlist, vdd, probes):
    """The highest DAC code whose P0 to P8 delay on a running 400 MHz clock is at least the period.

    Two codes give the slope of 1/(D - FIXED) against the code, and each run then predicts the
    crossing from the closest long and short codes known, until a long code has a short one above.
    A prediction that lands on a code already run halves the codes still open instead.
    """
    delays, runs = {}, {}

    def measure(*codes):
        """Runs the codes side by side, at most two, as the bench's share of the machine allows."""
        if len(delays) + len(codes) > SEARCH_RUNS:
            raise BudgetError(f"no lock code after {SEARCH_RUNS} search runs")
        started = [(code, start_transient(where, f"search{len(delays) + index}", header, netlist, vdd, code,
                                          SEARCH_CYCLES, probes=probes)) for index, code in enumerate(codes)]
        for code, run in started:
            waves = finish_transient(where, run, probes)
            delays[code] = running_delay(waves, vdd)
            runs[code] = waves
            shown = "lost" if delays[code] is None else f"{delays[code] * 1e12:.2f} ps"
            print(f"search: DAC code {code} ({'/'.join(map(str, split_code(code)))}) gives {shown}")

    # A lost edge means the line is at least the run's reach long, so it counts as long.
    measure(*START_CODES)
    for code in START_CODES:
        if delays[code] is None:
            raise BudgetError(f"the 400 MHz edge is lost in the line at DAC code {code}")
    while True:
        long = [code for code, value in delays.items() if value is None or value >= TARGET]
        short = [code for code, value in delays.items() if value is not None and value < TARGET]
        if long and short and max(long) > min(short):
            raise BudgetError(f"DAC code {max(long)} is long above code {min(short)}, which is short")
        if long and short and min(short) == max(long) + 1:
            lock = max(long)
            if delays[lock] is None:
                raise BudgetError(f"the edge is lost at the lock code {lock}")
            return lock, delays[lock], runs[lock], len(delays)
        measured = [(code, value) for code, value in delays.items() if value is not None]
        bracket = [code for code in (max(long, default=None), min(short, default=None))
                   if code is not None and delays[code] is not None]
        if len(bracket) == 2:
            (code_a, delay_a), (code_b, delay_b) = [(code, delays[code]) for code in bracket]
        else:
            (code_a, delay_a), (code_b, delay_b) = sorted(measured, key=lambda item: abs(item[1] - TARGET))[:2]
        slope = (1 / (delay_b - FIXED) - 1 / (delay_a - FIXED)) / (code_b - code_a)
        if slope <= 0:
            raise BudgetError("the line is not shorter at a higher DAC code")
        guess = math.floor(code_a + (1 / (TARGET - FIXED) - 1 / (delay_a - FIXED)) / slope)
        low = max(long) + 1 if long else 0
        high = min(short) - 1 if short else TOP_CODE
        guess = min(max(guess, low - 1 if long else 0), high)
        # The prediction is the last long code, so the code above it settles the search.
        open_codes = [code for code in (guess, guess + 1) if low <= code <= high and code not in delays]
        guess = open_codes[0] if open_codes else (low + high) // 2 if long and short else low
        if not 0 <= guess <= TOP_CODE:
            raise BudgetError("the lock code falls outside the DAC")
        measure(guess)


# KICKS
def node_timing(waves, vdd, node, rising, after):
    """The node's first mid crossing after a moment, and its 20 to 80% time around that crossing."""
    times = waves["time"]
    low, middle, high = (fraction * vdd for fraction in (0.2, 0.5, 0.8))
    crossing = next((time for time in fit.crossings(times, waves[node], middle, rising) if time > after), None)
    if crossing is None:
        raise BudgetError(f"{node} does not switch after {after * 1e9:.3f} ns")
    start_level, end_level = (low, high) if rising else (high, low)
    starts = [time for time in fit.crossings(times, waves[node], start_level, rising) if time <= crossing]
    ends = [time for time in fit.crossings(times, waves[node], end_level, rising) if time >= crossing]
    if not starts or not ends or ends[0] - starts[-1] > PERIOD / 2:
        raise BudgetError(f"{node} has no clean edge at {crossing * 1e9:.3f} ns")
    return crossing, ends[0] - starts[-1]


def kick_plan(waves, vdd):
    """Kicks by net as (time, charge) lists, and what each measures.

    Every stage kick has a reference cycle of its own and is read on that cycle's P8 edge. The rail
    kicks follow, RAIL_CYCLES apart, and are read on every P8 edge that follows them. The edge that
    the line carries is more than a period long, so each node's edge is found after the edge of the
    node before it in SWITCHING, which lists them in the order that the edge passes.
    """
    reference, _, _ = rising_edges(waves, vdd)
    if len(reference) < SETTLE_CYCLES:
        raise BudgetError("the timing run has too few reference edges")
    first = reference[SETTLE_CYCLES - 1]
    kicks, stages, rails = {}, [], []
    cycle = SETTLE_CYCLES
    edge = first
    for node, offsets in SWITCHING:
        edge, transition = node_timing(waves, vdd, node.net, node.rising, edge)
        phase = edge - first
        for offset in offsets:
            moment = first + (cycle - SETTLE_CYCLES + 1) * PERIOD + phase + offset * transition
            start = moment - KICK_RISE - KICK_TOP / 2
            kicks.setdefault(node.net, []).append((start, STAGE_CHARGE))
            stages.append((node, offset * transition, cycle))
            cycle += 1

    # The last stage edges reach P8 in the next cycle, so the rails start a cycle later.
    cycle += 1
    for name, net in RAILS:
        moment = first + (cycle - SETTLE_CYCLES + 1) * PERIOD + RAIL_PHASE * PERIOD
        kicks.setdefault(net, []).append((moment - KICK_RISE - KICK_TOP / 2, RAIL_CHARGE))
        rails.append((name, moment))
        cycle += RAIL_CYCLES
    return kicks, stages, rails, cycle + 1


def p8_by_cycle(waves, vdd):
    """The P8 edge of each reference edge, the first P8 edge at least a half period after its P0 edge."""
    reference, p0, p8 = rising_edges(waves, vdd)
    edges = []
    for launch in reference:
        start = next((time for time in p0 if time > launch), None)
        later = [time for time in p8 if start is not None and time > start + PERIOD / 2]
        edges.append(later[0] if later else None)
    return reference, edges


def kick_shifts(minus, plus, vdd, stages, rails):
    """Stage sensitivities by node in s/C against the kick time, and rail shifts per charge by edge.

    minus and plus are the runs with every kick negative and positive, so half their difference is
    the shift of a kick with no part that is even in the charge.
    """
    minus_reference, minus_p8 = p8_by_cycle(minus, vdd)
    plus_reference, plus_p8 = p8_by_cycle(plus, vdd)
    if len(minus_reference) != len(plus_reference):
        raise BudgetError(f"the kick runs hold {len(minus_reference)} and {len(plus_reference)} reference edges")
    quiet_p8 = minus_p8

    def shift(cycle):
        if cycle >= len(minus_p8) or minus_p8[cycle] is None or plus_p8[cycle] is None:
            raise BudgetError(f"no P8 edge for reference cycle {cycle} in the kick runs")
        return (plus_p8[cycle] - minus_p8[cycle]) / 2

    sensitivity = {}
    for node, moment, cycle in stages:
        sensitivity.setdefault(node.name, []).append((moment, shift(cycle) / STAGE_CHARGE))
    rail_shifts = {}
    for name, moment in rails:
        following = [cycle for cycle, edge in enumerate(quiet_p8) if edge is not None and edge > moment]
        if len(following) < RAIL_CYCLES:
            raise BudgetError(f"{len(following)} P8 edges follow the kick on {name}, not {RAIL_CYCLES}")
        rail_shifts[name] = [shift(cycle) / RAIL_CHARGE for cycle in following[:RAIL_CYCLES]]
    return sensitivity, rail_shifts


# NOISE RIG
# The bias and the DAC at the lock code, and one copy of each stage on those rails with its input
# held by a source through a resistance and its output loaded as in the line. No line is needed:
# a noise current referred to a node is the same whatever else loads that node.
NOISE_RIG = """* STAGES
vtinbuf tinbuf_level 0 0
rtinbuf tinbuf_level tinbuf_in 50
xtinbuf tinbuf_in tinbuf_out vdd 0 mandl_inbuf
xtinload tinbuf_out tinload vbn vbp vdd 0 mandl_cell
xtindiv tinbuf_out tindiv vdd 0 mandl_clkbuf
vtcell tcell_level 0 0
rtcell tcell_level tcell_in 1k
xtcell tcell_in tcell_out vbn vbp vdd 0 mandl_cell
xtcellnext tcell_out tcellnext vbn vbp vdd 0 mandl_cell
xtcelltap tcell_out ttap vdd 0 mandl_outbuf
xttapcap ttap 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xttapbuf ttap ttapbuf vdd 0 mandl_clkbuf
xttapsamp ttap 0 ttapsamp vdd 0 mandl_samp
vtbuf tbuf_level 0 0
rtbuf tbuf_level tbuf_in 1k
xtbuf tbuf_in tbuf_out vdd 0 mandl_outbuf
xtbufcap tbuf_out 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xtbufbuf tbuf_out tbufbuf vdd 0 mandl_clkbuf
xtbufsamp tbuf_out 0 tbufsamp vdd 0 mandl_samp
"""
# Bisections of the stage input for its switching point, which lies between 30 and 70% of the
# supply. A cell's output follows its input with a gain near 1000 there, so the last step of 11 uV
# puts it within about 11 mV of half the supply. The sky130 start-up file sets HSPICE compatibility,
# under which a dc sweep took 0.1 s a point, and each op at ff and -40 C takes about 2 s.
BISECTIONS = 16
TRIP_RANGE = (0.3, 0.7)


def noise_deck(header, netlist, vdd, code):
    lines = ["mandl budget bench: noise at the rails and at the stages' switching points", f'.include "{header}"',
             f'.include "{netlist}"', "", "* SUPPLY", "vdd vdd 0 {vdd}", "",
             "* BIAS AND DAC", "ven en_level 0 {vdd}", "ren en_level en 1k", "xbias en iref vdd 0 mandl_bias",
             "xdac " + " ".join(model.CODE_NAMES) + " iref vbn vbp vdd 0 mandl_dac", ""]
    lines += code_drivers(vdd, code) + ["", NOISE_RIG, f'.include "{NOISE_NODESETS}"', "", "* NOISE INPUTS"]
    nets = [net for _, net in RAILS] + [STAGES[node.name][1] for node, _ in SWITCHING]
    lines += [f"inz{index} 0 {net} dc 0 ac 1" for index, net in enumerate(nets)]

    # KLU gives wrong .noise results, so this deck keeps the default solver.
    sweep = f"dec {NOISE_POINTS} {NOISE_START:.6g} {NOISE_STOP:.6g} 1"
    lines += ["", ".control", "set filetype=ascii", "op", *READ_BACK, "print v(vbn) v(vbp) v(iref)"]
    # Each noise analysis leaves its integrated plot current, after its plot of densities.
    for index, (name, net) in enumerate(RAILS):
        lines += [f"noise v({net}) inz{index} {sweep}", "setplot previous", f"write rail_{name}.raw"]
    for index, (node, _) in enumerate(SWITCHING, start=len(RAILS)):
        source, net, _ = STAGES[node.name]
        # The node rises with its stage's input when node.rising, so a level past half the supply on
        # that side puts the switching point below the input.
        # Its vectors live in the constants plot, which every op can read and destroy leaves alone.
        above = ">" if node.rising else "<"
        lines += ["setplot const", f"let low = {TRIP_RANGE[0] * vdd:.6g}", f"let high = {TRIP_RANGE[1] * vdd:.6g}",
                  "let step = 0", f"while step < {BISECTIONS}",
                  "let trip = (low + high)/2", f"alter {source} dc = $&trip", "op",
                  f"if v({net}) {above} {vdd / 2:.6g}", "let high = trip", "else", "let low = trip", "end",
                  "destroy", "let step = step + 1", "end"]
        lines += [f"alter {source} dc = $&trip", f"echo trip {node.name} $&trip",
                  f"noise v({net}) inz{index} {sweep}", "setplot previous",
                  f"write stage_{node.name}.raw", f"alter {source} dc = 0"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_raw(path):
    """Vectors of an ngspice ASCII raw file with one plot, by name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error.strerror}") from None
    try:
        head, values = text.split("\nValues:\n", 1)
        count = int(re.search(r"(?m)^No\. Variables:\s*(\d+)", head)[1])
        points = int(re.search(r"(?m)^No\. Points:\s*(\d+)", head)[1])
        listing = head.split("\nVariables:\n", 1)[1].strip().split("\n")
    except (ValueError, TypeError, IndexError):
        raise BudgetError(f"{path} is not an ASCII raw file") from None
    names = [line.split()[1] for line in listing]
    if len(names) != count:
        raise BudgetError(f"{path} lists {len(names)} vectors, not {count}")
    numbers = values.split()
    if len(numbers) != points * (count + 1):
        raise BudgetError(f"{path} holds {len(numbers)} numbers, not {points * (count + 1)}")
    try:
        table = [float(number) for index, number in enumerate(numbers) if index % (count + 1)]
    except ValueError:
        raise BudgetError(f"{path} holds a value that is no number") from None
    return {name: table[index::count] for index, name in enumerate(names)}


GENERATOR = re.compile(r"[._](1overf|id|igb|igd|igs|igidl|igisl|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs|thermal|flicker|shot)$")


def device_densities(vectors, path):
    """Each device's noise referred to a current at the noise input, total and flicker, in A^2/Hz."""
    try:
        frequencies = vectors["frequency"]
        output, referred = vectors["onoise_spectrum"], vectors["inoise_spectrum"]
    except KeyError as error:
        raise BudgetError(f"{path} has no vector {error}") from None
    if any(value <= 0 for value in referred):
        raise BudgetError(f"{path} refers no noise to its input")
    transfer = [out / into for out, into in zip(output, referred)]  # node impedance in ohms
    devices = {}
    for name, values in vectors.items():
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        generator = GENERATOR.search(name)
        device = name[:generator.start()] if generator else name
        entry = devices.setdefault(device, {"total": None, "flicker": [0.0] * len(values)})
        current = [(value / impedance) ** 2 for value, impedance in zip(values, transfer)]
        if any(not math.isfinite(value) for value in current):
            raise BudgetError(f"{path}: {name} is not a number")
        if generator is None:
            entry["total"] = current
        elif generator[1] == "1overf":
            entry["flicker"] = current
    for device, entry in devices.items():
        if entry["total"] is None:
            raise BudgetError(f"{path}: {device} has noise generators but no total")
    return frequencies, devices


def instance(device):
    """The instance path of a device's noise vector, such as xtcell.xmn1."""
    match = re.match(r"onoise[._](?:m\.|r\.|c\.|d\.)?(.*?)(?:\.m?sky130_fd_pr__\w+)?$", device)
    return match[1] if match else device


def stage_noise(where, node):
    """Flicker density at each frequency and the white density, of the devices that drive the node's edge."""
    path = where / f"stage_{node.name}.raw"
    frequencies, devices = device_densities(read_raw(path), path)
    wanted = STAGES[node.name][2]
    found = {name: entry for name, entry in devices.items() if instance(name) in wanted}
    if len(found) != len(wanted):
        raise BudgetError(f"{path} holds {len(found)} of the devices {', '.join(wanted)}")
    flicker = [sum(entry["flicker"][index] for entry in found.values()) for index in range(len(frequencies))]
    white = sum(entry["total"][0] - entry["flicker"][0] for entry in found.values())
    return frequencies, flicker, white


def rail_noise(where):
    """Each bias and DAC device's density referred to the rail that its noise enters, by block and rail."""
    found, frequencies = {}, None
    for name, _ in RAILS:
        path = where / f"rail_{name}.raw"
        rail_frequencies, devices = device_densities(read_raw(path), path)
        if frequencies is not None and rail_frequencies != frequencies:
            raise BudgetError("the rails' noise runs have different frequencies")
        frequencies = rail_frequencies
        for device, entry in devices.items():
            path_name = instance(device)
            block = next((block for block, prefix in RAIL_BLOCKS.items() if path_name.startswith(prefix)), None)
            entry_rail = "vbp" if path_name in VBP_DEVICES else "vbn"
            if block is not None and entry_rail == name:
                found[(block, path_name)] = (name, entry["total"])
    for block in RAIL_BLOCKS:
        if not any(key[0] == block for key in found):
            raise BudgetError(f"no {block} device in the rails' noise")
    missing = [device for device in VBP_DEVICES if ("dac", device) not in found]
    if missing:
        raise BudgetError(f"no noise of {', '.join(missing)} at vbp")
    return frequencies, found


# BUDGET
def budget_densities(sensitivity, rail_shifts, stage_spectra, rail_spectra):
    """Edge-time density of each block in s^2/Hz, on the noise runs' frequencies."""
    frequencies, devices = rail_spectra
    blocks = {block: [0.0] * len(frequencies) for block in budget.BLOCKS}
    for node, _ in SWITCHING:
        node_frequencies, flicker, white = stage_spectra[node.name]
        if node_frequencies != frequencies:
            raise BudgetError(f"the noise of {node.name} has other frequencies than the rails'")
        moments, values = zip(*sorted(sensitivity[node.name]))
        density = budget.stage_density(list(moments), list(values), flicker, white, node.copies, 1 / PERIOD)
        blocks[node.block] = [total + value for total, value in zip(blocks[node.block], density)]
    gains = {name: [budget.rail_gain(rail_shifts[name], PERIOD, frequency) for frequency in frequencies]
             for name, _ in RAILS}
    for (block, _), (rail, density_at_rail) in devices.items():
        density = budget.rail_density(gains[rail], density_at_rail)
        blocks[block] = [total + value for total, value in zip(blocks[block], density)]
    return frequencies, blocks


def write_tables(where, frequencies, blocks, sensitivity, rail_shifts, corner):
    names = list(budget.BLOCKS)
    total = [sum(blocks[name][index] for name in names) for index in range(len(frequencies))]
    curves = {name: budget.phase_noise_dbc(blocks[name], 1 / PERIOD) for name in names}
    curves["total"] = budget.phase_noise_dbc(total, 1 / PERIOD)
    lines = [f"# Phase noise of P8 at 400 MHz by source in dBc/Hz at {corner}, an estimate from simulated "
             "sensitivities and device noise", "offset_hz " + " ".join([*names, "total"])]
    for index, frequency in enumerate(frequencies):
        lines.append(f"{frequency:.6g} " + " ".join(f"{curves[name][index]:.2f}" for name in [*names, "total"]))
    (where / "phase_noise.txt").write_text("\n".join(lines) + "\n")

    lines = ["# Shift of the P8 edge per kick charge: node, kick time against the node's mid crossing in ps, s/C"]
    for name, points in sensitivity.items():
        lines += [f"{name} {moment * 1e12:.2f} {value:.6g}" for moment, value in sorted(points)]
    lines.append("# Rails: shift per kick charge of each following P8 edge in s/C")
    lines += [f"{name} " + " ".join(f"{value:.6g}" for value in values) for name, values in rail_shifts.items()]
    (where / "sensitivity.txt").write_text("\n".join(lines) + "\n")


# RUN
def main():
    started = []
    try:
        where, header, netlist, vdd, _ = model.conditions()
        corner = os.environ.get("SIGNOFF_CORNER", "no corner")
        probes = [node.net for node, _ in SWITCHING]
        code, delay, timing, searched = find_lock_code(where, header, netlist, vdd, probes)
        print(f"Lock code {'/'.join(map(str, split_code(code)))} (DAC code {code}) after {searched} search runs, "
              f"P0 to P8 {delay * 1e12:.2f} ps on the running clock")

        kicks, stages, rails, cycles = kick_plan(timing, vdd)
        negative = {net: [(moment, -charge) for moment, charge in times] for net, times in kicks.items()}
        started = [start_transient(where, name, header, netlist, vdd, code, cycles, charges, accurate=True)
                   for name, charges in (("kicks_minus", negative), ("kicks_plus", kicks))]
        minus, plus = (finish_transient(where, run) for run in list(started))
        started = []
        sensitivity, rail_shifts = kick_shifts(minus, plus, vdd, stages, rails)

        log = model.ngspice(where, "noise", noise_deck(header, netlist, vdd, code))
        stage_spectra = {node.name: stage_noise(where, node) for node, _ in SWITCHING}
        rail_spectra = rail_noise(where)
        frequencies, blocks = budget_densities(sensitivity, rail_shifts, stage_spectra, rail_spectra)
        block_rms = {block: budget.rms(frequencies, density) for block, density in blocks.items()}
        grouped = budget.shares(block_rms)
        worst, worst_rms = budget.largest(block_rms)
        write_tables(where, frequencies, blocks, sensitivity, rail_shifts, corner)
    except (BudgetError, budget.BudgetError, model.BenchError, fit.FitError, OSError) as error:
        for (_, process), _ in started:
            if process.poll() is None:
                process.kill()
                process.wait()
        print(f"budget bench: {error}", file=sys.stderr)
        return 1

    trips = re.findall(r"(?m)^trip (\w+) (\S+)$", log)
    print(f"Random jitter at P8 at {corner}: an estimate from simulated impulse sensitivities (charge kicks on the "
          "extracted line) and device noise (.noise at the switching points and at the rails' bias point), "
          "not from a noisy transient")
    print(f"{len(stages) + len(rails)} kicks over {cycles} reference cycles; switching points "
          + ", ".join(f"{name} at {float(value):.4f} V" for name, value in trips))
    for name, points in sensitivity.items():
        print(f"sensitivity of {name}: " + ", ".join(f"{value * 1e-3:.2f} ps/fC at {moment * 1e12:+.0f} ps"
                                                       for moment, value in sorted(points)))
    for name, values in rail_shifts.items():
        print(f"shifts after a kick on {name}: " + ", ".join(f"{value * 1e-3:.3f}" for value in values) + " ps/fC")
    print(f"Band {budget.BAND[0]:.4g} to {budget.BAND[1]:.4g} Hz; the largest part is the {worst} "
          f"({worst_rms * 1e12:.3f} ps)")
    print(f"lock_code = {code}")
    print(f"rj_rms_ps = {grouped['total'] * 1e12:.4f}")
    for group in budget.SHARES:
        print(f"rj_{group}_ps = {grouped[group] * 1e12:.4f}")
    for block in budget.BLOCKS:
        print(f"rj_{block}_ps = {block_rms[block] * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
