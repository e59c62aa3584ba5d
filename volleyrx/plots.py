import csv

import numpy as np

from . import wrdata


def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    return pyplot


def waves(path, out, periods=3):
    """S1 and S2 outputs of the gain bench over its last periods at 32 Mb/s."""
    table = wrdata.read_table(path, "time")
    time = table["time"]
    period = 31.25e-9
    keep = time >= time[-1] - periods * period
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    nanoseconds = time[keep] * 1e9
    axes[0].plot(nanoseconds, table["v(clk)"][keep], color="0.6", label="CLK")
    for stage, colour in (("s1", "tab:blue"), ("s2", "tab:red")):
        for side, style in (("p", "-"), ("n", "--")):
            axes[0].plot(nanoseconds, table[f"v(xdut.{stage}{side})"][keep], style, color=colour,
                         label=f"{stage.upper()}{side.upper()}")
        difference = table[f"v(xdut.{stage}p)"] - table[f"v(xdut.{stage}n)"]
        axes[1].plot(nanoseconds, 1e3 * difference[keep], color=colour, label=f"{stage.upper()} differential")
    axes[0].set_ylabel("V")
    axes[0].legend(ncol=3, fontsize=7, loc="lower left")
    axes[1].set_ylabel("mV")
    axes[1].set_xlabel("time (ns)")
    axes[1].legend(fontsize=7)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def gain(paths, out):
    """Two-stage gain of every corner and crossing from the spec/values.csv of sign-off runs."""
    rows = {"gain_fast": [], "gain_slow": []}
    for path in paths:
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                where = row["where"].replace(".0 ", " ").replace("temp=85.0", "temp=85")
                if row["row"] in rows and where not in dict(rows[row["row"]]):
                    rows[row["row"]].append((where, float(row["value"])))
    if not all(rows.values()):
        raise ValueError(f"{', '.join(paths)}: no gain rows")
    pyplot = _pyplot()
    figure, axis = pyplot.subplots(figsize=(6.4, 3.6))
    labels = [where for where, _ in rows["gain_fast"]]
    position = np.arange(len(labels))
    axis.bar(position - 0.2, [value for _, value in rows["gain_fast"]], 0.4, label="32 Mb/s")
    axis.bar(position + 0.2, [dict(rows["gain_slow"]).get(where, np.nan) for where in labels], 0.4, label="4 Mb/s")
    axis.axhline(24, color="tab:blue", linestyle=":")
    axis.axhline(30, color="tab:orange", linestyle=":")
    axis.set_xticks(position, [label.replace(" temp=", "\n").replace(" vdd=", " C\n") + " V" for label in labels],
                    fontsize=6)
    axis.set_ylabel("gain (dB)")
    axis.legend(fontsize=7)
    axis.grid(axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def wake(path, out, en_time):
    """CLK, DOUT and READY of a wake record, from EN."""
    table = wrdata.read_table(path, "time")
    nanoseconds = table["time"] * 1e9
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(3, 1, figsize=(6.4, 3.8), sharex=True)
    for axis, name in zip(axes, ("v(clk)", "v(dout)", "v(ready)")):
        axis.plot(nanoseconds, table[name], color="tab:blue", linewidth=0.8)
        axis.axvline(en_time * 1e9, color="tab:red", linestyle=":")
        axis.set_ylabel(name[2:-1].upper())
        axis.set_yticks([0, 1.2])
        axis.grid(alpha=0.3)
    axes[0].text(en_time * 1e9, 0.6, " EN", color="tab:red", fontsize=8)
    axes[-1].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def ber(path, out):
    """Model error rate against input amplitude from a csv of amplitude_mv, bits, errors."""
    with open(path, newline="") as handle:
        rows = [(float(row["amplitude_mv"]), int(row["bits"]), int(row["errors"]))
                for row in csv.DictReader(handle)]
    if not rows:
        raise ValueError(f"{path}: no points")
    pyplot = _pyplot()
    figure, axis = pyplot.subplots(figsize=(6.4, 3.6))
    seen = [(amplitude, errors / bits) for amplitude, bits, errors in rows if errors]
    bound = [(amplitude, 1.0 / bits) for amplitude, bits, errors in rows if not errors]
    if seen:
        axis.semilogy(*zip(*seen), "o-", color="tab:blue", label="errors counted")
    if bound:
        axis.semilogy(*zip(*bound), "v", color="tab:gray", label="no error (one over the bits)")
    axis.axhline(1e-6, color="tab:red", linestyle=":")
    axis.set_xlabel("input amplitude (mV peak differential)")
    axis.set_ylabel("error rate")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out, dpi=90)
