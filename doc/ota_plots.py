"""OTA datasheet plots: the loop gain and the first integrator's steps of the extracted ota_fc.

Reads the decks that `signoff sim signoff/dsm2-<kit>.toml BENCH --corner CORNER` wrote for ota_loop and
ota_settle (each with its kit header and extracted cells), adds one line that writes the waveform to a text
file, runs each copy with ngspice in build/ota_plots/<kit>, and draws doc/img/ota_loop-<kit>.png and
doc/img/ota_settle-<kit>.png: the differential output and the sampling top plates and summing nodes through the
five steps, at the corner that --settle-corner names. Run it through `make ota-plots KIT=<kit>`, which runs the
two benches first.
"""
import argparse
import pathlib
import shutil
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Take the wrdata reader from the model package
sys.path.insert(0, str(ROOT))
from model import ngspice_files  # noqa: E402

# Need this many points to draw a curve
LEAST_ROWS = 10

# Export the loop gain of the current-injection run and the differential output of the step run
EXPORTS = {
    "ota_loop": ("setplot ac2\nwrdata loop_gain.txt tmag tphase\n", "loop_gain.txt", 3),
    "ota_settle": ("wrdata settle.txt vod v(csp_t) v(csn_t) v(sum_p) v(sum_n)\n", "settle.txt", 6),
}


class PlotError(Exception):
    """A deck, run or data file the plots cannot use."""


def say(text):
    print(f"ota_plots: {text}", flush=True)


def bench_deck(kit, bench, corner):
    """The run folder and deck that signoff sim left for one bench at one corner."""
    folder = ROOT / "build" / "signoff" / f"dsm2-{kit}.sim.{bench}" / "spec" / bench / corner
    deck = folder / "run.sp"
    if not deck.is_file():
        raise PlotError(f"{deck} is missing: run signoff sim signoff/dsm2-{kit}.toml {bench} --corner {corner}")
    return folder, deck.read_text()


def with_export(text, export):
    """The deck with the export lines just before its control block ends."""
    if text.count("\n.endc") != 1:
        raise PlotError("the deck has no single .endc line to add the export before")
    return text.replace("\n.endc", "\n" + export.rstrip("\n") + "\n.endc", 1)


def run_copy(kit, bench, corner, out):
    """Run the bench's deck with its export; the exported columns as an array."""
    folder, text = bench_deck(kit, bench, corner)
    export, data_name, columns = EXPORTS[bench]
    work = out / bench
    work.mkdir(parents=True, exist_ok=True)
    for extra in folder.iterdir():
        if extra.is_file() and extra.suffix == ".spice":
            shutil.copyfile(extra, work / extra.name)
    say(f"running {work / 'run.sp'}")
    try:
        ngspice_files.run_deck(work, "run.sp", with_export(text, export))
        scale, vectors = ngspice_files.read_wrdata(work / data_name, columns - 1, LEAST_ROWS)
    except ngspice_files.SpiceFileError as error:
        raise PlotError(str(error)) from error
    return numpy.column_stack([scale] + vectors)


def plot_loop(data, kit, corner, path):
    """Magnitude in dB and phase of the loop gain against frequency."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    frequency, magnitude, phase = data[:, 0], data[:, 1], data[:, 2]
    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(6.4, 5.2))
    top.semilogx(frequency, 20 * numpy.log10(magnitude))
    top.axhline(0, color="grey", linewidth=0.8)
    top.set_ylabel("|T| (dB)")
    top.set_title(f"ota_fc loop gain in the first integrator, {kit} {corner}, extracted")
    top.grid(True, which="both", linewidth=0.3)
    bottom.semilogx(frequency, phase)
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def plot_settle(data, kit, corner, path):
    """The differential output, and the top plates beside their summing nodes, through the five steps."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    time = data[:, 0]
    keep = time >= time[-1] - 5.2e-6
    micro = (time[keep] - time[keep][0]) * 1e6
    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(6.4, 5.6))
    top.plot(micro, data[keep, 1])
    top.set_ylabel("VOUTP - VOUTN (V)")
    top.set_title(f"first integrator, steps A to E, {kit} {corner}, extracted")
    top.grid(True, linewidth=0.3)
    for column, name in ((2, "top plate P"), (3, "top plate N"), (4, "summing node P"), (5, "summing node N")):
        bottom.plot(micro, data[keep, column], label=name, linewidth=0.8)
    bottom.axhline(0, color="grey", linewidth=0.8)
    bottom.set_ylabel("voltage (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=7, loc="upper right")
    bottom.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--kit", required=True)
    parser.add_argument("--corner", default="tt", help="corner of the loop-gain plot")
    parser.add_argument("--settle-corner", default="tt", help="corner of the steps' plot")
    parser.add_argument("--images", default=str(ROOT / "doc" / "img"))
    args = parser.parse_args(argv)
    out = ROOT / "build" / "ota_plots" / args.kit
    images = pathlib.Path(args.images)
    images.mkdir(parents=True, exist_ok=True)
    try:
        loop = run_copy(args.kit, "ota_loop", args.corner, out)
        plot_loop(loop, args.kit, args.corner, images / f"ota_loop-{args.kit}.png")
        say(f"wrote {images / f'ota_loop-{args.kit}.png'}")
        settle = run_copy(args.kit, "ota_settle", args.settle_corner, out)
        plot_settle(settle, args.kit, args.settle_corner, images / f"ota_settle-{args.kit}.png")
        say(f"wrote {images / f'ota_settle-{args.kit}.png'}")
    except PlotError as error:
        say(f"FAIL: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
