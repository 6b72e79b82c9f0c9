#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model  # noqa: E402

RTL = ROOT / "rtl" / "kisrail_ctrl.sv"
WRAPPER = ROOT / "benches" / "kisrail_ctrl_cosim.sv"
RESET_BENCH = ROOT / "benches" / "kisrail_ctrl_reset_tb.sv"

# MODES
SENSE, SHORT, INJECT = "sense", "short", "inject"
REQUEST = {0: SENSE, 1: SHORT, 2: INJECT, 3: SENSE}
SELECTS = ("sel_sense", "sel_short", "sel_inject")
CONTROLS = (*SELECTS, "inj_en")
SELECT_OF = {SENSE: "sel_sense", SHORT: "sel_short", INJECT: "sel_inject"}

# SEQUENCE
PERIOD = 20e-9          # s, 50 MHz, the fastest clock of the pin table
EDGE = 1e-9             # s, rise and fall of every pin driver
LEAD = 10e-9            # s from a TM change to the first rising edge
EDGES = 5               # rising edges from a TM change to the new select
SLOT = 3e-6             # s for one change, its burst and the settling of OUT
POR_RISE = 0.8e-6       # s, POR_N high, as the detector releases it once VDDD is up
RESET_RISE = 1.0e-6     # s, RST_N released after power-up
FIRST_SLOT = 3.0e-6     # s
RESET_WIDTH = 100e-9    # s, RST_N low in a test mode
LOAD = 1.5              # A, 15 mV in the shunt, so that sense, short and inject read apart
STEPS = (("tm", 1), ("tm", 2), ("tm", 0), ("tm", 2), ("tm", 1), ("tm", 0), ("tm", 2), ("tm", 3),
         ("tm", 1), ("tm", 2), ("reset", 2), ("clock", 2), ("tm", 0))

# SAMPLING
# Each sample of the controls is taken 8 ns after the driver starts an edge. The path through the
# bridges and Icarus takes about 2.5 ns, and the next edge of the burst comes 20 ns after.
AFTER_EDGE = 8e-9
BEFORE_EDGE = 2e-9
# An unknown output of the RTL leaves its bridge at half of VDDD, so a sample within 80% of the
# threshold is counted as a failure whatever the expected level.
UNDEFINED = 0.8
# The reset swaps the selects asynchronously in one step. The analog non-overlap of the selector
# keeps the switches apart there, so the overlap check skips the bridges' edge after RST_N falls.
RESET_SWAP = 4e-9

# OUT TOLERANCE
# OUT - VREF is compared with gain x (input + offset) of the fitted model. The model departs from
# that by its output resistance against the current that OUT returns to VREF (under 0.01%), by its
# rail and supply terms at the bench's operating point (a few uV input-referred) and by settling
# (more than 15 time constants at a pole above 1 MHz). 0.2% of the reading and 0.2 mV at OUT hold
# with margin and still refuse a wrong mode or a test voltage off by a factor of 2.
OUT_FRACTION = 0.002
OUT_FLOOR = 0.2e-3      # V at OUT
SLOWEST_POLE = 1.0e6    # Hz, below which the settling window is too short

TRACE = ("time", "v(clk)", "v(sel_sense)", "v(sel_short)", "v(sel_inject)", "v(inj_en)", "v(out)", "v(vref)",
         "v(inp)", "v(inn)")
ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no convergence|"
                   r"iteration limit reached|cannot|can't|not found|unable to|unknown model|mismatched", re.I | re.M)


class LogicError(Exception):
    pass


# SCHEDULE

@dataclass
class Slot:
    kind: str                       # tm, reset or clock
    start: float                    # s, the TM change, the fall of RST_N or the start of a burst
    tm: int
    before: str                     # controller mode at the start
    after: str                      # mode that the controller must reach
    edges: list = field(default_factory=list)
    end: float = 0.0                # s, OUT is read here


def schedule(steps=STEPS):
    """Slots after power-up, each with its rising edges and the modes before and after."""
    slots, mode = [], SENSE
    for index, (kind, tm) in enumerate(steps):
        start = FIRST_SLOT + index * SLOT
        if kind in ("tm", "clock"):
            edges = [start + LEAD + k * PERIOD for k in range(EDGES)]
            slot = Slot(kind, start, tm, mode, REQUEST[tm], edges)
        elif kind == "reset":
            slot = Slot(kind, start, tm, mode, SENSE)
        else:
            raise LogicError(f"unknown step {kind}")
        slot.end = start + SLOT - 2 * LEAD
        slots.append(slot)
        mode = slot.after
    return slots


def power_up_slot():
    """The interval after reset release in which the controller must hold sense."""
    return Slot("power", RESET_RISE, 0, SENSE, SENSE, [], FIRST_SLOT - 2 * LEAD)


def stop_time(slots):
    return slots[-1].start + SLOT


def expected_controls(before, after, edges_seen):
    """Controls after a number of rising edges since a TM change (0 is before the first).
    TM passes two synchroniser flip-flops, then every select is low for two cycles, and inj_en
    covers inject from the start of that break on entry until its end on exit."""
    if before == after or edges_seen < 3:
        mode, enable = before, before == INJECT
    elif edges_seen < EDGES:
        mode, enable = None, INJECT in (before, after)
    else:
        mode, enable = after, after == INJECT
    levels = {name: name == SELECT_OF.get(mode) for name in SELECTS}
    levels["inj_en"] = enable
    return levels


# STIMULUS

def pwl(name, plus, minus, points, level):
    """A PWL driver of logic levels from (time, high) pairs with EDGE ramps."""
    values, state = [(0.0, points[0][1])], points[0][1]
    for time, high in points[1:]:
        if high != state:
            values += [(time, state), (time + EDGE, high)]
            state = high
    fields = " ".join(f"{time:.12g} {{{level} * {int(high)}}}" for time, high in values)
    return f"{name} {plus} {minus} pwl({fields})"


def clock_points(slots):
    points = [(0.0, False)]
    for slot in slots:
        for edge in slot.edges:
            points += [(edge, True), (edge + PERIOD / 2, False)]
    return points


def stimulus(slots):
    tm, reset = [(0.0, 0)], [(0.0, False), (RESET_RISE, True)]
    for slot in slots:
        if slot.kind == "tm":
            tm.append((slot.start, slot.tm))
        elif slot.kind == "reset":
            reset += [(slot.start, False), (slot.start + RESET_WIDTH, True)]
    return [
        "vcm rail_stim rail_source dc 0",
        "vps vdd_stim vdd_source dc 0",
        "vpsd vddd_stim vddd_source dc 0",
        f"iload shunt_lo 0 dc {LOAD}",
        pwl("vclk", "clk_drive", "0", clock_points(slots), "vddd"),
        pwl("vrst", "rst_drive", "0", reset, "vddd"),
        pwl("vpor", "por_drive", "0", [(0.0, False), (POR_RISE, True)], "vddd"),
        "rpor por_drive POR_N 200",
        pwl("vtm1", "tm1_drive", "0", [(time, bool(code & 2)) for time, code in tm], "vddd"),
        pwl("vtm0", "tm0_drive", "0", [(time, bool(code & 1)) for time, code in tm], "vddd"),
    ]


def logic_lines(vvp):
    """Pins into the RTL through bridges at half of VDDD, and the controls back at VDDD levels."""
    return [
        "apins [CLK RST_N POR_N TM1 TM0] [clk_d rst_d por_d tm1_d tm0_d] pin_bridge",
        ".model pin_bridge adc_bridge in_low={vddd / 2} in_high={vddd / 2}",
        "actrl [clk_d rst_d por_d tm1_d tm0_d] [sense_d short_d inject_d enable_d] controller",
        f'.model controller d_cosim simulation="ivlng" sim_args=["{vvp}"]',
        "acontrols [sense_d short_d inject_d enable_d] [sel_sense sel_short sel_inject inj_en] control_bridge",
        ".model control_bridge dac_bridge out_low=0 out_high={vddd} out_undef={vddd / 2} t_rise=1n t_fall=1n",
    ]


def deck(osdi, vvp, parameters, slots):
    return "\n".join([
        *model.model_head(osdi, parameters, "Kisrail controller around the channel model"),
        *stimulus(slots),
        *logic_lines(vvp),
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "save " + " ".join(TRACE[1:]),
        f"tran 0.5n {stop_time(slots):.9g} 0 50n",
        "wrdata trace.txt " + " ".join(TRACE[1:]),
        ".endc", ".end", ""])


# RUNS

def run(command, folder, what, timeout=1800):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (Path(folder) / f"{what}.log").write_text(log)
    if done.returncode != 0:
        raise LogicError(f"{what} exited with {done.returncode}: {log.strip()[-400:]}")
    return log


def compile_controller(folder, top, sources, name):
    target = Path(folder).resolve() / f"{name}.vvp"
    for source in sources:
        if not Path(source).is_file():
            raise LogicError(f"missing {source}")
    run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(target), *map(str, sources)], folder, f"{name}_compile")
    return target


def cosimulate(folder, osdi, parameters, slots, rtl=RTL):
    vvp = compile_controller(folder, "kisrail_ctrl_cosim", [WRAPPER, rtl], "cosim")
    (Path(folder) / "logic.sp").write_text(deck(osdi, vvp, parameters, slots))
    check_log(run(["ngspice", "-b", "logic.sp"], folder, "logic"))
    return read_trace(Path(folder) / "trace.txt")


def check_log(log):
    """ngspice goes on when d_cosim cannot load the controller, so its messages void the run."""
    match = ERROR.search(log)
    if match:
        raise LogicError(f"ngspice reported: {match[0].strip()}")


def reset_test(folder, rtl=RTL):
    """The reset testbench in Icarus alone; it prints x_outputs and the number of checks."""
    vvp = compile_controller(folder, "kisrail_ctrl_reset_tb", [RESET_BENCH, rtl], "reset")
    log = run(["vvp", "-n", str(vvp)], folder, "reset")
    found = model.figures(log, ["x_outputs", "x_checks"])
    if found["x_checks"] < 1:
        raise LogicError("the reset testbench made no check")
    return int(found["x_outputs"])


# TRACE

def read_trace(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LogicError(f"no trace: {error}") from None
    if not lines:
        raise LogicError(f"{Path(path).name} is empty")
    header = lines[0].split()
    missing = [name for name in TRACE if name not in header]
    if missing:
        raise LogicError(f"{Path(path).name} holds no column {', '.join(missing)}")
    try:
        rows = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise LogicError(f"{Path(path).name} holds an unreadable number") from None
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != len(header):
        raise LogicError(f"{Path(path).name} has ragged or too few rows")
    if not np.all(np.isfinite(rows)):
        raise LogicError(f"{Path(path).name} holds a value that is not finite")
    trace = {name: rows[:, header.index(name)] for name in TRACE}
    if np.any(np.diff(trace["time"]) < 0):
        raise LogicError(f"{Path(path).name} runs backwards in time")
    return trace


def level(trace, name, time):
    return float(np.interp(time, trace["time"], trace[name]))


def rising_edges(trace, threshold, start, stop):
    time, clock = trace["time"], trace["v(clk)"]
    above = clock > threshold
    crossings = np.flatnonzero(~above[:-1] & above[1:]) + 1
    return [float(time[index]) for index in crossings if start <= time[index] < stop]


# CHECKS

def runs(mask):
    """Indices at which the stretches of a boolean trace that are true begin."""
    mask = np.asarray(mask, dtype=bool)
    if not mask.size:
        return []
    return ([0] if mask[0] else []) + [int(index) + 1 for index in np.flatnonzero(mask[1:] & ~mask[:-1])]


def check_controls(trace, slot, threshold):
    failures = []
    if slot.kind == "power":
        instants = [(POR_RISE / 2, "in reset at power-up"), (slot.end, "after power-up")]
        wanted = [expected_controls(SENSE, SENSE, 0)] * 2
    elif slot.kind == "reset":
        instants = [(slot.start + RESET_WIDTH / 2, "in reset"), (slot.start + 2 * RESET_WIDTH, "after reset")]
        wanted = [expected_controls(SENSE, SENSE, 0)] * 2
    else:
        instants = [(slot.edges[0] - BEFORE_EDGE, "before edge 1")] if slot.edges else []
        instants += [(edge + AFTER_EDGE, f"after edge {k + 1}") for k, edge in enumerate(slot.edges)]
        instants.append((slot.end, "at the end of the slot"))
        wanted = [expected_controls(slot.before, slot.after, k) for k in range(len(slot.edges) + 1)]
        wanted.append(expected_controls(slot.before, slot.after, EDGES if slot.edges else 0))
    for (time, when), levels in zip(instants, wanted):
        volts = {name: level(trace, f"v({name})", time) for name in CONTROLS}
        high = {name: volts[name] > threshold for name in CONTROLS}
        for name in CONTROLS:
            if abs(volts[name] - threshold) < UNDEFINED * threshold:
                failures.append(f"{slot.kind} to {slot.after} at {time * 1e6:.4f} us, {name} "
                                f"at {volts[name]:.3f} V {when}")
            elif high[name] != levels[name]:
                failures.append(f"{slot.kind} to {slot.after} at {time * 1e6:.4f} us, {name} "
                                f"{'high' if high[name] else 'low'} {when}")
    if slot.edges and slot.before != slot.after:
        time = trace["time"]
        inside = (time >= slot.edges[2] + AFTER_EDGE) & (time <= slot.edges[EDGES - 1] + BEFORE_EDGE)
        for name in SELECTS:
            for index in runs(inside & (trace[f"v({name})"] > threshold)):
                failures.append(f"{slot.kind} to {slot.after}: {name} high in the break at {time[index] * 1e6:.4f} us")
    last = {name: level(trace, f"v({name})", slot.end) > threshold for name in SELECTS}
    if sum(last.values()) != 1:
        failures.append(f"{slot.kind} to {slot.after}: {sum(last.values())} selects high at the end of the slot")
    return failures


def check_edges(trace, slots, threshold):
    """The bench's own clock must give exactly the scheduled edges; anything else voids the run."""
    for slot in slots:
        seen = rising_edges(trace, threshold, slot.start, slot.start + SLOT)
        if len(seen) != len(slot.edges) or any(abs(a - b) > 2 * EDGE for a, b in zip(seen, slot.edges)):
            raise LogicError(f"the slot at {slot.start * 1e6:.3f} us has {len(seen)} rising edges, "
                             f"not {len(slot.edges)}")


def check_overlap(trace, slots, threshold):
    """At every point after power-up at most one select is high, and inj_en is high with sel_inject."""
    time = trace["time"]
    high = {name: trace[f"v({name})"] > threshold for name in CONTROLS}
    watched = time >= RESET_RISE
    for slot in slots:
        if slot.kind == "reset":
            watched &= ~((time >= slot.start) & (time < slot.start + RESET_SWAP))
    count = sum(high[name].astype(int) for name in SELECTS)
    failures = [f"two selects high together from {time[index] * 1e6:.4f} us"
                for index in runs(watched & (count > 1))]
    failures += [f"sel_inject high with inj_en low from {time[index] * 1e6:.4f} us"
                 for index in runs(watched & high["sel_inject"] & ~high["inj_en"])]
    return failures


def expected_output(mode, parameters, drop):
    """OUT - VREF of the fitted model in a mode, with drop the shunt drop at the Kelvin taps."""
    signal = {SENSE: drop, SHORT: 0.0, INJECT: parameters["test_voltage"]}[mode]
    return parameters["gain"] * (signal + parameters["offset"])


def output_error(trace, slot, parameters):
    time = slot.end
    drop = level(trace, "v(inp)", time) - level(trace, "v(inn)", time)
    reading = level(trace, "v(out)", time) - level(trace, "v(vref)", time)
    return reading - expected_output(slot.after, parameters, drop), reading


def check_output(trace, slot, parameters):
    error, reading = output_error(trace, slot, parameters)
    if abs(error) > OUT_FRACTION * abs(reading - error) + OUT_FLOOR:
        return [f"{slot.kind} to {slot.after}: OUT - VREF {reading * 1e3:.3f} mV, {error * 1e3:+.3f} mV "
                f"from the model"]
    return []


def worst(values):
    values = list(values)
    if not values:
        raise LogicError("nothing to take the worst of")
    return max(values, key=abs)


def check(trace, slots, parameters, vddd):
    """Every failure of the controller in a trace, one line each."""
    threshold = vddd / 2
    if trace["time"][0] > RESET_RISE or trace["time"][-1] < slots[-1].end:
        raise LogicError("the trace does not span the sequence")
    check_edges(trace, slots, threshold)
    failures = []
    for slot in [power_up_slot(), *slots]:
        failures += check_controls(trace, slot, threshold)
        failures += check_output(trace, slot, parameters)
    failures += check_overlap(trace, slots, threshold)
    return failures


# FIT

def fitted_parameters(folder):
    """Parameters of the model at the run's corner, from block runs of this bench's own."""
    parameters = model.fit(folder)
    for name in ("gain", "offset", "test_voltage", "pole"):
        if name not in parameters or not np.isfinite(parameters[name]):
            raise LogicError(f"the fit gave no {name}")
    if parameters["pole"] < SLOWEST_POLE:
        raise LogicError(f"the fitted pole {parameters['pole']:.4g} Hz is too slow for the slots")
    return parameters


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vddd = float(os.environ["SIGNOFF_VDDD"])
    except (KeyError, ValueError):
        print("logic: SIGNOFF_VDDD is not set", file=sys.stderr)
        return 1
    try:
        x_outputs = reset_test(folder)
        parameters = fitted_parameters(folder)
        osdi = model.compile_model(folder)
        slots = schedule()
        trace = cosimulate(folder, osdi, parameters, slots)
        failures = check(trace, slots, parameters, vddd)
        errors = [output_error(trace, slot, parameters)[0] for slot in [power_up_slot(), *slots]]
    except (LogicError, model.ModelError, subprocess.TimeoutExpired, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    (folder / "failures.txt").write_text("".join(f"{line}\n" for line in failures))
    for line in failures:
        print(f"logic: {line}", file=sys.stderr)
    print(f"failures = {len(failures)}")
    print(f"x_outputs = {x_outputs}")
    print(f"out_error_mv = {worst(errors) * 1e3:.4f}")
    print(f"model_gain_vv = {parameters['gain']:.5f}")
    print(f"model_test_voltage_mv = {parameters['test_voltage'] * 1e3:.4f}")
    print(f"model_offset_uv = {parameters['offset'] * 1e6:.3f}")
    print(f"model_pole_mhz = {parameters['pole'] / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
