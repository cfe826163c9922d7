import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from chanrun import bench_main  # noqa: E402
from model import (block_runs, params_figures, params_from_blocks, print_figures,  # noqa: E402
                   run_blocks, setup)

import baize  # noqa: E402

# the decks that set the model's parameters; noise is the model bench's own
PARAM_DECKS = ("isrc", "refz", "node", "core", "cmp")


def main():
    corner = setup()
    folder = corner["folder"] / "blocks"
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner["vdd"]
    runs = block_runs(corner["header"], corner["netlist"], folder, baize.threshold(vdd, 7 / 36))
    fig, _ = run_blocks({name: runs[name] for name in PARAM_DECKS}, folder)
    print_figures(params_figures(params_from_blocks(fig, vdd)))
    return 0


if __name__ == "__main__":
    bench_main(main, "model_params")
