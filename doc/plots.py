#!/usr/bin/env python3
"""Figures of the datasheet from the run folders of one sign-off run.

usage: doc/plots.py BUILD [OUT]

BUILD is the folder that holds spec/<bench>/<corner>/ of the sign-off run (build/signoff/txpll
after `make signoff`), and OUT the folder for the PNG files (doc/ by default). Every figure
is read from the files that the benches left in BUILD, and a missing file stops that figure
and makes the script exit with an error after the others are written.
"""

import math
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss", "ff"]
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
F_REF = 250e6
RATIOS = [15, 16, 17]


class Missing(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise Missing(f"no {path}")
    return path.read_text()


def printed(path):
    """Every `name = number` line, repeated names kept in order."""
    figures = {}
    for line in read_text(path).splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            figures.setdefault(match[1], []).append(float(match[2]))
        except ValueError:
            pass
    return figures


def one(figures, name, path):
    if name not in figures:
        raise Missing(f"no {name} in {path}")
    return figures[name][0]


def save(figure, path):
    figure.savefig(path, dpi=90, metadata={"Software": None})
    plt.close(figure)


def dco_curves(spec, target):
    figure, axis = plt.subplots(figsize=(7, 3.6))
    for index, corner in enumerate(CORNERS):
        path = spec / "dco" / corner / "dco_bands.txt"
        bands = {}
        for line in read_text(path).splitlines()[1:]:
            band, fine, freq = line.split()
            bands.setdefault(int(band), {})[int(fine)] = float(freq) / 1e9
        if sorted(bands) != list(range(64)) or any(sorted(codes) != [0, 127] for codes in bands.values()):
            raise Missing(f"{path} does not hold every band at fine 0 and 127")

        # each band is drawn as the span from fine 0 to fine 127, offset a little to keep the corners apart
        positions = [band + (index - 1) * 0.25 for band in range(64)]
        axis.vlines(positions, [bands[band][0] for band in range(64)], [bands[band][127] for band in range(64)],
                    color=COLOURS[corner], linewidth=1.6, label=corner)
    axis.axhspan(3.75, 4.25, color="0.85", zorder=0, label="3.75 to 4.25 GHz")
    axis.set_xlabel("band (each bar spans fine 0 to 127)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_xlim(-1, 64)
    axis.legend(fontsize=8, loc="upper left")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, target)


def transitions(path):
    table = {}
    lines = read_text(path).splitlines()
    if not lines or lines[0].split()[:3] != ["seed", "code", "dt_ps"]:
        raise Missing(f"{path} has no header line")
    for line in lines[1:]:
        fields = line.split()
        table.setdefault(int(fields[0]), {})[int(fields[1])] = float(fields[2])
    for seed, codes in table.items():
        if sorted(codes) != list(range(1, 13)):
            raise Missing(f"{path} lacks codes of seed {seed}")
    return table


def inl(codes, lsb):
    step = (codes[12] - codes[1]) / 11
    return [(codes[k] - codes[1] - (k - 1) * step) / lsb for k in range(1, 13)]


def tdc_transfer(spec, target):
    # the mismatch bench measures at N = 16, whose T_dco/20 is the LSB of its INL
    lsb = 1e12 / (F_REF * 16 * 20)
    single = transitions(spec / "tdc_mismatch" / "tt" / "transitions.txt")
    doubled_path = spec / "tdc_mismatch" / "tt_wire_scale_2" / "transitions.txt"
    doubled = transitions(doubled_path) if doubled_path.is_file() else {}

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4))
    for seed, codes in sorted(single.items()):
        lags = [codes[k] for k in range(1, 13)]
        style = {"color": "black", "linewidth": 1.4, "zorder": 3} if seed == 0 else {"color": "tab:blue", "alpha": 0.35, "linewidth": 0.8}
        left.step(lags + [lags[-1] + lsb], range(1, 14), where="post", **style)
    left.set_xlabel("FB lag behind the start (ps)")
    left.set_ylabel("ones in the code")
    left.set_title("transitions, 16 seeds and seed 0 (black)")
    left.grid(alpha=0.3)

    worst = {}
    for label, table, colour in (("1x", single, "tab:blue"), ("2x", doubled, "tab:orange")):
        for seed, codes in sorted(table.items()):
            if seed == 0:
                continue
            values = inl(codes, lsb)
            right.plot(range(1, 13), values, color=colour, alpha=0.3, linewidth=0.7)
            peak = max(abs(value) for value in values)
            if peak > worst.get(label, (0, None))[0]:
                worst[label] = (peak, seed, values)
    for label, colour, style in (("1x", "tab:blue", "-"), ("2x", "tab:orange", "--")):
        if label in worst:
            peak, seed, values = worst[label]
            right.plot(range(1, 13), values, color=colour, linewidth=1.8, linestyle=style,
                       label=f"{label} wire load, worst seed {seed}, {peak:.3f} LSB")
    right.axhline(2, color="tab:red", linestyle="--", linewidth=1)
    right.axhline(-2, color="tab:red", linestyle="--", linewidth=1)
    right.set_xlabel("code")
    right.set_ylabel("INL (LSB of T_dco/20)")
    right.set_title("INL against the end-point line, tt")
    right.set_xticks(range(1, 13))
    right.legend(fontsize=7, loc="lower left")
    right.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, target)


def settling_cycles(path):
    cycles = []
    for line in read_text(path).splitlines():
        fields = line.split()
        if fields and fields[0] == "cycle":
            cycles.append((int(fields[1]), float(fields[3]) * 1e12, float(fields[4])))
    if not cycles:
        raise Missing(f"no cycle lines in {path}")
    return cycles


def model_cycles(path):
    cycles = []
    for line in read_text(path).splitlines()[1:]:
        fields = line.split()
        cycles.append((int(fields[0]), float(fields[2]) * 1e12, float(fields[3])))
    if not cycles:
        raise Missing(f"no cycles in {path}")
    return cycles


def lock_transient(spec, target):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True, height_ratios=[2, 1])
    for corner in CORNERS:
        run = settling_cycles(spec / "lock" / corner / "settling" / "run.log")
        model = model_cycles(spec / "lock" / corner / "agreement" / "model.txt")
        colour = COLOURS[corner]
        upper.plot([c for c, _, _ in run], [lag - run[0][1] for _, lag, _ in run], color=colour,
                   marker=".", markersize=3, linewidth=1, label=f"{corner}, settling run")
        upper.plot([c for c, _, _ in model], [lag - model[0][1] for _, lag, _ in model], color=colour,
                   linestyle="--", linewidth=1, label=f"{corner}, model")
        lower.step([c for c, _, _ in run], [fine for _, _, fine in run], where="post", color=colour, linewidth=1)
    upper.set_ylabel("REF to FB move (ps)")
    upper.legend(fontsize=7, ncol=3)
    upper.grid(alpha=0.3)
    lower.set_ylabel("fine code")
    lower.set_xlabel("reference cycle after the 60 ps step")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, target)


def phase_noise(spec, target):
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4), width_ratios=[3, 2])
    offsets = [10 ** (4 + k / 20) for k in range(81)]
    f_out = 16 * F_REF
    for corner in CORNERS:
        folder = spec / "model" / corner
        params = printed(folder / f"{corner}.params")
        converter = printed(folder / "tdc_figures.txt")
        white = 10 ** (one(params, "dco_white_dbc_1mhz", folder / f"{corner}.params") / 10)
        flicker = one(params, "dco_flicker_corner_hz", folder / f"{corner}.params")
        colour = COLOURS[corner]

        dco = [10 * math.log10(white * (1e6 / f) ** 2 * (1 + flicker / f)) for f in offsets]
        left.semilogx(offsets, dco, color=colour, label=f"{corner}, DCO free-running")

        # sampled white time noise on the REF grid, referred to the output
        for name, style in (("chain_noise", ":"), ("dll_noise", "-.")):
            sigma = one(converter, name, folder / "tdc_figures.txt")
            level = 10 * math.log10((2 * math.pi * f_out * sigma) ** 2 / F_REF)
            left.semilogx([offsets[0], F_REF / 2], [level, level], color=colour, linestyle=style, linewidth=1)

        bandwidth = printed(folder / "figures.txt").get("bw_mhz", [])
        if len(bandwidth) == 3:
            left.axvline(bandwidth[1] * 1e6, color=colour, linewidth=0.6, alpha=0.6)
    left.plot([], [], color="0.4", linestyle=":", label="converter chains, white")
    left.plot([], [], color="0.4", linestyle="-.", label="both DLLs, white")
    left.set_xlim(1e4, 1e8)
    left.set_xlabel("offset from 4 GHz (Hz)")
    left.set_ylabel("L(f) (dBc/Hz)")
    left.set_title("noise sources before the loop, N = 16")
    left.legend(fontsize=6.5, loc="lower left")
    left.grid(alpha=0.3, which="both")

    width = 0.13
    for index, corner in enumerate(CORNERS):
        for shift, (suffix, hatch) in enumerate((("", None), ("_wire_scale_2", "//"))):
            path = spec / "model" / f"{corner}{suffix}" / "figures.txt"
            if suffix and not path.is_file():
                continue
            jitter = printed(path).get("jitter_ps", [])
            if len(jitter) != 3:
                raise Missing(f"{path} does not hold jitter_ps at the three ratios")
            positions = [r + (index * 2 + shift - 2.5) * width for r in range(3)]
            right.bar(positions, jitter, width, color=COLOURS[corner], hatch=hatch, edgecolor="white",
                      label=f"{corner} {'2x' if suffix else '1x'}")
    right.axhline(5, color="tab:red", linestyle="--", linewidth=1)
    right.set_xticks(range(3), [f"N = {ratio}" for ratio in RATIOS])
    right.set_ylabel("jitter, 10 kHz to 100 MHz (ps)")
    right.set_ylim(0, 5.5)
    right.legend(fontsize=6.5, ncol=3, loc="upper center")
    right.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    save(figure, target)


def cold_start(spec, target):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    width = 0.13
    for index, corner in enumerate(CORNERS):
        for shift, (suffix, hatch) in enumerate((("", None), ("_wire_scale_2", "//"))):
            path = spec / "model" / f"{corner}{suffix}" / "figures.txt"
            if suffix and not path.is_file():
                continue
            times = printed(path).get("coldstart_us", [])
            if len(times) != 3:
                raise Missing(f"{path} does not hold coldstart_us at the three ratios")
            positions = [r + (index * 2 + shift - 2.5) * width for r in range(3)]
            axis.bar(positions, times, width, color=COLOURS[corner], hatch=hatch, edgecolor="white",
                     label=f"{corner} {'2x' if suffix else '1x'}")
    axis.axhline(5, color="tab:red", linestyle="--", linewidth=1)
    axis.set_xticks(range(3), [f"N = {ratio}" for ratio in RATIOS])
    axis.set_ylabel("release of rst_n to locked (us)")
    axis.set_ylim(0, 5.5)
    axis.legend(fontsize=7, ncol=3, loc="upper center", bbox_to_anchor=(0.5, -0.12))
    axis.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    save(figure, target)


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    spec = pathlib.Path(sys.argv[1]) / "spec"
    out = pathlib.Path(sys.argv[2]) if len(sys.argv) == 3 else pathlib.Path(__file__).resolve().parent
    if not spec.is_dir():
        sys.exit(f"plots.py: no {spec}")
    out.mkdir(parents=True, exist_ok=True)

    # an old picture is removed first, so that a figure that fails can't keep the last run's
    plots = {"dco_tuning.png": dco_curves, "tdc_transfer.png": tdc_transfer, "lock_transient.png": lock_transient,
             "phase_noise.png": phase_noise, "cold_start.png": cold_start}
    failed = []
    for name, plot in plots.items():
        (out / name).unlink(missing_ok=True)
        try:
            plot(spec, out / name)
        except (Missing, ValueError, IndexError) as error:
            print(f"plots.py: {plot.__name__}: {error}", file=sys.stderr)
            failed.append(plot.__name__)
    if failed:
        sys.exit(f"plots.py: no figure from {', '.join(failed)}")


if __name__ == "__main__":
    main()
