#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
import trim  # noqa: E402

SIZE = (6.0, 3.6)
DPI = 90


def save(figure, path, note):
    figure.text(0.01, 0.01, note, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def run_folder(runs, bench, corner="tt"):
    folder = runs / "curves" / "spec" / bench / corner
    if not folder.is_dir():
        raise model.ModelError(f"no run of {bench} at {corner} under {runs}")
    return folder


# TRANSFER AND ERROR

def transfer(runs, out):
    _, drop, output = model.read_columns(run_folder(runs, "linearity") / "linearity.txt", 2)
    ideal = 0.3 + 20 * drop
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    left.plot(drop * 1e3, output, color="C0")
    left.set_xlabel("shunt drop (mV)")
    left.set_ylabel("OUT (V)")
    left.grid(alpha=0.3)
    right.plot(drop * 1e3, (output - ideal) / 20 * 1e6, color="C1")
    right.set_xlabel("shunt drop (mV)")
    right.set_ylabel("error, input-referred (uV)")
    right.grid(alpha=0.3)
    save(figure, out / "transfer.png", "transistors, core extracted, tt, code 16: make plots (benches/linearity.sp)")


# REJECTION

def rejection(runs, out):
    freq, gain, rail, supply = model.read_columns(run_folder(runs, "rejection") / "rejection.txt", 3)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(freq, rail, label="rail (CMRR)")
    axis.semilogx(freq, supply, label="3.3 V supply (PSRR)")
    axis.axhline(40, color="C0", linestyle=":", linewidth=0.8)
    axis.axhline(30, color="C1", linestyle=":", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("rejection, input-referred (dB)")
    axis.grid(alpha=0.3, which="both")
    axis.legend()
    save(figure, out / "rejection.png", "transistors, core extracted, tt, 25 mV, code 16: make plots (benches/rejection.sp)")


# STEP

def step(runs, out):
    time, drop, output = model.read_columns(run_folder(runs, "step") / "step.txt", 2)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(time * 1e6, output, label="OUT")
    axis.plot(time * 1e6, 0.3 + 20 * drop, linestyle="--", linewidth=0.8, label="0.3 V + 20 x drop")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.grid(alpha=0.3)
    axis.legend()
    save(figure, out / "step.png", "transistors, core extracted, tt, 2 pF: make plots (benches/step.sp)")


# OFFSET BEFORE AND AFTER TRIM

def sample_offsets(folder):
    log = (folder / "command.log").read_text()
    code = re.search(r"^trim_code = (\d+)$", log, re.M)
    worst = re.search(r"^offset_uv = (\S+)$", log, re.M)
    if not code or not worst:
        raise model.ModelError(f"{folder.name} printed no trim code or offset")
    code = int(code[1])
    before = trim.code_offsets(trim.read_columns(folder / "midscale_16.txt", ["v(code)", "v(out)"]), [16])[16]
    after = trim.code_offsets(trim.read_columns(folder / f"neighbours_{code}.txt", ["v(code)", "v(out)"]), [code])
    return before, after[code], float(worst[1])


def offset(runs, out):
    folders = sorted((runs / "trim" / "spec" / "trim").glob("tt_sample_*"))
    if not folders:
        raise model.ModelError("no trim samples")
    values = np.array([sample_offsets(folder) for folder in folders])
    figure, axis = plt.subplots(figsize=SIZE)
    bins = np.linspace(-2500, 2500, 41)
    axis.hist(values[:, 0], bins=bins, alpha=0.6, label="before trim, 27 C, 3.3 V")
    axis.hist(values[:, 1], bins=bins, alpha=0.8, label="after trim, 27 C, 3.3 V")
    axis.axvline(-500, color="0.3", linestyle=":", linewidth=0.8)
    axis.axvline(500, color="0.3", linestyle=":", linewidth=0.8)
    axis.set_xlabel("input offset (uV)")
    axis.set_ylabel("samples")
    axis.legend()
    save(figure, out / "offset.png",
         f"transistors with mismatch, core extracted, tt, {len(folders)} samples: make plots (trim bench)")
    print(f"offset after trim, worst over supply, rail and temperature: {values[:, 2].max():.1f} uV")


def main():
    runs, out = Path(sys.argv[1]), Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    try:
        transfer(runs, out)
        rejection(runs, out)
        step(runs, out)
        offset(runs, out)
    except (model.ModelError, trim.TrimError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
