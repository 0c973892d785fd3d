#!/usr/bin/env python3
import bisect
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import model_fit as fit

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "spice" / "mandl_core.spice"
LINE_LEVEL = "mandl_line.spice"  # the drawn line comes from the sign-off netlist, so decks drop this include
LOGIC_SOURCES = ("rtl/mandl_logic.sv", "rtl/mandl_ctrl.sv", "rtl/mandl_regs.sv")
MODEL_SOURCES = ("model/mandl_model_top.sv", "model/mandl_analog.sv", *LOGIC_SOURCES)
STEP_SOURCES = ("model/mandl_step_top.sv", "model/mandl_analog.sv", *LOGIC_SOURCES)
FIGURES = ("lock_time_us", "relock_us", "relock_up_us", "model_assertions", "longest_locked_run", "locked_decisions",
           "hop_worst_lsb", "hop_assertions")
HOP_CASES = 30  # both ends of the 15 band ends
SWEEP_MHZ = [200.0 + 20.0 * step for step in range(11)]
SEED = 1
EDGE = 60e-12  # reference and code edges
CODE_EDGE = 80e-12

# CODE SWEEP
# Codes in order of rising delay, so that no edge overtakes the one ahead of it at a step. Codes near
# a 400 MHz lock run at 400 MHz and slower ones at 200 MHz, as the loop would run them. Code 0 runs at
# 100 MHz, because a 200 MHz pulse can die in a line starved that far. Every coarse bit, both fine ends
# and the middle of the band are reached, which the fit needs. Each entry is coarse, fine, period in
# ns and cycles.
SWEEP = ((8, 63, 2.5, 5), (8, 32, 2.5, 5), (8, 0, 2.5, 5), (6, 32, 2.5, 5), (4, 63, 2.5, 5), (4, 32, 2.5, 5),
         (2, 32, 5.0, 4), (0, 63, 5.0, 4), (1, 32, 5.0, 4), (0, 32, 5.0, 4), (0, 0, 10.0, 2))
TAIL_NS = 12.0  # after the last code, for its slow edges to reach P8
# The vbn diode carries the DAC's whole output current, so the sweep records its drain current.
DAC_CURRENT = "@m.xcore.xdac.xmdn.msky130_fd_pr__nfet_01v8[id]"
SETTLE_NS = 7.0  # a code's edges count from this long after its step, if they reach P8 before the next
LAG_WINDOW_NS = 8.0


class BenchError(Exception):
    pass


# SETTING
def conditions():
    try:
        where = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"run under signoff, which sets SIGNOFF_DIR, _HEADER, _NETLIST and _VDD ({error})") from None
    seed = int(os.environ.get("SIGNOFF_SEED") or SEED)
    return where, header, netlist, vdd, seed


def subcircuit_ports(path, name):
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", text)
    if not match:
        raise BenchError(f"{path} defines no {name}")
    return match[1].split()


CODE_NAMES = [f"coarse{bit}" for bit in (3, 2, 1, 0)] + [f"unit{k}" for k in range(63, 0, -1)]


def code_ports(ports):
    if not all(port in ports for port in CODE_NAMES):
        raise BenchError("mandl_core has no coarse3..coarse0 and unit63..unit1 ports")
    return CODE_NAMES


def code_levels(coarse, fine):
    levels = {f"coarse{bit}": coarse >> bit & 1 for bit in range(4)}
    levels |= {f"unit{k}": int(fine >= k) for k in range(1, 64)}
    return levels


def pwl(points):
    def text(value):
        return value if isinstance(value, str) else f"{value:.6g}"

    return "pwl(" + " ".join(f"{text(time)} {text(value)}" for time, value in points) + ")"


# NGSPICE
ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b).*|timestep too small|simulation\(s\) aborted|no such vector|"
                    r"unable to open|undefined parameter|too (few|many) parameters")


def start_ngspice(where, name, deck):
    (where / f"{name}.sp").write_text(deck)
    with open(where / f"{name}.log", "w") as handle:
        return name, subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=where, stdout=handle, stderr=subprocess.STDOUT)


def finish_ngspice(where, run, may_fail=()):
    """The run's log, after its exit. may_fail names measures whose failure is no error of the run."""
    name, process = run
    code = process.wait()
    text = (where / f"{name}.log").read_text(errors="replace")
    excused = re.compile(r"\b(" + "|".join(map(re.escape, may_fail)) + r")\b") if may_fail else None

    def line_of(match):
        return text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end()) % (len(text) + 1)]

    found = next((match for match in ERRORS.finditer(text) if not (excused and excused.search(line_of(match)))), None)
    if code != 0 or found:
        raise BenchError(f"ngspice failed in {name}: {found[0].strip() if found else f'exit code {code}'}")
    return text


def analysis_seconds(log, run):
    """The transient's own run time, as ngspice's rusage printed it."""
    values = re.findall(r"(?m)^Transient analysis time\s*=\s*(\S+)\s*$", log)
    if len(values) != 1:
        raise BenchError(f"{run}: ngspice printed its analysis time {len(values)} times, not once")
    return float(values[0])


def stop_ngspice(run):
    """Ends a run that an error left behind."""
    if run is not None and run[1].poll() is None:
        run[1].kill()
        run[1].wait()


def ngspice(where, name, deck):
    return finish_ngspice(where, start_ngspice(where, name, deck))


# ngspice drops a nodeset on a missing net with no error, so every deck that sets them reads back the
# nets of its list nodesets after its run, and a missing one voids the run.
CORE_NODESETS = ROOT / "bench" / "core_nodesets.spice"
READ_BACK = ("foreach node $nodesets", "  let found = v($node)", "end")


def preamble(title, header, netlist):
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', f'.include "{CORE}"', ""])


# RUNNING-CLOCK SWEEP ON THE CORE
def sweep_plan():
    """Segments of (start, end, coarse, fine, period) in seconds, and the end of the run."""
    segments, time = [], 1e-9
    for coarse, fine, period_ns, cycles in SWEEP:
        period = period_ns * 1e-9
        segments.append((time, time + cycles * period, coarse, fine, period))
        time += cycles * period
    return segments, time + TAIL_NS * 1e-9


def sweep_deck(header, netlist, vdd, ports):
    segments, stop = sweep_plan()
    lines = [preamble("mandl model bench: code sweep of the core on a running clock", header, netlist)]
    lines += ["* SUPPLY", "vdd vdd 0 {vdd}", ""]

    points = [(0, 0)]
    for index, (start, end, _, _, period) in enumerate(segments):
        t = start
        last = end if index < len(segments) - 1 else stop
        while t < last - 1e-15:
            points += [(t, 0), (t + EDGE, vdd), (t + period / 2, vdd), (t + period / 2 + EDGE, 0)]
            t += period
    lines += ["* REFERENCE PIN", f"vref ref_src 0 {pwl(points)}", "rref ref_src ref_in 50", ""]
    lines += ["* ENABLE", "ven en_src 0 {vdd}", "ren en_src en 1k", ""]

    # Each code input is driven through 1 kOhm, about a standard cell's drive, and reaches its new
    # level at the segment's first reference edge.
    lines += ["* CODE DRIVERS"]
    names = code_ports(ports)
    series = {name: [(0, code_levels(*segments[0][2:4])[name] * vdd)] for name in names}
    for before, after in zip(segments, segments[1:]):
        old, new = code_levels(*before[2:4]), code_levels(*after[2:4])
        for name in names:
            if old[name] != new[name]:
                series[name] += [(after[0] - CODE_EDGE, old[name] * vdd), (after[0], new[name] * vdd)]
    for name in names:
        lines += [f"vcode_{name} level_{name} 0 {pwl(series[name])}", f"rcode_{name} level_{name} {name} 1k"]
    lines += [""]

    lines += ["* CORE AND PRODUCT LOADS",
              "xcore " + " ".join(port if port not in ("vss",) else "0" for port in ports) + " mandl_core"]
    lines += [f"xload{k} p{k} 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1" for k in range(1, 9)]
    lines += ["", "* OPERATING POINT",
              ".nodeset v(xcore.xbias.sense)=0.66 v(xcore.xbias.gate)=1.3 v(xcore.xbias.vbp)=1.15 v(xcore.xbias.tap)=0.55",
              ".control", "set nodesets = ( xcore.xbias.sense xcore.xbias.gate xcore.xbias.vbp xcore.xbias.tap )", ".endc",
              f'.include "{CORE_NODESETS}"']
    lines += ["", ".option method=trap klu reltol=2e-3", f".tran 25p {stop:.6g} 0 25p", "",
              ".control", f"save all {DAC_CURRENT}", "run", *READ_BACK, "set wr_singlescale", "set wr_vecnames",
              "wrdata sweep.txt v(ref_in) v(xcore.p0) " + " ".join(f"v(p{k})" for k in range(1, 9))
              + " v(clk_logic) v(dec) " + " ".join(f"v(samp{k})" for k in range(1, 9)) + f" {DAC_CURRENT}",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines), segments


def median(values):
    ordered = sorted(values)
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2


def latest_before(times, moment):
    earlier = [time for time in times if time < moment]
    return earlier[-1] if earlier else None


def value_at(time, values, moment):
    index = min(max(1, bisect.bisect_left(time, moment)), len(time) - 1)
    fraction = (moment - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def mean_over(time, values, start, end):
    """Time average of a sampled waveform from start to end, by the trapezoid rule."""
    inside = [(t, value) for t, value in zip(time, values) if start < t < end]
    if not inside:
        raise BenchError(f"no sample between {start:.4g} and {end:.4g} s")
    if not all(math.isfinite(value) for _, value in inside):
        raise BenchError(f"a sample between {start:.4g} and {end:.4g} s is not a number")
    edges = [(start, value_at(time, values, start)), *inside, (end, value_at(time, values, end))]
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(edges, edges[1:]))
    return area / (end - start)


def read_sweep(path, segments, vdd):
    """Settled delays and DAC currents at each code, the fixed lags, and cell delays after each code step.

    The current is averaged over the whole periods that end a code's segment from SETTLE_NS on.
    """
    taps = ["xcore.p0"] + [f"p{k}" for k in range(1, 9)]
    flags = ["dec"] + [f"samp{k}" for k in range(1, 9)]
    table = fit.read_wrdata(path, ["ref_in", *taps, "clk_logic", *flags, DAC_CURRENT])
    time, half = table["time"], vdd / 2
    launches = fit.crossings(time, table["ref_in"], half)
    edges = fit.follow_edges([fit.crossings(time, table[tap], half) for tap in taps], launches)
    stop = time[-1]

    points, currents, p0_lags, measured = [], [], [], {}
    for index, (start, end, coarse, fine, period) in enumerate(segments):
        periods = int((end - start - SETTLE_NS * 1e-9) / period + 1e-6)
        if periods < 1 or end > stop:
            raise BenchError(f"the sweep holds no settled period at coarse {coarse} fine {fine}")
        currents.append((coarse, fine, mean_over(time, table[DAC_CURRENT], end - periods * period, end)))
        last = end if index < len(segments) - 1 else stop
        good = [(launch, taps_at) for launch, taps_at in zip(launches, edges)
                if launch >= start + SETTLE_NS * 1e-9 and taps_at[-1] <= last]
        if not good:
            raise BenchError(f"no edge reached P8 at coarse {coarse} fine {fine} once settled")
        delays = [taps_at[-1] - taps_at[0] for _, taps_at in good]
        delay = sum(delays) / len(delays)
        points.append((coarse, fine, delay * fit.NANO))
        p0_lags += [taps_at[0] - launch - delay / 8 for launch, taps_at in good]
        cells = [sum(taps_at[k] - taps_at[k - 1] for _, taps_at in good) / len(good) for k in range(1, 9)]
        measured[index] = (start, last, cells)

    # Cells that the edge crossed wholly after a step, against their settled delay at the new code
    steps = []
    for index in range(1, len(segments)):
        start, last, cells = measured[index]
        if segments[index][4] != segments[index - 1][4]:
            continue
        for launch, taps_at in zip(launches, edges):
            for k in range(1, 9):
                middle = (taps_at[k] + taps_at[k - 1]) / 2
                if taps_at[k - 1] >= start and middle <= start + LAG_WINDOW_NS * 1e-9 and taps_at[k] <= last:
                    steps.append((index, (middle - start) * fit.NANO, (taps_at[k] - taps_at[k - 1]) / cells[k - 1]))

    clocks = fit.crossings(time, table["clk_logic"], half)
    clock_lags = [clock - latest_before(launches, clock) for clock in clocks if latest_before(launches, clock)]
    if len(clock_lags) < 3:
        raise BenchError("clk_logic has fewer than three edges in the code sweep")
    retimes = []
    for flag in flags:
        for change in sorted(fit.crossings(time, table[flag], half) + fit.crossings(time, table[flag], half, False)):
            clock = latest_before(clocks, change)
            if clock is not None and change - clock < 1e-9:
                retimes.append(change - clock)
    if not retimes:
        raise BenchError("dec and samp never changed after a clk_logic edge in the code sweep")

    return {"points": points, "currents": currents, "steps": steps, "p0_lag_ns": median(p0_lags) * fit.NANO,
            "clock_lag_ns": median(clock_lags) * fit.NANO, "retime_ns": median(retimes) * fit.NANO}


# DETECTOR AT THE TAPS
# The detector benches' own rig drives P0 and P8 through tap buffers, loads them as the core loads
# every tap, and carries the detector, the bank clock buffer with the bank and the retime flops.
# The first p0 edge sets the detector's prior decision, the second is the detector's test, and the
# third is the test of bank flop 8. The rig runs once after an early and once after a late p8.
DETECTOR_RIG = ROOT / "bench" / "detector_rig.spice"
DETECTOR_PERIOD = 2.5e-9
DETECTOR_START = 0.5e-9
DETECTOR_READ = 1.0e-9  # after the p0 edge; the retime flop takes it more than 2 ns later at 400 MHz
PRIORS_PS = (-30.0, 30.0)
DETECTOR_RANGE_PS = (-10.0, 10.0)
BANK_RANGE_PS = (0.0, 500.0)
BISECTIONS = 6


def detector_deck(header, netlist, skews):
    """skews holds the prior, detector and bank skews of p8 in ps."""
    period, start = DETECTOR_PERIOD, DETECTOR_START
    vdd = "{vdd}"
    clock, data = [(0, 0)], [(0, 0)]
    for edge, skew_ps in enumerate(skews):
        rise = start + edge * period
        clock += [(rise, 0), (rise + EDGE, vdd), (rise + period / 2, vdd), (rise + period / 2 + EDGE, 0)]
        rise += skew_ps * 1e-12
        data += [(rise, 0), (rise + EDGE, vdd), (rise + period / 2, vdd), (rise + period / 2 + EDGE, 0)]
    stop = start + 2 * period + DETECTOR_READ + 0.5e-9
    return "\n".join(["mandl model bench: detector and bank decisions at a p8 skew", f'.include "{header}"',
                      f'.include "{netlist}"', f'.include "{DETECTOR_RIG}"', "", "vdd vdd 0 {vdd}",
                      f"vclock clk_source 0 {pwl(clock)}", f"vdata d_source 0 {pwl(data)}", "",
                      ".option method=trap", f".tran 2p {stop:.6g} 0 10p", "",
                      ".control", "run", *READ_BACK, "set wr_singlescale", "set wr_vecnames",
                      "wrdata detector.txt v(p0) v(p8) v(pd_q) v(bank_q)", "quit", ".endc", ".end", ""])


def decision(time, wave, moment, vdd):
    level = next((value for t, value in zip(time, wave) if t >= moment), None)
    if level is None:
        raise BenchError("the detector run ends before its read time")
    return 1 if level > 0.9 * vdd else 0 if level < 0.1 * vdd else None


def detector_run(where, header, netlist, vdd, skews):
    """Skews of p8 behind p0 at the taps in ps and the decisions (None if unresolved) of the
    detector and of bank flop 8, with the detector's clock-to-output in ns where it moved."""
    ngspice(where, "detector", detector_deck(header, netlist, skews))
    table = fit.read_wrdata(where / "detector.txt", ["p0", "p8", "pd_q", "bank_q"])
    time, half = table["time"], vdd / 2
    clocks, datas = fit.crossings(time, table["p0"], half), fit.crossings(time, table["p8"], half)
    if len(clocks) != 3 or len(datas) != 3:
        raise BenchError(f"the detector run has {len(clocks)} p0 and {len(datas)} p8 edges, not 3")
    changes = [t for t in fit.crossings(time, table["pd_q"], half) + fit.crossings(time, table["pd_q"], half, False)
               if clocks[1] < t < clocks[1] + DETECTOR_READ]
    return {"detector": ((datas[1] - clocks[1]) * 1e12, decision(time, table["pd_q"], clocks[1] + DETECTOR_READ, vdd)),
            "bank": ((datas[2] - clocks[2]) * 1e12, decision(time, table["bank_q"], clocks[2] + DETECTOR_READ, vdd)),
            "clock_to_q": (changes[0] - clocks[1]) * fit.NANO if changes else None}


def measure_detector(where, header, netlist, vdd):
    """Flip and window of the detector after each prior decision, and of the bank, by bisection of the p8 skew."""
    ranges = {"detector": DETECTOR_RANGE_PS, "bank": BANK_RANGE_PS}
    bands, clock_to_q = {name: [] for name in ranges}, []
    for prior in PRIORS_PS:
        brackets = {name: list(span) for name, span in ranges.items()}
        found = {name: [] for name in ranges}
        settled = {name: False for name in ranges}
        for step in range(BISECTIONS + 2):
            tried = {name: brackets[name][step] if step < 2 else sum(brackets[name]) / 2 for name in ranges}
            result = detector_run(where, header, netlist, vdd, (prior, tried["detector"], tried["bank"]))
            if result["clock_to_q"] is not None:
                clock_to_q.append(result["clock_to_q"])
            for name in ranges:
                if settled[name]:
                    continue
                found[name].append(result[name])
                taken = result[name][1]
                if taken is None and step < 2:
                    raise BenchError(f"the {name} flop had not decided {DETECTOR_READ * 1e9:g} ns after p0 at a skew of {tried[name]:g} ps")
                if taken is None:
                    settled[name] = True
                elif step >= 2:
                    brackets[name][0 if taken == 1 else 1] = tried[name]
        for name in ranges:
            bands[name].append(fit.detector_flip(found[name]))
    if not clock_to_q:
        raise BenchError("the detector output never moved within its read time")
    figures = {name: fit.combine_flips(flips) for name, flips in bands.items()}
    return {"pd_offset_ps": figures["detector"][0], "pd_window_ps": figures["detector"][1],
            "bank_lag_ps": figures["bank"][0], "bank_window_ps": figures["bank"][1], "flop_ready_ns": max(clock_to_q)}


# BIAS START AFTER EN
# The bias feeds the DAC at the reset code, which biases the line, and a 400 MHz reference runs down
# the line through the input buffer. The line current is read from the delay of each edge, because
# vbn and vbp settle well after the bias current itself.
ENABLE_AT = 20e-9
BIAS_RUN = 350e-9  # after en
BIAS_PERIOD = 2.5e-9


def bias_deck(header, netlist, vdd):
    levels = code_levels(8, 32)
    stop = ENABLE_AT + BIAS_RUN
    points, t = [(0, 0)], 1e-9
    while t < stop:
        points += [(t, 0), (t + EDGE, vdd), (t + BIAS_PERIOD / 2, vdd), (t + BIAS_PERIOD / 2 + EDGE, 0)]
        t += BIAS_PERIOD
    lines = ["mandl model bench: bias start after en", f'.include "{header}"', f'.include "{netlist}"', "",
             "vdd vdd 0 {vdd}", f"ven en_src 0 pwl(0 0 {ENABLE_AT:.6g} 0 {ENABLE_AT + 100e-12:.6g} {{vdd}})",
             "ren en_src en 1k", f"vref ref_src 0 {pwl(points)}", "rref ref_src ref_in 50", "",
             "* BIAS, DAC AT THE RESET CODE AND LINE", "xbias en iref vdd 0 mandl_bias",
             "xdac " + " ".join(f"level_{name}" for name in CODE_NAMES) + " iref vbn vbp vdd 0 mandl_dac"]
    lines += [f"rcode_{name} level_{name} {'vdd' if levels[name] else '0'} 1k" for name in CODE_NAMES]
    lines += ["xinbuf ref_in line_in vdd 0 mandl_inbuf", "xline line_in p0 p1 p2 p3 p4 p5 p6 p7 p8 vbn vbp vdd 0 mandl_line"]
    lines += [f"xload{k} p{k} 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1" for k in range(9)]
    lines += ["", ".option method=trap klu reltol=2e-3", f".tran 25p {stop:.6g} 0 50p", "", ".control", "run",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata bias.txt v(ref_in) " + " ".join(f"v(p{k})" for k in range(9)), "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def measure_bias(where, header, netlist, vdd, line):
    ngspice(where, "bias", bias_deck(header, netlist, vdd))
    taps = [f"p{k}" for k in range(9)]
    table = fit.read_wrdata(where / "bias.txt", ["ref_in", *taps])
    time, half = table["time"], vdd / 2
    launches = [t for t in fit.crossings(time, table["ref_in"], half) if t > ENABLE_AT]
    edges = fit.follow_edges([fit.crossings(time, table[tap], half) for tap in taps], launches)
    delays = fit.clean_delays(launches, edges)
    start, rise, settled = fit.bias_start(delays, ENABLE_AT, line["line_fixed_ns"] / fit.NANO)
    return {"bias_start_ns": start * fit.NANO, "bias_rise_ns": rise * fit.NANO, "bias_settle_ns": settled * fit.NANO}


# FIT AND MODEL
def measure_line(where, header, netlist, vdd, beside=False):
    """Constants and figures of every block but the bias start. beside runs the detector's
    bisection beside the code sweep."""
    ports = subcircuit_ports(CORE, "mandl_core")
    deck, segments = sweep_deck(header, netlist, vdd, ports)
    run = start_ngspice(where, "sweep", deck)
    try:
        if beside:
            detector = measure_detector(where, header, netlist, vdd)
        finish_ngspice(where, run)
    finally:
        stop_ngspice(run)
    if not beside:
        detector = measure_detector(where, header, netlist, vdd)
    sweep = read_sweep(where / "sweep.txt", segments, vdd)
    weights, unit, dac_base, dac_worst = fit.fit_dac(sweep["currents"])
    line, rms_ns = fit.fit_line(sweep["points"], weights)
    worst_ns = max(abs(fit.line_delay(line, c, f) - d) for c, f, d in sweep["points"])

    samples = []
    for index, after, ratio in sweep["steps"]:
        old, new = segments[index - 1][2:4], segments[index][2:4]
        samples.append((after, fit.code_current(line, *old), fit.code_current(line, *new), ratio))
    lag = fit.fit_lag(samples, line)

    constants = {"format": fit.FORMAT, **line, "lag_ns": lag, "pd_offset_ps": detector["pd_offset_ps"],
                 "pd_window_ps": detector["pd_window_ps"], "bank_lag_ps": detector["bank_lag_ps"],
                 "flop_ready_ns": detector["flop_ready_ns"], "p0_lag_ns": sweep["p0_lag_ns"],
                 "clock_lag_ns": sweep["clock_lag_ns"], "retime_ns": sweep["retime_ns"], **fit.DUTY_PLAN}
    figures = {"delay_fit_rms_ps": rms_ns * 1e3, "delay_fit_worst_ps": worst_ns * 1e3,
               "bank_window_ps": detector["bank_window_ps"], "dac_unit_ua": unit * 1e6, "dac_base_units": dac_base,
               "dac_fit_worst_lsb": dac_worst}
    for (coarse, fine, delay), (_, _, amperes) in zip(sweep["points"], sweep["currents"]):
        print(f"code {coarse}/{fine}: {delay * 1e3:.1f} ps on the transistors, {fit.line_delay(line, coarse, fine) * 1e3:.1f} ps "
              f"fitted, DAC {amperes * 1e6:.3f} uA")
    return constants, figures


def with_bias(where, header, netlist, vdd, constants, figures):
    bias = measure_bias(where, header, netlist, vdd, constants)
    return (constants | {"bias_start_ns": bias["bias_start_ns"], "bias_rise_ns": bias["bias_rise_ns"]},
            figures | {"bias_settle_ns": bias["bias_settle_ns"]})


def measure(where, header, netlist, vdd):
    return with_bias(where, header, netlist, vdd, *measure_line(where, header, netlist, vdd))


def run_model(where, constants_path, seed):
    binary = compile_logic(where, "mandl_model_top", MODEL_SOURCES, "model.vvp")
    done = subprocess.run(["vvp", "-n", str(binary), f"+constants={constants_path}", f"+seed={seed}"],
                          capture_output=True, text=True, cwd=where)
    (where / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise BenchError(f"the model run failed, see {where / 'model.log'}")
    for line in done.stdout.split("\n"):
        if line.startswith(("lock at", "ASSERTION", "no lock", "HOP ASSERTION", "no hop", "duty at")):
            print(line)
    figures = fit.model_figures(done.stdout, FIGURES)
    hops = fit.model_figures(done.stdout, ("hops_checked",))["hops_checked"]
    if hops != HOP_CASES:
        raise BenchError(f"the model's hop case checked {hops:g} hops, not {HOP_CASES}")
    sweep = fit.lock_sweep(done.stdout)
    if sorted(sweep) != SWEEP_MHZ:
        raise BenchError(f"the model's sweep ran {sorted(sweep)} MHz, not 200 to 400 MHz in 20 MHz steps")
    figures["lock_time_worst_us"] = max(sweep.values())

    # The duty corrector's constants are the plan's until the dcc block is built and fitted.
    print("duty cases on the plan's corrector constants, not fitted from a dcc block, which is not built yet")
    settle = fit.duty_settle(done.stdout)
    if settle is None:
        reasons = "; ".join(f"{mhz} MHz and {percent}%: {reason}"
                            for (mhz, percent), (value, reason) in fit.duty_cases(done.stdout).items() if value is None)
        print(f"model bench: duty settling not measured, a case did not settle ({reasons})", file=sys.stderr)
        print(f"duty settling: not measured, a case did not settle ({reasons})")
    else:
        figures["duty_settle_us"] = settle
    return figures


# TRANSISTOR LOOP FROM A PRESET
# The whole transistor loop deck runs from a preset 12 fine steps below the 400 MHz lock code that
# the fitted line and detector offset predict, the same step as the loop bench's settling run. The
# host writes the preset right after reset, and the DAC holds it until the logic takes over. The run
# stops a fixed count of reference cycles after the start. At tt and ff the logic took the DAC after
# about 40 cycles, held the preset 17 more and first reversed 56 cycles after its first step, so the
# 48 cycles that the comparison needs after the reversal ended near cycle 162. The stop leaves about
# six codes of the fast-gear approach to spare.
LOOP_DECK = ROOT / "bench" / "loop_full.sp"
LOOP_SOURCES = ("bench/mandl_logic_cosim.sv", *LOGIC_SOURCES)
PRESET_STEPS = 12
AGREE_PERIOD_PS = 2500.0
AGREE_STOP_CYCLES = 184
AGREE_AFTER_REVERSAL = 48  # cycles the comparison needs from the transistors' first reversal
LOOP_MAY_FAIL = ("lock_at", "lock_after_preset_ns")  # the run may end before the lock flag rises

# The deck holds en high from the start, so the bias starts at its working point, and the preset
# reaches the DAC 0.3 ns into the run. P8 had settled within 0.1 ps of its held error by cycle 40,
# and the restart write reaches the logic only then, so the bias wait is cut to one cycle, the
# shortest that the logic takes.
AGREE_WAIT_CYCLES = 1


def compile_logic(where, top, sources, name, parameters=()):
    binary = where / name
    command = ["iverilog", "-g2012", "-Wall", "-Wno-sensitivity-entire-vector", "-I", str(ROOT / "rtl"), "-s", top,
               "-o", str(binary),
               *(f"-P{top}.{key}={value}" for key, value in parameters), *(str(ROOT / source) for source in sources)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{top} does not compile: {compiled.stderr.strip()[:400]}")
    return binary


def drawn_line_include(line):
    """True for a deck's include of the line's SPICE level, which the sign-off netlist replaces."""
    included = re.match(r"(?i)^\.include\s+['\"]?([^'\"\s]+)", line.strip())
    return bool(included) and Path(included[1]).name == LINE_LEVEL


def inline(path):
    """A deck's lines with the bench files that it includes written out, so that its logic model can be changed."""
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).split("\n"):
        if drawn_line_include(line):
            continue
        included = re.match(r"(?i)^\.include\s+['\"]?(bench/[^'\"\s]+)", line.strip())
        lines += inline(ROOT / included[1]) if included else [line]
    return lines


def set_parameters(lines, values):
    """The deck's lines with each named .param line replaced by the value given."""
    changed = list(lines)
    for name, value in values.items():
        found = [index for index, line in enumerate(changed) if re.match(rf"(?i)^\.param\s+{name}\s*=", line.strip())]
        if len(found) != 1:
            raise BenchError(f"{LOOP_DECK} has {len(found)} .param lines for {name}, not one")
        changed[found[0]] = f".param {name}={value}"
    return changed


def loop_deck(header, netlist, logic, parameters=None):
    lines = inline(LOOP_DECK)[1:]
    models = [index for index, line in enumerate(lines) if re.search(r"sim_args\s*=", line)]
    if len(models) != 1:
        raise BenchError(f"{LOOP_DECK} has {len(models)} d_cosim models, not one")
    lines[models[0]] = re.sub(r'sim_args\s*=\s*\["[^"]*"\]', f'sim_args=["./{logic.name}"]', lines[models[0]])
    lines = set_parameters(lines, parameters or {})
    return "\n".join(["mandl agree bench: the transistor loop from a preset", f'.include "{header}"',
                      f'.include "{netlist}"', *lines])


def fitted_lock_code(constants, period_ps):
    """The code that the host's search would find on the fitted line, whose P8 error reads long
    of the detector's offset."""
    # model_frequencies imports this module, so its search is imported here
    from model_frequencies import search_code

    return search_code(constants, (period_ps + constants["pd_offset_ps"]) * 1e-3)


def start_loop(where, header, netlist, lock):
    parameters = [("PRESET_STEPS", PRESET_STEPS), ("WAIT_CYCLES", AGREE_WAIT_CYCLES), ("LOCK_COARSE", lock[0]),
                  ("LOCK_FINE", lock[1])]
    logic = compile_logic(where, "mandl_logic_cosim", LOOP_SOURCES, "agree_logic.vvp", parameters)
    period = AGREE_PERIOD_PS * 1e-12
    values = {"period": f"{period:.6g}", "stop": f"{AGREE_STOP_CYCLES * period:.6g}", "cycles": AGREE_AFTER_REVERSAL}
    return start_ngspice(where, "loop", loop_deck(header, netlist, logic, values))


def loop_settling(where, run, vdd):
    """The transistor loop's trace from the first reference edge after the logic drives the DAC, and
    the transient's run time in seconds."""
    log = finish_ngspice(where, run, LOOP_MAY_FAIL)
    seconds = analysis_seconds(log, "the transistor loop")
    handed = re.findall(r"(?m)^handed_at\s*=\s*(\S+)", log)
    try:
        handed_at = float(handed[-1])
    except (IndexError, ValueError):
        raise BenchError("the loop run printed no time at which the logic took the DAC") from None

    taps = fit.read_wrdata(where / "loop_taps.txt", ["p0", "p8"])
    codes = fit.read_wrdata(where / "loop_codes.txt", ["coarse3", "coarse2", "coarse1", "coarse0", "units"])
    half = vdd / 2

    def code_at(moment):
        index = max(0, bisect.bisect_right(codes["time"], moment) - 1)
        coarse = sum(8 >> bit for bit in range(4) if codes[f"coarse{3 - bit}"][index] > half)
        return coarse, round(codes["units"][index] / vdd)

    p0 = fit.crossings(taps["time"], taps["p0"], half)
    p8 = fit.crossings(taps["time"], taps["p8"], half)
    return fit.loop_trace(p0, p8, code_at, handed_at), seconds


def model_settling(where, constants_path, seed, coarse, units, cycles, name="step", period_ps=AGREE_PERIOD_PS,
                   may_assert=False):
    """The step model's trace and assertion count. Any assertion fails the run unless may_assert."""
    binary = compile_logic(where, "mandl_step_top", STEP_SOURCES, "step.vvp")
    done = subprocess.run(["vvp", "-n", str(binary), f"+constants={constants_path}", f"+seed={seed}",
                           f"+period_ps={period_ps}", f"+preset_coarse={coarse}", f"+preset_count={8 * units}",
                           f"+cycles={cycles}"], capture_output=True, text=True, cwd=where)
    log = where / f"{name}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise BenchError(f"the step model run failed, see {log}")
    return fit.step_trace(done.stdout), settling_assertions(done.stdout, log, may_assert)


def settling_assertions(text, log, may_assert=False):
    """The assertion count of a step model run, which must match its ASSERTION lines."""
    count = fit.model_figures(text, ("model_assertions",))["model_assertions"]
    lines = sum(line.startswith("ASSERTION") for line in text.split("\n"))
    if count != lines:
        raise BenchError(f"the step model counts {count:g} assertions and prints {lines}, see {log}")
    if count and not may_assert:
        raise BenchError(f"the model asserted in its settling run ({lines} assertions), see {log}")
    return lines


def compare(transistor, trace):
    """Both runs are aligned on their first tracking step, and compared from the transistors' first reversal.

    transistor starts with the preset held on the DAC, and trace is the model's run that holds it somewhere.
    """
    _, coarse, units = transistor[0]
    step, _ = fit.after_first_step(transistor)
    moved = fit.first_move(transistor)
    reversal = fit.first_reversal(transistor) - moved
    if len(transistor) - moved - reversal < AGREE_AFTER_REVERSAL:
        raise BenchError(f"the transistor run ends {len(transistor) - moved - reversal} cycles after its first "
                         f"reversal, under {AGREE_AFTER_REVERSAL}")
    fit.check_settled(transistor)

    model = fit.from_preset(trace, coarse, units)
    model_step, _ = fit.after_first_step(model)
    model_moved = fit.first_move(model)
    model_reversal = fit.first_reversal(model) - model_moved
    model = model[:model_moved + len(transistor) - moved]
    reaches = fit.reach(transistor), fit.reach(model)
    transistor, model = transistor[moved:], model[model_moved:]
    print(f"preset {coarse}/{units}: a step of {step:.1f} ps on the transistors and {model_step:.1f} ps in the model")
    print(f"first reversal {reversal} cycles after the first step, from code {fit.code_name(transistor[reversal - 1])}, "
          f"on the transistors and {model_reversal} cycles, from {fit.code_name(model[model_reversal - 1])}, in the model")

    errors = [error for error, _, _ in transistor[reversal:]]
    model_errors = [error for error, _, _ in model[reversal:]]
    return {"step_error_pct": fit.step_error(errors, model_errors, step), "step_initial_ps": step,
            "step_cycles": len(errors), "reversal_cycle": reversal, "model_reversal_cycle": model_reversal,
            "reach_units": reaches[0], "model_reach_units": reaches[1], "reach_gap_units": abs(reaches[1] - reaches[0])}


def agree(where, constants_path, loop, vdd, seed):
    transistor, seconds = loop_settling(where, loop, vdd)
    _, coarse, units = transistor[0]

    # The model prints from the restart write, which comes a bias wait before the preset reaches the DAC.
    trace, assertions = model_settling(where, constants_path, seed, coarse, units, len(transistor) + 400)
    figures = compare(transistor, trace) | {"step_model_assertions": assertions, "loop_analysis_s": seconds}

    # The same comparison against the model with its lag doubled shows what the comparison resolves.
    # That model is wrong on purpose, so its assertions are counted and fail nothing.
    constants = fit.read_constants(constants_path.read_text())
    constants["lag_ns"] *= 2
    doubled = where / "model_constants_lag_doubled.txt"
    fit.write_constants(constants, doubled, ["The fitted constants with lag_ns doubled"])
    trace, assertions = model_settling(where, doubled, seed, coarse, units, len(transistor) + 400, "step_lag_doubled",
                                       may_assert=True)
    print("with the model's lag doubled:")
    slower = compare(transistor, trace)
    figures |= {"lag_doubled_step_error_pct": slower["step_error_pct"],
                "lag_doubled_reach_units": slower["model_reach_units"], "lag_doubled_reach_gap_units": slower["reach_gap_units"],
                "lag_doubled_model_assertions": assertions}
    return figures


def dither_across_range(where, constants, constants_path, seed):
    # A line that cannot lock somewhere in the range still has its lock time and relock figures,
    # so the range's dither is left out and said to be unmeasured rather than stopping the bench.
    import model_frequencies as frequencies  # it imports this module
    try:
        return frequencies.across_range(where, constants, constants_path, seed)
    except frequencies.FrequencyError as error:
        print(f"model bench: dither across the range not measured: {error}", file=sys.stderr)
        print(f"dither across the range: not measured ({error})")
        return {}


def save_constants(where, constants):
    path = where / "model_constants.txt"
    fit.write_constants(constants, path, [f"Fitted at {os.environ.get('SIGNOFF_CORNER', 'no corner')} by bench/model.py"])
    return path


def main(argv):
    mode = argv[1] if len(argv) > 1 else ""
    if mode not in ("model", "agree"):
        print("usage: model.py model|agree", file=sys.stderr)
        return 2
    loop = None
    try:
        where, header, netlist, vdd, seed = conditions()
        if mode == "model":
            constants, figures = measure(where, header, netlist, vdd)
            constants_path = save_constants(where, constants)
            figures |= run_model(where, constants_path, seed)
            figures |= dither_across_range(where, constants, constants_path, seed)
        else:
            # The detector runs beside the code sweep, and the bias start beside the loop, so that
            # two simulations run at a time, as in the loop bench.
            constants, figures = measure_line(where, header, netlist, vdd, beside=True)
            lock = fitted_lock_code(constants, AGREE_PERIOD_PS)
            loop = start_loop(where, header, netlist, lock)
            constants, figures = with_bias(where, header, netlist, vdd, constants, figures)
            figures |= {"fitted_lock_coarse": lock[0], "fitted_lock_fine": lock[1]}
            figures |= agree(where, save_constants(where, constants), loop, vdd, seed)
    except (BenchError, fit.FitError) as error:
        stop_ngspice(loop)
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name in fit.CONSTANT_NAMES[1:]:
        print(f"{name} = {constants[name]:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
