import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import noise  # noqa: E402
import spice  # noqa: E402
from model import extract  # noqa: E402


def decibel(offset, signal):
    """Offset referred to the pair, from the hold difference that 0.1 dB gives."""
    return abs(20 * math.log10(1 + offset / signal * (noise.SMALL_STEP - 1)))


def main():
    folder = spice.workdir()
    tone = float(os.environ.get("SIGNOFF_TONE") or 0.05)
    vdd = float(os.environ["SIGNOFF_VDD"])

    # lowest pair level, where the offset is largest against the signal
    pair = noise.PAIR_RATIO * tone
    read = extract.readout(folder, tone, pair, short=True)

    first, second = read["outputs"]
    spice.print_figures({
        "offset_db": decibel(read["offset_v"], read["hold_signal_v"]),
        "offset_short_db": decibel(read["short_offset_v"], read["short_signal_v"]),
        "offset_uv": read["offset_v"] * 1e6,
        "offset_short_uv": read["short_offset_v"] * 1e6,
        "hold_offset_uv": read["hold_mean_difference_v"] * 1e6,
        "hold_offset_short_uv": read["short_difference_v"] * 1e6,
        "comparator_offset_uv": read["comparator_offset_v"] * 1e6,
        "hold_signal_uv": read["hold_signal_v"] * 1e6,
        "hold_signal_short_uv": read["short_signal_v"] * 1e6,
        "detector_gain": read["detector_gain"],
        "detector_level_v": read["detector_level_v"],
        "hold_tau_ns": read["hold_tau_s"] * 1e9,
        "preamp_gain": abs(read["preamp_gain"]),
        "correct": int(first < vdd / 2) + int(second > vdd / 2),
    })
    return 0


if __name__ == "__main__":
    spice.command(main, "model_readout")
