# Lock transient plot

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
import agree  # noqa: E402
import measure  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot vctrl and phase error of a loop run")
    parser.add_argument("data", help="wrdata file of the run (loop.txt in its folder)")
    parser.add_argument("--run", required=True, help="run name for the title")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--fref", type=float, default=100e6)
    parser.add_argument("--model", help="model records from the first comparison on (model_records.txt)")
    parser.add_argument("--loop-records", help="transistor records from the first comparison on (loop_records.txt)")
    parser.add_argument("--out", default="doc/lock_transient.png")
    arguments = parser.parse_args(argv)
    if bool(arguments.model) != bool(arguments.loop_records):
        print("plot_lock: --model and --loop-records go together", file=sys.stderr)
        return 1

    try:
        data = measure.read_wrdata(arguments.data)
        ref_edges, phase = measure.phase_history(data, arguments.vdd, arguments.fref)
        if arguments.model:
            model = agree.read_records(arguments.model)
            start = agree.read_records(arguments.loop_records)["t_ref"][0]
    except (measure.MeasureError, agree.AgreeError) as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        return 1
    if "vctrl" not in data:
        print("plot_lock: waveform vctrl is missing", file=sys.stderr)
        return 1

    # draw both traces on one time axis
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(8, 5.5))
    upper.plot(data["time"] * 1e6, data["vctrl"], linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    upper.grid(True, alpha=0.3)
    lower.plot(ref_edges * 1e6, phase * 1e12, ".-", markersize=3, linewidth=0.6, label="transistors")

    # The model's cycles follow its own reference, so they are placed from the transistor loop's
    # first comparison on.
    if arguments.model:
        time = start + model["t_ref"] - model["t_ref"][0]
        lower.plot(time * 1e6, model["error"] * 1e12, linewidth=0.8, label="model")
        lower.legend(loc="lower right")
    lower.set_ylabel("fb - ref at detector (ps)")
    lower.set_xlabel("time (us)")
    lower.grid(True, alpha=0.3)
    figure.suptitle(arguments.run, fontsize=10)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=120)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
