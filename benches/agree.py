# Model against transistor loop

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

NEEDED = ("cycle", "t_ref", "error")


class AgreeError(Exception):
    pass


def read_records(path):
    """Detector records with a header line; cycle, t_ref and error are needed, nan is allowed in error."""
    header, table = measure.read_columns(path, 2, AgreeError, NEEDED)
    records = {name: table[:, column] for column, name in enumerate(header)}
    if not (np.all(np.isfinite(records["cycle"])) and np.all(np.isfinite(records["t_ref"]))):
        raise AgreeError(f"{path}: cycle or t_ref is not finite")
    if np.any(np.diff(records["cycle"]) != 1):
        raise AgreeError(f"{path}: cycles are not consecutive")
    if np.any(np.diff(records["t_ref"]) <= 0):
        raise AgreeError(f"{path}: t_ref does not increase")
    if np.any(np.isinf(records["error"])):
        raise AgreeError(f"{path}: error holds an infinite value")
    return records


def write_records(path, t_ref, t_fb, extra=None):
    """Records in the model's column order, error = t_fb - t_ref."""
    columns = {"cycle": np.arange(len(t_ref)), "t_ref": t_ref, "t_fb": t_fb, "error": t_fb - t_ref}
    columns.update(extra or {})
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" if name != "cycle" else str(int(value))
                                  for name, value in zip(columns, row)) + "\n")


def window_pct(loop_error, model_error, name):
    """Largest difference of the two records as a share of the loop's peak error, in percent."""
    if len(loop_error) == 0:
        raise AgreeError(f"{name}: empty window")
    for label, error in (("transistor", loop_error), ("model", model_error)):
        gaps = np.nonzero(np.isnan(error))[0]
        if len(gaps):
            raise AgreeError(f"{name}: the {label} record has no fb edge at cycle {gaps[0]} of the window")
    peak = np.max(np.abs(loop_error))
    if peak == 0:
        raise AgreeError(f"{name}: the transistor loop shows no error")
    return 100.0 * float(np.max(np.abs(model_error - loop_error))) / peak


def compare(loop_error, model_error, step_index):
    """Phase-step and frequency-step agreement of two error records that start at the first comparison.

    step_index is the first cycle whose reference period is the stepped one. The model's record must
    cover every cycle of the transistor loop's."""
    loop_error = np.asarray(loop_error, dtype=float)
    model_error = np.asarray(model_error, dtype=float)
    if not 0 < step_index < len(loop_error):
        raise AgreeError(f"frequency step at cycle {step_index} lies outside the {len(loop_error)} cycles")
    if len(model_error) < len(loop_error):
        raise AgreeError(f"the model record ends after {len(model_error)} cycles, "
                         f"the transistor loop's after {len(loop_error)}")
    model_error = model_error[:len(loop_error)]
    return {
        "phase_step_agree_pct": window_pct(loop_error[:step_index], model_error[:step_index], "phase step"),
        "freq_step_agree_pct": window_pct(loop_error[step_index:], model_error[step_index:], "frequency step"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the detector error of the model with the transistor loop")
    parser.add_argument("loop", help="records of the transistor loop")
    parser.add_argument("model", help="records of the model")
    parser.add_argument("--loop-first", type=int, required=True, help="cycle of the first comparison, transistor")
    parser.add_argument("--model-first", type=int, required=True, help="cycle of the first comparison, model")
    parser.add_argument("--step", type=int, required=True, help="first stepped cycle, counted from the first comparison")
    arguments = parser.parse_args(argv)
    try:
        loop = read_records(arguments.loop)
        model = read_records(arguments.model)
        figures = compare(loop["error"][arguments.loop_first:], model["error"][arguments.model_first:],
                          arguments.step)
    except AgreeError as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
