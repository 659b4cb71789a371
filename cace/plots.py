"""Noise density and mismatch histograms of the bandgap, from signoff's run folders."""

import math
import os
import re
import sys

# the curves of the noise plot: (corner, temperature in C)
NOISE_RUNS = [("tt", 27), ("ss", 27), ("ff", 27), ("sf", 27), ("fs", 27), ("sf", -40)]
NOISE_OUTPUTS = [("vref", "VREF"), ("vcore", "VCORE")]
# the band that bench/noise.tcl integrates, which every spectrum must cover
NOISE_LOW = 10.0
NOISE_HIGH = 1e5
# relative distance at which a sweep point counts as a band edge, as in bench/noise.tcl
NOISE_EDGE = 1e-6

# the mismatch samples: corner, temperatures in C, and the least count, as
# the spread row of signoff/bandgap.limits.toml asks
SAMPLE_CORNER = "tt"
SAMPLE_TEMPERATURES = [-40, 27, 125]
SAMPLE_LEAST = 30

# a number as bench/wrdata.tcl accepts it: no nan, no inf
NUMBER = re.compile(r"^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$")


class PlotError(Exception):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise PlotError(f"there is no file '{path}'")
    try:
        with open(path, errors="replace") as stream:
            return stream.read()
    except OSError as error:
        raise PlotError(f"'{path}' cannot be read: {error.strerror}")


def run_folder(path):
    if not os.path.isdir(path):
        raise PlotError(f"there is no run folder '{path}'")
    return path


def spectrum(path):
    """The rows (frequency, density) of an onoise_spectrum that ngspice's
    wrdata wrote with wr_singlescale and wr_vecnames, read as bench/noise.tcl
    reads it (noise::spectrum), with the checks of its integral: rising
    frequencies, positive densities, and the band of 10 Hz to 100 kHz."""
    names = None
    rows = []
    for index, line in enumerate(read_text(path).split("\n"), start=1):
        fields = line.split()
        if not fields:
            continue
        if names is None:
            if NUMBER.match(fields[0]):
                raise PlotError(f"'{path}' begins with numbers, not with the vector names that wr_vecnames writes")
            if len(fields) != 2:
                raise PlotError(f"'{path}' names {len(fields)} columns, not 2: '{line.strip()}'")
            names = fields
            continue
        if len(fields) != 2:
            raise PlotError(f"line {index} of '{path}' holds {len(fields)} fields, not 2: '{line.strip()}'")
        for field in fields:
            if not NUMBER.match(field):
                raise PlotError(f"line {index} of '{path}' holds '{field}', which is not a number: '{line.strip()}'")
        rows.append((index, float(fields[0]), float(fields[1])))
    if names is None:
        raise PlotError(f"'{path}' is empty")
    for name, pattern in zip(names, ("frequency", "onoise_spectrum")):
        if name.lower() != pattern:
            raise PlotError(f"'{path}' has the columns '{' '.join(names)}', where '{name}' should be '{pattern}'")
    if len(rows) < 2:
        raise PlotError(f"'{path}' holds {len(rows)} points, too few for a spectrum")
    previous = 0.0
    for index, frequency, density in rows:
        if not frequency > previous:
            raise PlotError(f"line {index} of '{path}' has the frequency {frequency:g} Hz after {previous:g} Hz, "
                            "where the sweep must rise from above zero")
        if not density > 0:
            raise PlotError(f"line {index} of '{path}' has the density {density:g} V/rtHz, "
                            "where every density must be above zero")
        previous = frequency
    first, last = rows[0][1], rows[-1][1]
    if first > NOISE_LOW * (1 + NOISE_EDGE) or last < NOISE_HIGH * (1 - NOISE_EDGE):
        raise PlotError(f"'{path}' runs from {first:g} to {last:g} Hz and does not cover "
                        f"{NOISE_LOW:g} to {NOISE_HIGH:g} Hz")
    return [frequency for _, frequency, _ in rows], [density for _, _, density in rows]


def integral(frequencies, densities):
    """The squared density integrated from NOISE_LOW to NOISE_HIGH, in Vrms,
    each interval taken as a power law in f, as bench/noise.tcl does
    (noise::integral)"""
    total = 0.0
    for f1, f2, v1, v2 in zip(frequencies, frequencies[1:], densities, densities[1:]):
        low, high = max(f1, NOISE_LOW), min(f2, NOISE_HIGH)
        if not high > low:
            continue
        s1 = v1 * v1
        slope = math.log(v2 * v2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(high / low)
        else:
            power = slope + 1
            total += s1 * f1 * ((high / f1) ** power - (low / f1) ** power) / power
    return math.sqrt(total)


def noise_spectra(spec):
    """{(corner, temperature): {output: (frequencies, densities)}}"""
    folder = os.path.join(spec, "noise")
    if not os.path.isdir(folder):
        raise PlotError(f"there is no folder '{folder}'")
    spectra = {}
    for corner, temperature in NOISE_RUNS:
        run = run_folder(os.path.join(folder, f"{corner}_temp_{temperature}"))
        spectra[corner, temperature] = {
            output: spectrum(os.path.join(run, f"noise_{output}.txt")) for output, _ in NOISE_OUTPUTS}
    return spectra


def printed_vref(path):
    """VREF that the op bench printed as 'vref_v = NUMBER', once"""
    lines = [line.strip() for line in read_text(path).split("\n") if re.match(r"^\s*vref_v\s*=", line)]
    if not lines:
        raise PlotError(f"'{path}' has no line 'vref_v = <number>'")
    if len(lines) > 1:
        raise PlotError(f"'{path}' has {len(lines)} lines 'vref_v = ...', not one: {' | '.join(lines)}")
    value = lines[0].split("=", 1)[1].strip()
    if not NUMBER.match(value):
        raise PlotError(f"'{path}' holds '{lines[0]}', whose value is not a number")
    return float(value)


def sample_vrefs(spec):
    """{temperature: [VREF of sample 1, 2, ...]}, each with at least SAMPLE_LEAST samples"""
    folder = os.path.join(spec, "op")
    if not os.path.isdir(folder):
        raise PlotError(f"there is no folder '{folder}'")
    entries = os.listdir(folder)
    vrefs = {}
    for temperature in SAMPLE_TEMPERATURES:
        stem = f"{SAMPLE_CORNER}_temp_{temperature}_sample_"
        numbers = sorted(int(entry[len(stem):]) for entry in entries
                         if entry.startswith(stem) and entry[len(stem):].isdigit())
        if len(numbers) < SAMPLE_LEAST:
            missing = [f"{stem}{number}" for number in range(1, max(numbers + [SAMPLE_LEAST]) + 1)
                       if number not in numbers]
            raise PlotError(f"'{folder}' holds {len(numbers)} folders {stem}N, fewer than the "
                            f"{SAMPLE_LEAST} mismatch samples at {SAMPLE_CORNER}, {temperature} C; "
                            f"missing {', '.join(missing[:5])}" + (", ..." if len(missing) > 5 else ""))
        values = []
        for number in range(1, numbers[-1] + 1):
            run = run_folder(os.path.join(folder, f"{stem}{number}"))
            values.append(printed_vref(os.path.join(run, "run.log")))
        vrefs[temperature] = values
    return vrefs


def statistics(values):
    """mean and sample sigma (n - 1), as signoff's sigma/mean takes them in spec/values.csv"""
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def draw_noise(pyplot, spectra, path):
    figure, axes = pyplot.subplots(1, 2, figsize=(12, 5), sharex=True)
    for (output, label), ax in zip(NOISE_OUTPUTS, axes):
        for corner, temperature in NOISE_RUNS:
            frequencies, densities = spectra[corner, temperature][output]
            cold = temperature != 27
            ax.loglog(frequencies, densities, linestyle="--" if cold else "-", linewidth=2.0 if cold else 1.4,
                      label=f"{corner}, {temperature} C: {1e6 * integral(frequencies, densities):.1f} uVrms")
        ax.set_title(f"at {label}")
        ax.set_xlabel("frequency (Hz)")
        ax.set_ylabel("output noise density (V/\u221aHz)")
        ax.set_xlim(NOISE_LOW, NOISE_HIGH)
        ax.grid(True, which="major", alpha=0.5)
        ax.grid(True, which="minor", alpha=0.15)
        ax.legend(title="corner, temperature: integral", fontsize="small")
    figure.suptitle("Output noise density of the bandgap, .noise from 10 Hz to 100 kHz")
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    pyplot.close(figure)


def draw_histograms(pyplot, vrefs, path):
    # the same bins in every panel, so that their spreads compare
    every = [value for temperature in SAMPLE_TEMPERATURES for value in vrefs[temperature]]
    low, high = min(every), max(every)
    if high == low:
        low, high = low - 1e-4, high + 1e-4
    bins = [low + (high - low) * index / 12 for index in range(13)]
    figure, axes = pyplot.subplots(1, len(SAMPLE_TEMPERATURES), figsize=(15, 4.8), sharex=True)
    for temperature, ax in zip(SAMPLE_TEMPERATURES, axes):
        values = vrefs[temperature]
        mean, sigma = statistics(values)
        ax.hist(values, bins=bins, color="tab:blue", alpha=0.75, edgecolor="black", label=f"{len(values)} samples")
        ax.axvline(mean, color="tab:red", linewidth=2, label=f"mean {mean:.4f} V")
        for side in (-1, 1):
            ax.axvline(mean + side * 3 * sigma, color="tab:red", linestyle="--", linewidth=1,
                       label="mean \u00b1 3 sigma" if side == 1 else None)
        ax.set_title(f"{SAMPLE_CORNER}, {temperature} C: sigma/mean = {100 * sigma / mean:.3f} %")
        ax.set_xlabel("VREF (V)")
        ax.set_ylabel("samples")
        ax.ticklabel_format(axis="x", useOffset=False)
        ax.yaxis.get_major_locator().set_params(integer=True)
        ax.legend(fontsize="small")
    figure.suptitle(f"Untrimmed VREF under mismatch, {SAMPLE_CORNER} corner")
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    pyplot.close(figure)


def main(arguments):
    if len(arguments) != 2:
        print("usage: plots.py SPEC_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    spec, out = arguments
    try:
        if not os.path.isdir(spec):
            raise PlotError(f"there is no spec folder '{spec}'")
        spectra = noise_spectra(spec)
        vrefs = sample_vrefs(spec)
        try:
            import matplotlib
            matplotlib.use("Agg")
            from matplotlib import pyplot
        except ImportError as error:
            raise PlotError(f"matplotlib cannot be imported by '{sys.executable}': {error}")
        try:
            os.makedirs(out, exist_ok=True)
        except OSError as error:
            raise PlotError(f"the folder '{out}' cannot be made: {error.strerror}")
        for name, draw, data in (("noise_density.png", draw_noise, spectra),
                                 ("vref_histogram.png", draw_histograms, vrefs)):
            path = os.path.join(out, name)
            try:
                draw(pyplot, data, path)
            except OSError as error:
                raise PlotError(f"'{path}' cannot be written: {error.strerror}")
            print(f"wrote {path}")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
