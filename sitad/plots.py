"""Datasheet plots"""

import argparse
import csv
import json
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PLOTS = ROOT / "doc" / "plots"


def lock_transient(cycles_file, out, title):
    """Phase error and fine code against reference cycle, from a loop run's cycles.json."""
    rows = json.loads(Path(cycles_file).read_text())
    if not rows:
        raise ValueError(f"{cycles_file} holds no cycles")
    index = list(range(len(rows)))
    # A cycle with no divided edge within half a period holds no error; it is left as a gap
    error = [float("nan") if row["error"] is None else row["error"] * 1e12 for row in rows]
    fine = [row["fine"] for row in rows]
    lock = [row["lock"] for row in rows]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    top.plot(index, error, marker=".", lw=1)
    top.axhline(0, color="grey", lw=0.5)
    top.set_ylabel("divided - reference (ps)")
    top.set_title(title, fontsize=9)
    bottom.step(index, fine, where="post", label="fine code")
    bottom.set_ylabel("fine code")
    bottom.set_xlabel("reference cycle")
    rise = next((k for k, value in enumerate(lock) if value), None)
    if rise is not None:
        for axis in (top, bottom):
            axis.axvline(rise, color="green", lw=0.8, ls="--")
        bottom.text(rise + 0.5, min(fine), "lock", color="green", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)
    print(f"plots: wrote {out}")


def tuning_curves(csv_files, out):
    """Frequency against band at the lowest and highest fine code, one file per corner."""
    figure, axis = plt.subplots(figsize=(6, 4))
    for number, path in enumerate(csv_files):
        with open(path) as handle:
            rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
        if not rows:
            raise ValueError(f"{path} holds no rows")
        corner = rows[0]["corner"]
        for fine, style in (("0", "-"), ("96", "--")):
            points = [(int(row["band"]), float(row["frequency_hz"]) / 1e9)
                      for row in rows if row["fine"] == fine]
            if not points:
                raise ValueError(f"{path} has no rows at fine code {fine}")
            points.sort()
            axis.plot([p[0] for p in points], [p[1] for p in points], style,
                      color=f"C{number}", label=f"{corner}, fine {fine}")
    axis.axhspan(5.5, 7.0, color="grey", alpha=0.15, lw=0, label="5.5 to 7.0 GHz")
    axis.set_title("DCO band sweep on the schematic (python -m sitad.dco)", fontsize=9)
    axis.set_xlabel("band")
    axis.set_ylabel("frequency (GHz)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)
    print(f"plots: wrote {out}")


def phase_noise(data_file, out, title):
    """Phase noise by source at the output, and the model run's spectrum, from a model
    bench's phase_noise.json."""
    data = json.loads(Path(data_file).read_text())
    frequencies = data.get("frequencies")
    curves = data.get("curves")
    if not frequencies or not curves:
        raise ValueError(f"{data_file} holds no phase noise curves")
    labels = {"free-running DCO": "DCO, free-running", "dco": "DCO at the output",
              "tdc": "TDC quantization", "fine": "fine code, dithered",
              "fine_no_dither": "fine code, no dither", "total": "integrated estimate, dithered"}
    styles = {"free-running DCO": ":", "fine_no_dither": "--", "total": "-"}
    figure, axis = plt.subplots(figsize=(6, 4))
    model = data.get("model")
    if model and model.get("frequencies"):
        axis.semilogx(model["frequencies"], model["dbc_hz"], color="0.75", lw=0.6,
                      label=f"model run, {data['model_ps']:.2f} ps"
                      + (" (sets jitter_ps)" if data["model_ps"] >= data["shares_ps"]["total"] else ""))
    for name, values in curves.items():
        if len(values) != len(frequencies):
            raise ValueError(f"{data_file}: curve {name} does not match the frequencies")
        label = labels.get(name, name)
        if name in data.get("shares_ps", {}):
            label += f", {data['shares_ps'][name]:.2f} ps"
        elif name == "total":
            label += f", {data['shares_ps']['total']:.2f} ps"
        axis.semilogx(frequencies, values, styles.get(name, "-"),
                      lw=1.6 if name == "total" else 1.0, label=label)
    # Keep the dithered fine code's deep low-offset skirt from squashing the rest
    axis.set_ylim(bottom=max(axis.get_ylim()[0], -170))
    axis.set_title("\n".join(textwrap.wrap(title, 90)), fontsize=8)
    axis.set_xlabel("offset from 6.5 GHz (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)
    print(f"plots: wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from run results.")
    parser.add_argument("--cycles", nargs=2, action="append", metavar=("FILE", "TITLE"),
                        default=[], help="a loop run's cycles.json and its title")
    parser.add_argument("--bands", nargs="*", default=[], help="band sweep CSV files")
    parser.add_argument("--phase-noise", nargs=3, metavar=("FILE", "CORNER", "TITLE"),
                        help="a model bench's phase_noise.json, its corner and the title")
    args = parser.parse_args(argv)
    PLOTS.mkdir(parents=True, exist_ok=True)
    for number, (path, title) in enumerate(args.cycles, 1):
        lock_transient(path, PLOTS / f"lock_transient_{number}.png", title)
    if args.bands:
        tuning_curves(args.bands, PLOTS / "tuning_curves.png")
    if args.phase_noise:
        path, corner, title = args.phase_noise
        phase_noise(path, PLOTS / f"phase_noise_{corner}.png", title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
