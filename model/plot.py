#!/usr/bin/env python3
# Split at SAE, model and whole macro

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import model  # noqa: E402
from model import record  # noqa: E402

CORNERS = ["tt_1p20V_25C", "ss_1p08V_m40C", "ff_1p32V_85C", "sf_1p08V_m40C", "fs_1p08V_85C"]


def progress(text):
    print(f"plot: {text}", file=sys.stderr, flush=True)


def corner_figures(run):
    """The model's split at every code and the whole macro's split at every code that the run simulated."""
    log, corner = record.command_log(run)
    progress(f"reading {log}")
    values = record.figures(log.read_text())
    try:
        modelled = [values[f"model_split_code{code}_mv"] for code in range(model.CODES)]
    except KeyError as error:
        raise model.ParameterError(f"{log} lacks {error.args[0]}") from None
    measured = {code: values[f"macro_split_code{code}_mv"] for code in range(model.CODES)
                if f"macro_split_code{code}_mv" in values}
    if not measured:
        raise model.ParameterError(f"{log} has no split of the whole macro")
    return corner, modelled, measured, values.get("split_error_pct")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the split at SAE against the code at every corner.")
    parser.add_argument("--runs", default=str(ROOT / "build" / "int" / "model"), help="folder of one run per corner")
    parser.add_argument("--out", default=str(ROOT / "doc" / "model_split.png"))
    arguments = parser.parse_args(argv)
    try:
        corners = [corner_figures(pathlib.Path(arguments.runs) / corner) for corner in CORNERS]
    except (model.ParameterError, OSError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1

    # Draw one panel a corner, model line and macro points
    figure, axes = pyplot.subplots(1, len(corners), figsize=(10, 2.8), sharey=True, dpi=80)
    runs = pathlib.Path(arguments.runs).resolve()
    runs = runs.relative_to(ROOT) if runs.is_relative_to(ROOT) else runs
    figure.suptitle(f"Split model against the whole macro (extracted column, nominal), signoff sim runs "
                    f"{runs}/CORNER of the model bench", fontsize=8)
    for axis, (corner, modelled, measured, error) in zip(axes, corners):
        axis.plot(range(model.CODES), modelled, "-o", color="tab:blue", markersize=3, label="model, nominal cell")
        axis.plot(list(measured), list(measured.values()), "s", color="tab:red", markersize=6,
                  label="whole macro, mean of 16 columns")
        axis.set_title(corner + ("" if error is None else f"\nerror {error:.1f} %"), fontsize=8)
        axis.set_xticks(range(model.CODES))
        axis.tick_params(labelsize=7)
        axis.set_xlabel("trim code", fontsize=8)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("slow-side split at SAE (mV)", fontsize=8)
    axes[0].legend(fontsize=6, loc="upper left")
    figure.tight_layout()
    figure.savefig(arguments.out)
    progress(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
