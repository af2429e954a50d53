"""Eye diagrams of the OUTP pin current and of the light, one row for each eye bench run folder."""

from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from tats import eye, waves  # noqa: E402

def _folder_parameter(folder: Path, name: str, deck_name: str = "run.sp") -> str:
    path = folder / deck_name
    if not path.is_file():
        raise waves.MeasureError(f"no {deck_name} in {folder} to take the {name} from")
    found = re.search(rf"^\.param\b.*?\b{name}\s*=\s*([^\s{{}}]+)", path.read_text(), re.IGNORECASE | re.MULTILINE)
    if not found:
        raise waves.MeasureError(f"{path} sets no {name} parameter")
    return found.group(1)


def folder_bitrate(folder: Path) -> float:
    """The bitrate that the run's deck sets as a parameter."""
    return eye.bitrate_from({"SIGNOFF_BITRATE": _folder_parameter(folder, "bitrate")})


def folder_line_delay(folder: Path) -> float:
    """The line delay that the run's deck sets as a parameter."""
    return eye.line_delay_from({"SIGNOFF_TLINE": _folder_parameter(folder, "tline")})


def traces(time: np.ndarray, values: np.ndarray, alignment: eye.Alignment,
           delay: float = 0.0) -> list[tuple[np.ndarray, np.ndarray]]:
    """The waveform cut into 2 UI spans centred on each pattern bit's eye centre moved `delay` later, in UI from
    the centre."""
    ui = eye.unit_interval(alignment.bitrate)
    spans = []
    for centre in alignment.centres() + delay:
        inside = (time >= centre - ui) & (time <= centre + ui)
        if inside.sum() >= 2:
            spans.append(((time[inside] - centre) / ui, values[inside]))
    return spans


def draw(folders: list[Path], out: Path, caption: str, bitrate: float | None = None) -> None:
    figure, axes = plt.subplots(len(folders), 2, figsize=(10, 3 * len(folders)), squeeze=False)
    for row, folder in zip(axes, folders):
        rate = folder_bitrate(folder) if bitrate is None else bitrate
        vectors = eye.read_run(folder)
        time = vectors["time"]
        delay = folder_line_delay(folder)
        found = eye.measure_eye(time, vectors[eye.PIN], vectors[eye.LIGHT], vectors[eye.SUPPLY], rate, delay)
        figures = found.figures()

        # pin current
        for x, y in traces(time, 1e3 * vectors[eye.PIN], found.alignment):
            row[0].plot(x, y, color="tab:blue", linewidth=0.8)
        row[0].axhline(1e3 * found.levels.mid, color="grey", linewidth=0.5)
        for edge in (-eye.EYE_WINDOW, eye.EYE_WINDOW):
            row[0].axvline(edge, color="grey", linewidth=0.5, linestyle="--")
        row[0].set_title(f"{folder.name}: OUTP current, eye {figures['eye_ma']:.2f} mA, "
                         f"jitter {figures['jitter_ps']:.1f} ps, {figures['bit_errors']} errors", fontsize=9)
        row[0].set_ylabel("pin current (mA)")

        # light, at the pin current's eye centres moved by the line, where the light levels are taken
        for x, y in traces(time, vectors[eye.LIGHT], found.alignment, delay):
            row[1].plot(x, y, color="tab:red", linewidth=0.8)
        row[1].set_title(f"{folder.name}: light, {1e12 * delay:.0f} ps after the current, extinction "
                         f"{figures['extinction_db']:.1f} dB", fontsize=9)
        row[1].set_ylabel("photon density S'")
        for axis in row:
            axis.set_xlim(-1, 1)
            axis.grid(True, linewidth=0.3)
    for axis in axes[-1]:
        axis.set_xlabel("time from the eye centre (UI)")
    figure.suptitle(caption, fontsize=10)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=120)
    plt.close(figure)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m tats.eyeplot", description="Eye diagrams of eye bench runs")
    parser.add_argument("folders", type=Path, nargs="+", help="run folders, each holding eye.raw and run.sp")
    parser.add_argument("--out", type=Path, required=True, help="PNG file to write")
    parser.add_argument("--caption", required=True, help="title line naming the command and commit of the runs")
    parser.add_argument("--bitrate", type=float, help="bitrate, when the run folders' decks do not set it")
    args = parser.parse_args(argv)
    try:
        draw(args.folders, args.out, args.caption, args.bitrate)
    except waves.MeasureError as error:
        print(f"tats.eyeplot: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
