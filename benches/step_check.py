import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import filter_ac  # noqa: E402
import spice  # noqa: E402

TONE = 0.05


def main():
    folder = spice.workdir()
    sweep = filter_ac.type1_sweep(folder)
    code = filter_ac.nearest_code(sweep)
    figures = {"code": code, "ac_imbalance_db": sweep[code]}
    for label, step, warp in (("10ps_warped", 10e-12, True), ("8ps_warped", 8e-12, True),
                              ("6ps_warped", 6e-12, True), ("3ps", 3e-12, False),
                              ("1p5ps", 1.5e-12, False)):
        value = filter_ac.type1_transient_imbalance(folder, code, TONE, step=step, warp=warp)
        figures[f"tran_{label}_db"] = value
        figures[f"error_{label}_db"] = abs(value - sweep[code])
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    spice.command(main, "step_check")
