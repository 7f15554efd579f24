#!/usr/bin/env python3
# Plots of the SKY130 OTA

import argparse
import math
import os
import sys

# Columns of each data file, as wrdata names them
COLUMNS = {
    "loop_50p": ["frequency", "tdb", "tph"],
    "loop_100p": ["frequency", "tdb", "tph"],
    "loop_1n": ["frequency", "tdb", "tph"],
    "step": ["time", "vout"],
    "psrr": ["frequency", "supply_rejection"],
    "noise": ["frequency", "inoise_spectrum"],
}


class DataError(Exception):
    pass


def read(folder, name):
    path = os.path.join(folder, name + ".txt")
    columns = COLUMNS[name]
    if not os.path.isfile(path):
        raise DataError(f"{path} is missing; make it with tclsh doc/plotdata.tcl")
    with open(path) as handle:
        lines = [(number, line) for number, line in enumerate(handle, 1) if line.strip()]
    if not lines:
        raise DataError(f"{path} is empty")

    # check the header
    number, line = lines[0]
    if line.split() != columns:
        raise DataError(f"{path} line {number} has the header '{line.strip()}', not '{' '.join(columns)}'")

    # read every row as finite numbers with a rising scale
    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(columns) or not all(math.isfinite(value) for value in values):
            raise DataError(f"{path} line {number} is garbled: '{line.strip()}'")
        if rows and values[0] < rows[-1][0]:
            raise DataError(f"{path} line {number}: the {columns[0]} falls")
        if columns[0] == "frequency" and values[0] <= 0:
            raise DataError(f"{path} line {number}: a frequency of {fields[0]} cannot go on a log scale")
        rows.append(values)
    if len(rows) < 2:
        raise DataError(f"{path} holds {len(rows)} rows, too few to draw")
    return {column: [row[index] for row in rows] for index, column in enumerate(columns)}


def draw(data, out):
    # Import matplotlib only to draw, so that a data check runs without it
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        raise DataError("matplotlib is not installed, so no plot is drawn (pip install matplotlib)")
    os.makedirs(out, exist_ok=True)
    written = []

    def save(figure, name):
        path = os.path.join(out, name)
        figure.tight_layout()
        figure.savefig(path, dpi=80, metadata={"Software": None})
        plt.close(figure)
        written.append(path)

    # loop gain at three loads
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for name, label in (("loop_50p", "50 pF"), ("loop_100p", "100 pF"), ("loop_1n", "1 nF")):
        loop = data[name]
        magnitude.semilogx(loop["frequency"], loop["tdb"], label=label)
        phase.semilogx(loop["frequency"], loop["tph"], label=label)
    magnitude.axhline(0, color="grey", linewidth=0.6)
    phase.axhline(-180, color="grey", linewidth=0.6)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("loop phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title("Loop gain at tt, after extraction")
    magnitude.legend()
    for axes in (magnitude, phase):
        axes.grid(True, which="both", linewidth=0.3)
    save(figure, "loop_gain.png")

    # step response
    step = data["step"]
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    start = step["vout"][0]
    axes.plot([1e6 * time for time in step["time"]], [1e3 * (value - start) for value in step["vout"]])
    axes.set_xlim(0.9, 2.0)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("out from its start (mV)")
    axes.set_title("10 mV step in the follower at tt, 100 pF, after extraction")
    axes.grid(True, linewidth=0.3)
    save(figure, "step.png")

    # supply rejection
    psrr = data["psrr"]
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.semilogx(psrr["frequency"], psrr["supply_rejection"])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title("Supply rejection from vdd at tt, 100 pF, after extraction")
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, "psrr.png")

    # input noise
    noise = data["noise"]
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.loglog(noise["frequency"], [1e9 * value for value in noise["inoise_spectrum"]])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.set_title("Input-referred noise at tt, after extraction")
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, "noise.png")
    return written


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    parser = argparse.ArgumentParser(description="Draw the OTA's plots from the data of doc/plotdata.tcl")
    parser.add_argument("--data", default=os.path.join(root, "build", "plots"))
    parser.add_argument("--out", default=os.path.join(root, "doc", "img"))
    parser.add_argument("--check", action="store_true", help="read and check the data files, and draw nothing")
    options = parser.parse_args()
    try:
        data = {name: read(options.data, name) for name in COLUMNS}
        print(f"plots: {len(data)} data files read from {options.data}")
        if options.check:
            return 0
        for path in draw(data, options.out):
            print(f"plots: wrote {path}")
    except DataError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
