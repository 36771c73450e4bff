"""Delay against temperature for one arc, one colour per supply."""

import math
from pathlib import Path

Series = dict[float, list[tuple[float, float]]]


def _check(title: str, name: str, series: Series) -> None:
    for supply, points in series.items():
        if not isinstance(supply, (int, float)) or not math.isfinite(supply):
            raise ValueError(f"{title}: {name} supply {supply!r} is not a finite voltage")
        if not points:
            raise ValueError(f"{title}: no {name} points at {supply} V")
        for point in points:
            try:
                temp, delay = point
            except (TypeError, ValueError):
                raise ValueError(f"{title}: {name} point {point!r} at {supply} V is not a (°C, ps) pair") from None
            if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (temp, delay)):
                raise ValueError(f"{title}: {name} point {point!r} at {supply} V is not finite")


def plot_arc(path: Path, title: str, measured: Series, fitted: Series, unseen: Series, generator: str,
             quantity: str = "delay") -> Path:
    """Measured points, fitted curve and unseen runs of one arc, written as a PNG."""
    if not measured:
        raise ValueError(f"{title}: no measured delays to plot")
    for name, series in (("measured", measured), ("fitted", fitted), ("unseen", unseen)):
        _check(title, name, series)

    # Agg is selected before pyplot is imported, so a headless run never looks for a display
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D

    supplies = sorted(set(measured) | set(fitted) | set(unseen))
    colours = {supply: f"C{index % 10}" for index, supply in enumerate(supplies)}

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    try:
        # data per supply
        for supply in supplies:
            colour = colours[supply]
            if supply in fitted:
                temps, delays = zip(*sorted(fitted[supply]))
                axes.plot(temps, delays, color=colour, linewidth=1.2)
            if supply in measured:
                temps, delays = zip(*measured[supply])
                axes.plot(temps, delays, linestyle="none", marker="o", color=colour)
            if supply in unseen:
                temps, delays = zip(*unseen[supply])
                axes.plot(temps, delays, linestyle="none", marker="s", markerfacecolor="none", color=colour)

        # legend, supplies then marker kinds
        handles = [Line2D([], [], color=colours[supply], linewidth=4, label=f"{supply:.2f} V") for supply in supplies]
        handles.append(Line2D([], [], linestyle="none", marker="o", color="black", label="measured"))
        if fitted:
            handles.append(Line2D([], [], color="black", linewidth=1.2, label="fit"))
        if unseen:
            handles.append(Line2D([], [], linestyle="none", marker="s", markerfacecolor="none", color="black",
                                  label="unseen run"))
        axes.legend(handles=handles, fontsize=8, loc="upper left", bbox_to_anchor=(1.02, 1.0), borderaxespad=0)

        axes.set_title(title, fontsize=10)
        axes.set_xlabel("temperature (°C)")
        axes.set_ylabel(f"{quantity} (ps)")
        axes.grid(True, color="0.9")
        figure.text(0.99, 0.01, generator, ha="right", va="bottom", fontsize=6, color="0.4")
        figure.tight_layout(rect=(0, 0.03, 1, 1))

        # no Software entry, so the bytes do not change with the matplotlib version
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(path, format="png", dpi=100, metadata={"Software": None})
    finally:
        plt.close(figure)
    return path
