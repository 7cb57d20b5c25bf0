"""Datasheet plots."""

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402

from regsyn.datasheet import DatasheetError  # noqa: E402

# Size and resolution of every plot, which keep each PNG near 50 KB
SIZE = (6.4, 4.0)
DPI = 90

# Largest PNG that the datasheet commits
LARGEST = 200_000

COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    if path.stat().st_size > LARGEST:
        raise DatasheetError(f"{path} is {path.stat().st_size} bytes, over the datasheet's {LARGEST}")
    print(f"datasheet: drew {path}", flush=True)
    return path.name


def rate_points(series):
    """The plotted points of the rate plot: by corner, the input in nA against the extracted and model rates in
    kHz."""
    return {corner: [(current * 1e9, neuron, model) for current, neuron, model in points]
            for corner, points in series.items()}


def rate(series, path):
    points = rate_points(series)
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, found in points.items():
        currents = [current for current, _, _ in found]
        axes.plot(currents, [neuron for _, neuron, _ in found], "o", color=COLOURS.get(corner),
                  label=f"{corner} extracted")
        axes.plot(currents, [model for _, _, model in found], "-", color=COLOURS.get(corner), label=f"{corner} model")

    # Draw the slope-1 line through the nominal corner's lowest point
    reference = next(iter(points.values()))
    low_current, low_rate, _ = reference[0]
    high_current = reference[-1][0]
    axes.plot([low_current, high_current], [low_rate, low_rate * high_current / low_current], ":", color="grey",
              label="slope 1")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("input current into vmem (nA)")
    axes.set_ylabel("firing rate (kHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    return save(figure, path)


def dac_current(nominal, bands, codes, lsb, corner, path):
    """Each code's current at each corner without mismatch, and the band of mean +- 3 sigma over the samples at their
    corner; below, the same less code x the LSB at that corner, against half an LSB either side."""
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True)
    means = [mean for mean, _ in bands]
    errors = [3 * sigma for _, sigma in bands]
    for corner, values in nominal.items():
        upper.plot(codes, values, ".", color=COLOURS.get(corner), label=f"{corner}, no mismatch")
        lower.plot(codes, [value - code * lsb for code, value in zip(codes, values)], ".-",
                   color=COLOURS.get(corner), label=f"{corner}, no mismatch")
    upper.errorbar(codes, means, yerr=errors, fmt="none", ecolor="black", capsize=3,
                   label=f"{corner} samples, mean +- 3 sigma")
    lower.errorbar(codes, [mean - code * lsb for code, mean in zip(codes, means)], yerr=errors, fmt="none",
                   ecolor="black", capsize=3, label=f"{corner} samples, mean +- 3 sigma")
    for side in (-0.5, 0.5):
        lower.axhline(side * lsb, color="grey", linestyle="--")
    upper.set_ylabel("current into vmem (nA)")
    lower.set_ylabel(f"less code x LSB at {corner} (nA)")
    lower.set_xlabel("code; dashed lines at half an LSB")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7)
    return save(figure, path)


def dac_linearity(nominal_dnl, dnl_bands, nominal_inl, inl_bands, corner, path):
    """DNL and INL by code at each corner, with the band of mean +- 3 sigma over the samples at their corner."""
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True)
    for axes, nominal, bands, name in ((upper, nominal_dnl, dnl_bands, "DNL"), (lower, nominal_inl, inl_bands, "INL")):
        for corner, points in nominal.items():
            axes.plot([code for code, _ in points], [value for _, value in points], ".-", color=COLOURS.get(corner),
                      label=corner)
        codes = [code for code, _, _ in bands]
        axes.fill_between(codes, [low for _, low, _ in bands], [high for _, _, high in bands], color="grey",
                          alpha=0.3, label=f"{corner} samples, mean +- 3 sigma")
        axes.set_ylabel(f"{name} (LSB)")
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8)
    lower.set_xlabel("code")
    return save(figure, path)


def offset(offsets, mean, sigma, limits, path):
    """The histogram of the sampled offsets, with the mean, mean +- 3 sigma and the row's limits."""
    figure, axes = plt.subplots(figsize=SIZE)
    axes.hist(offsets, bins=12, color="tab:blue", edgecolor="black")
    axes.axvline(mean, color="black", label="mean")
    for side in (-3, 3):
        axes.axvline(mean + side * sigma, color="black", linestyle="--", label="mean +- 3 sigma" if side < 0 else None)
    for index, limit in enumerate(limits):
        axes.axvline(limit, color="tab:red", linestyle=":", label="limits" if index == 0 else None)
    axes.legend(fontsize=8)
    axes.set_xlabel("comparator input offset (mV)")
    axes.set_ylabel("samples")
    axes.grid(True, alpha=0.3)
    return save(figure, path)


def band(run, row):
    """The low and high ends of a 3 sigma row."""
    values = sorted(value for _, value in run.row_values(row))
    if len(values) != 2:
        raise DatasheetError(f"row {row} holds {len(values)} values where a band has 2")
    return values


def draw(context, out):
    """Draw every plot of the datasheet into out, and return their file names by plot."""
    dac = context["dac"]
    comparator = context["comparator"]
    corners = list(context["run"].corners)
    codes = dac["codes"]
    nominal_current = {corner: [dac["nominal"][corner][f"current_c{code:02d}_na"] for code in codes]
                       for corner in corners}
    nominal_dnl = {corner: [(code, dac["nominal"][corner][f"dnl_c{code:02d}"]) for code in codes[1:]]
                   for corner in corners}
    nominal_inl = {corner: [(0, 0.0)] + [(code, dac["nominal"][corner][f"inl_c{code:02d}"]) for code in codes[1:-1]]
                   + [(codes[-1], 0.0)] for corner in corners}
    run = context["run"]
    dnl_bands = [(code, *band(run, f"dac_dnl_c{code:02d}")) for code in codes[1:]]
    inl_bands = [(0, 0.0, 0.0)] + [(code, *band(run, f"dac_inl_c{code:02d}")) for code in codes[1:-1]] \
        + [(codes[-1], 0.0, 0.0)]
    return {
        "rate": rate(context["rates"]["series"], out / "rate.png"),
        "dac_current": dac_current(nominal_current, dac["resolution"]["bands"], codes,
                                   dac["lsb"][dac["sample_corner"]], dac["sample_corner"], out / "dac_current.png"),
        "dac_linearity": dac_linearity(nominal_dnl, dnl_bands, nominal_inl, inl_bands, dac["sample_corner"],
                                       out / "dac_linearity.png"),
        "offset": offset(comparator["offsets"], comparator["mean"], comparator["sigma"], comparator["limits"],
                         out / "offset.png"),
    }
