import math

from . import network


def psrr_plot(results, ctxs, chosen, path):
    """PSRR of the chosen core at every corner, RF intact and shorted, VBST following VIN."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for index, ctx in enumerate(ctxs):
        r = results[chosen][ctx.name]
        colour = colours[index % len(colours)]
        for key, style, label in (("curve", "-", ctx.name), ("curve_short", ":", None)):
            freqs = [f for f, _, _ in r[key]]
            values = [-network.db(vout) for _, vout, _ in r[key]]
            axes.semilogx(freqs, values, style, color=colour, linewidth=1.2, label=label)
    axes.axhline(40, color="black", linewidth=0.8)
    axes.axvline(1e6, color="grey", linewidth=0.6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title(f"{chosen}: predicted PSRR at VIN = 1.5 V, 10 mA (solid RF intact, dotted RF shorted)")
    axes.title.set_fontsize(9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    # no timestamp, so the file only changes with the figures
    figure.savefig(path, metadata={"Software": "ankpsr model --plot", "CreationDate": None} if str(path).endswith(".pdf")
                   else {"Software": "ankpsr model --plot"})
    plt.close(figure)
