#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402

SEED = 7
DURATION = 1e-3                  # s
LOAD_LEVELS = (0.5, 4.5)         # A, 10% and 90% of full scale
DWELL = (2e-6, 40e-6)            # s, shortest and longest time at one load
LOAD_EDGE = 100e-9               # s
RIPPLE = ((10e-3, 1e6), (20e-3, 150e3))   # V and Hz of the rail's switching noise
SETTLE = 2e-6                    # s after a load edge before the error is read
MAX_STEP = 20e-9                 # s, 50 points a period of the fastest ripple


# LOAD PATTERN

def load_pattern(seed=SEED):
    """Times and levels of a load that switches between the two levels after random dwells."""
    generator = np.random.default_rng(seed)
    times, levels, edges = [0.0], [LOAD_LEVELS[0]], []
    now, level = 0.0, 0
    while True:
        now += generator.uniform(*DWELL)
        if now + LOAD_EDGE >= DURATION:
            break
        times += [now, now + LOAD_EDGE]
        levels += [LOAD_LEVELS[level], LOAD_LEVELS[1 - level]]
        edges.append(now)
        level = 1 - level
    return times, levels, edges


def pwl(times, levels):
    return "pwl(" + " ".join(f"{time:.9g} {level:.9g}" for time, level in zip(times, levels)) + ")"


# ERROR

def settled_error(time, drop, out, edges, settle=SETTLE):
    """Input-referred deviation of OUT from its straight line against the drop, away from every
    load edge. The line takes out gain and offset, so the rail ripple and the tails are left."""
    time, drop, out = (np.asarray(array, dtype=float) for array in (time, drop, out))
    if time.size < 10 or not (time.shape == drop.shape == out.shape):
        raise model.ModelError("the record is too short or ragged")
    quiet = np.ones(time.size, dtype=bool)
    for edge in edges:
        quiet &= ~((time >= edge) & (time < edge + LOAD_EDGE + settle))
    quiet &= time >= settle
    if quiet.sum() < 10:
        raise model.ModelError("no settled stretch in the record")
    slope, intercept = np.polyfit(drop[quiet], out[quiet], 1)
    if not 10.0 < slope < 40.0:
        raise model.ModelError(f"the transfer's slope is {slope:.3g} V/V")
    return (out[quiet] - intercept - slope * drop[quiet]) / slope, slope


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        parameters = model.fit(folder)
        osdi = model.compile_model(folder)
        times, levels, edges = load_pattern()
        lines = model.model_head(osdi, parameters, "Kisrail switching load with rail ripple, model")
        lines += model.quiet_sources("vcm") + [f"vcm rail_stim rail_noise dc 0 sin(0 {RIPPLE[0][0]} {RIPPLE[0][1]})",
                  f"vcm2 rail_noise rail_source dc 0 sin(0 {RIPPLE[1][0]} {RIPPLE[1][1]})",
                  "vsense sel_sense 0 dc {vddd}", "vshort sel_short 0 dc 0", "vinject sel_inject 0 dc 0",
                  "venable inj_en 0 dc 0",
                  f"iload shunt_lo 0 dc {LOAD_LEVELS[0]} {pwl(times, levels)}",
                  ".control", "set wr_singlescale", "set wr_vecnames",
                  f"tran {MAX_STEP} {DURATION} 0 {MAX_STEP}",
                  "let drop = v(rail) - v(shunt_lo)",
                  "wrdata ripple.txt drop v(out)",
                  ".endc", ".end"]
        model.simulate(folder, "ripple", lines)
        time, drop, out = model.read_columns(folder / "ripple.txt", 2)
        error, slope = settled_error(time, drop, out, edges)
    except (model.ModelError, subprocess.TimeoutExpired, OSError) as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 1
    print(f"load_edges = {len(edges)}")
    print(f"settled_error_uv = {np.max(np.abs(error)) * 1e6:.3f}")
    print(f"settled_error_rms_uv = {np.sqrt(np.mean(error ** 2)) * 1e6:.3f}")
    print(f"settled_gain_vv = {slope:.5f}")
    print(f"out_span_v = {np.max(out) - np.min(out):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
