import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def columns(path, count):
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith(("#", "*")):
            continue
        if len(fields) < count:
            sys.exit(f"plots: {path}: short line: {line}")
        rows.append([float(x) for x in fields[:count]])
    if not rows:
        sys.exit(f"plots: {path}: no data")
    return list(zip(*rows))


def figures(folder):
    values = {}
    for log in sorted(Path(folder).glob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            name, sep, value = line.partition(" = ")
            if sep and name.strip().isidentifier():
                try:
                    values[name.strip()] = float(value.split()[0])
                except (ValueError, IndexError):
                    pass
    return values


def residue(run, out):
    vin, _, res = columns(Path(run) / "model_budget/tt/transfer.txt", 3)
    stage = figures(Path(run) / "stage/tt")
    points = []
    for j in range(7):
        try:
            v, d, e = stage[f"vin{j}_v"], stage[f"d{j}"], stage[f"err{j}_mv"]
        except KeyError:
            sys.exit(f"plots: stage/tt has no conversion {j}")
        points.append((v, 4 * v - (d - 3) * 0.8 + e * 1e-3))
    fig, axis = plt.subplots(figsize=(6, 3.6))
    axis.plot(vin, res, color="tab:blue", lw=1, label="model, tt block parameters")
    axis.plot(*zip(*points), "o", color="tab:red", ms=4, label="stage on transistors, core and flash extracted")
    for limit in (-0.8, 0.8):
        axis.axhline(limit, color="grey", lw=0.6, ls="--")
    axis.set_xlabel("differential input (V)")
    axis.set_ylabel("residue (V)")
    axis.set_title("residue against input, tt", fontsize=9)
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    fig.savefig(out, dpi=100)


def dnl(run, out):
    codes = [int(x) for x in columns(Path(run) / "model_budget/tt/ramp_layout.txt", 1)[0]]
    per_lsb = len(codes) / 1028
    first = {}
    for i, code in enumerate(codes):
        for k in range(max(first, default=-1) + 1, code + 1):
            first[k] = i
    steps = [(first[k + 1] - first[k]) / per_lsb - 1 for k in range(1, 1023) if k + 1 in first]
    if len(steps) != 1022:
        sys.exit(f"plots: ramp covers {len(steps)} of 1022 codes")
    fig, axis = plt.subplots(figsize=(6, 2.8))
    axis.plot(range(1, 1023), steps, color="tab:blue", lw=0.6)
    axis.set_xlabel("output code")
    axis.set_ylabel("DNL (LSB)")
    axis.set_ylim(-1, 1)
    axis.set_title("10-bit converter of this stage and an ideal 8-bit back end, model, tt", fontsize=9)
    axis.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=100)


def loop_gain(run, out):
    freq, mag, _, phase = columns(Path(run) / "ota_stab/tt/loopgain.txt", 4)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    top.semilogx(freq, mag, color="tab:blue")
    top.axhline(0, color="grey", lw=0.6)
    top.set_ylabel("|T| (dB)")
    bottom.semilogx(freq, phase, color="tab:red")
    bottom.axhline(-180, color="grey", lw=0.6)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_title("OTA differential loop gain, amplify configuration, tt (extracted OTA)", fontsize=9)
    for axis in (top, bottom):
        axis.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=100)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plots.py RUN_FOLDER OUT_FOLDER")
    run, out = Path(argv[1]), Path(argv[2])
    loop_gain(run, out / "loop_gain.png")
    residue(run, out / "residue.png")
    dnl(run, out / "dnl.png")


if __name__ == "__main__":
    main(sys.argv)
