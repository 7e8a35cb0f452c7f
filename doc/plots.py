#!/usr/bin/env python3
"""Figures of the datasheet from the run folders of one sign-off run.

usage: doc/plots.py BUILD [OUT [MODEL]]

BUILD is the folder that holds spec/<bench>/<corner>/ of the sign-off run (build/signoff/txpll
after `make signoff`), OUT the folder for the PNG files (doc/ by default) and MODEL the loop
model (build/bin/txpll_model by default). The phase noise and cold start figures come from
the model run on the parameter files that the run's model bench wrote, and the others are
read from the files that the benches left in BUILD. A missing file or a failed model run
stops that figure and makes the script exit with an error after the others are written.
"""

import pathlib
import re
import subprocess
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss", "ff"]
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
F_REF = 250e6
ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = {
    "all": ("every source", "black", 1.6),
    "dco_white": ("DCO white FM", "tab:blue", 0.9),
    "dco_flicker": ("DCO flicker FM", "tab:cyan", 0.9),
    "chains": ("converter chains", "tab:orange", 0.9),
    "dll1": ("DLL1", "tab:purple", 0.9),
    "dll2": ("DLL2", "tab:pink", 0.9),
    "quantisation": ("quantisation only", "0.55", 0.9),
}


class Missing(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise Missing(f"no {path}")
    return path.read_text()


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


def model_run(model, arguments):
    if not model.is_file():
        raise Missing(f"no model at {model}")
    result = subprocess.run([str(model), *map(str, arguments)], capture_output=True, text=True)
    if result.returncode != 0:
        raise Missing(f"{model.name} {' '.join(map(str, arguments))}: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if not match:
            raise Missing(f"{model.name} printed '{line}'")
        figures[match[1]] = float(match[2])
    return figures


def corner_params(spec, corner):
    path = spec / "model" / corner / f"{corner}.params"
    if not path.is_file():
        raise Missing(f"no {path}")
    return path


def columns(path, header):
    lines = read_text(path).splitlines()
    if not lines or lines[0].split() != header:
        raise Missing(f"{path} does not start with '{' '.join(header)}'")
    rows = [[float(field) for field in line.split()] for line in lines[1:]]
    if not rows or any(len(row) != len(header) for row in rows):
        raise Missing(f"{path} holds no rows or a short row")
    return {name: [row[k] for row in rows] for k, name in enumerate(header)}


def phase_noise(spec, target, model):
    figure, axes = plt.subplots(1, 3, figsize=(11, 3.8), sharey=True)
    header = ["offset_hz", "width_hz", *SOURCES]
    with tempfile.TemporaryDirectory() as scratch:
        for axis, corner in zip(axes, CORNERS):
            table = pathlib.Path(scratch) / f"{corner}_spectrum.txt"
            jitter = model_run(model, ["spectrum", corner_params(spec, corner), 16, table])
            spectrum = columns(table, header)
            for source, (label, colour, width) in SOURCES.items():
                axis.semilogx(spectrum["offset_hz"], spectrum[source], color=colour, linewidth=width,
                              zorder=3 if source == "all" else 2,
                              label=f"{label}, {jitter[f'jitter_{source}_ps']:.2f} ps")
            axis.set_title(f"{corner}, N = 16", fontsize=9)
            axis.set_xlim(1e4, 1e8)
            axis.set_xlabel("offset from 4 GHz (Hz)")
            axis.legend(fontsize=6.5, loc="lower left", title="jitter, 10 kHz to 100 MHz", title_fontsize=6.5)
            axis.grid(alpha=0.3, which="both")
    axes[0].set_ylabel("L(f) (dBc/Hz)")
    figure.tight_layout()
    save(figure, target)


def cold_start(spec, target, model):
    figure, axes = plt.subplots(3, 1, figsize=(7, 5.2), sharex=True)
    header = ["time_s", "state", "band", "fine", "code", "locked"]
    with tempfile.TemporaryDirectory() as scratch:
        for corner in CORNERS:
            table = pathlib.Path(scratch) / f"{corner}_cold.txt"
            start = model_run(model, ["coldstart", corner_params(spec, corner), 16, table])
            trace = columns(table, header)
            time = [t * 1e6 for t in trace["time_s"]]
            colour = COLOURS[corner]
            for axis, name in zip(axes, ("band", "fine", "code")):
                axis.step(time, trace[name], where="post", color=colour, linewidth=0.8,
                          label=f"{corner}, locked at {start['coldstart_us']:.2f} us")
                axis.axvline(start["coldstart_us"], color=colour, linewidth=0.6, linestyle="--")
    for axis, label in zip(axes, ("band", "fine code", "ones in the TDC code")):
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7, loc="lower right")
    axes[2].set_xlabel("time from the release of rst_n (us), N = 16")
    figure.tight_layout()
    save(figure, target)


def main():
    if len(sys.argv) not in (2, 3, 4):
        sys.exit(__doc__)
    spec = pathlib.Path(sys.argv[1]) / "spec"
    out = pathlib.Path(sys.argv[2]) if len(sys.argv) >= 3 else ROOT / "doc"
    model = pathlib.Path(sys.argv[3]) if len(sys.argv) == 4 else ROOT / "build" / "bin" / "txpll_model"
    if not spec.is_dir():
        sys.exit(f"plots.py: no {spec}")
    out.mkdir(parents=True, exist_ok=True)

    # an old picture is removed first, so that a figure that fails can't keep the last run's
    plots = {"dco_tuning.png": dco_curves, "tdc_transfer.png": tdc_transfer, "lock_transient.png": lock_transient,
             "phase_noise.png": phase_noise, "cold_start.png": cold_start}
    from_model = {phase_noise, cold_start}
    failed = []
    for name, plot in plots.items():
        (out / name).unlink(missing_ok=True)
        try:
            if plot in from_model:
                plot(spec, out / name, model)
            else:
                plot(spec, out / name)
        except (Missing, ValueError, IndexError) as error:
            print(f"plots.py: {plot.__name__}: {error}", file=sys.stderr)
            failed.append(plot.__name__)
    if failed:
        sys.exit(f"plots.py: no figure from {', '.join(failed)}")


if __name__ == "__main__":
    main()
