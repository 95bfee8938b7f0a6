#!/usr/bin/env python3
"""Timing diagram of one short calibration window, from a run folder of the track bench."""
import argparse
import io
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import track_post  # noqa: E402
from calibrate_post import WaveformError, code_values, read_waveforms, signal  # noqa: E402

LANES = (("clk", "CLK"), ("track", "TRACK"), ("short_start", "SHORT_START"), ("upd_req", "UPD_REQ"),
         ("upd_ack", "UPD_ACK"), ("busy", "BUSY"), ("cmp_en", "cmp_en"), ("sense_pu", "sense_pu"),
         ("sense_pd", "sense_pd"))
NODES = (("zq", "ZQ", "tab:blue"), ("npd", "npd", "tab:orange"), ("vsen", "vsen", "black"))
BEFORE_S = 700e-9
AFTER_S = 400e-9

# 640 x 720 pixels
FIGURE_INCHES = (6.4, 7.2)
DPI = 100


def span_of(columns, window):
    """Window number (from 1), its grant and end, and the span drawn around them."""
    vdd = signal(columns, "ovdd")[0]
    found = track_post.windows(columns, vdd / 2)
    if not 1 <= window <= len(found):
        raise WaveformError(f"window {window} asked, the run has {len(found)}")
    grant, end = found[window - 1]
    times = columns["time"]
    first, last = max(times[0], grant - BEFORE_S), min(times[-1], end + AFTER_S)
    return len(found), grant, end, (first, last)


def segments(times, values):
    """(first, last, value) for each run of equal values."""
    runs = []
    begin = 0
    for index in range(1, len(values) + 1):
        if index == len(values) or values[index] != values[begin]:
            runs.append((times[begin], times[min(index, len(times) - 1)], values[begin]))
            begin = index
    return runs


def draw(columns, window, caption, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    count, grant, end, (first, last) = span_of(columns, window)
    vdd = signal(columns, "ovdd")[0]
    inside = [index for index, time in enumerate(columns["time"]) if first <= time <= last]
    times = [1e6 * columns["time"][index] for index in inside]

    def trace(name):
        values = signal(columns, name)
        return [values[index] for index in inside]

    figure, (logic, nodes, supply) = pyplot.subplots(
        3, 1, figsize=FIGURE_INCHES, dpi=DPI, sharex=True, gridspec_kw={"height_ratios": [5, 2, 1.4]})

    # logic lanes, top down, then both codes as bus values
    lanes = len(LANES) + 2
    for number, (name, label) in enumerate(LANES):
        base = lanes - 1 - number
        logic.plot(times, [base + 0.7 * value / vdd for value in trace(name)], color="black", linewidth=0.8)
        logic.text(-0.01, base + 0.35, label, transform=logic.get_yaxis_transform(), ha="right", va="center",
                   fontsize=7)
    for number, name in enumerate(track_post.CODE_NAMES):
        base = 1 - number
        codes = code_values(columns, name, vdd / 2)
        for begin, finish, value in segments(times, [codes[index] for index in inside]):
            logic.plot([begin, finish], [base + 0.1, base + 0.1], color="tab:gray", linewidth=0.8)
            logic.plot([begin, finish], [base + 0.6, base + 0.6], color="tab:gray", linewidth=0.8)
            logic.plot([begin, begin], [base + 0.1, base + 0.6], color="tab:gray", linewidth=0.8)
            logic.text((begin + finish) / 2, base + 0.35, str(value), ha="center", va="center", fontsize=7)
        logic.text(-0.01, base + 0.35, name, transform=logic.get_yaxis_transform(), ha="right", va="center",
                   fontsize=7)
    for instant in (grant, end):
        for axes in (logic, nodes, supply):
            axes.axvline(1e6 * instant, color="tab:red", linewidth=0.6, linestyle=":")
    logic.set_ylim(-0.2, lanes)
    logic.set_yticks([])
    logic.set_title(f"Short calibration, window {window} of {count}, from UPD_ACK rising to UPD_REQ falling",
                    fontsize=9)

    for name, label, colour in NODES:
        nodes.plot(times, trace(name), color=colour, linewidth=0.8, label=label)
    nodes.axhline(vdd / 2, color="0.6", linewidth=0.6)
    nodes.set_ylim(-0.1, 1.3 * vdd)
    nodes.set_ylabel("V", fontsize=8)
    nodes.legend(fontsize=7, loc="upper center", ncol=3, frameon=False)

    supply.plot(times, [1e3 * value for value in trace("idd")], color="tab:purple", linewidth=0.8)
    supply.set_ylabel("OVDD (mA)", fontsize=8)
    supply.set_xlabel("time (us)", fontsize=8)
    supply.set_xlim(times[0], times[-1])
    for axes in (logic, nodes, supply):
        axes.tick_params(labelsize=7)
        axes.grid(True, axis="x", color="0.92")
    figure.text(0.01, 0.005, caption, fontsize=6, color="0.3")
    save(pyplot, figure, path, caption)


def save(pyplot, figure, path, caption):
    from PIL import Image, PngImagePlugin
    figure.tight_layout(rect=(0, 0.015, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    pyplot.close(figure)
    image = Image.open(buffer).convert("RGB").quantize(colors=64, dither=Image.Dither.NONE)
    text = PngImagePlugin.PngInfo()
    text.add_text("Comment", f"generated by doc/track_timing.py (make track-plot): {caption}")
    image.save(path, optimize=True, pnginfo=text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="output folder of signoff sim for the track bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--window", type=int, default=1, help="short calibration to draw, from 1")
    parser.add_argument("--source", default="", help="words on what the run was made from, for the caption")
    parser.add_argument("--out", default="doc/track_timing.png")
    args = parser.parse_args(argv)

    waveforms = Path(args.run) / "spec" / "track" / args.corner / track_post.WAVEFORM_FILE
    caption = f"track bench at {args.corner}, {waveforms}" + (f", {args.source}" if args.source else "")
    try:
        draw(read_waveforms(waveforms), args.window, caption, args.out)
    except WaveformError as error:
        print(f"track_timing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
