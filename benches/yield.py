import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import filter_ac  # noqa: E402
import spice  # noqa: E402
from model import extract, params, run  # noqa: E402

DRAWS = 200
PASS_DB = 35.0
FILTER_SEEDS = range(1, 11)
READOUT_SEEDS = range(1, 4)
# gate points about the balance, wide enough for the balance of any sample
GATE_STEPS = np.arange(-6, 7) * 3e-3
DRAW_SEED = 20261
# code position from -0.5 to 0.5, so a tilt is the change from code 0 to 31
POSITION = (np.arange(params.CODES) - (params.CODES - 1) / 2) / (params.CODES - 1)


def rms(values):
    values = np.asarray(values, dtype=float)
    return float(np.sqrt(np.mean(values ** 2)))


def balance_gate(gates, i_db, q_db):
    gate, _, _ = extract.balance_point(gates, i_db, q_db)
    return gate


def filter_sample(folder, nominal_taps, centre, irr_centre):
    """Tap deviation, balance shift and Type-II error added by one mismatch sample."""
    taps = extract.taps(folder)
    gates = centre + GATE_STEPS
    i_db, q_db = extract.loop_pairs_at_gates(gates, folder)
    gate = balance_gate(gates, i_db, q_db)
    irr = filter_ac.type2_irr(float(gate), folder, "type2_irr_balance")
    excess = 10 ** (-irr / 10) - 10 ** (-irr_centre / 10)
    return taps - nominal_taps, gate - centre, excess, irr


def tap_fit(deviation):
    """Offset and tilt of a tap deviation over the codes."""
    tilt, offset = np.polyfit(POSITION, deviation, 1)
    return offset, tilt


def draw(nominal, spread, index, generator):
    """One model mismatch draw, with its own noise seed and noise on."""
    values = dict(nominal)
    offset = generator.normal(0, spread["tap_offset_v"])
    tilt = generator.normal(0, spread["tap_tilt_v"])
    values["taps_v"] = list(np.asarray(nominal["taps_v"]) + offset + tilt * POSITION)

    # the filter's balance moves along the gate, and its Type-II error gains m^2/4
    shift = generator.normal(0, spread["filter_shift_v"])
    values["gate_v"] = list(np.asarray(nominal["gate_v"]) + shift)
    values["irr_gate_v"] = list(np.asarray(nominal["irr_gate_v"]) + shift)
    error = generator.normal(0, spread["filter_m"], 2)
    power = 10 ** (-np.asarray(nominal["irr_db"]) / 10) + float(np.sum(error ** 2)) / 4
    values["irr_db"] = list(-10 * np.log10(power))

    # hold mismatch
    values["hold_offset_i_v"] = nominal["hold_offset_i_v"] + generator.normal(0, spread["hold_offset_v"])
    values["comparator_offset_v"] = (nominal["comparator_offset_v"]
                                     + generator.normal(0, spread["comparator_offset_v"]))
    values["noise_on"] = 1
    values["seed"] = index + 1
    return values


def main():
    folder = spice.workdir()
    tone = float(os.environ.get("SIGNOFF_TONE") or 0.05)

    # nominal parameters, as the calibration bench extracts them
    codes = filter_ac.type1_code_sweep(folder)
    nominal, extra = extract.parameters(folder, tone, codes)
    centre = balance_gate(nominal["gate_v"], nominal["i_db"], nominal["q_db"])
    irr_centre = filter_ac.type2_irr(float(centre), folder, "type2_irr_balance")

    # filter and DAC spreads from seeded mismatch runs
    offsets, tilts, shifts, excesses, worst = [], [], [], [], []
    for seed in FILTER_SEEDS:
        with extract.mismatch(folder / f"filter_seed{seed}", seed) as sample:
            deviation, shift, excess, irr = filter_sample(sample, np.asarray(nominal["taps_v"]),
                                                          centre, irr_centre)
        offset, tilt = tap_fit(deviation)
        offsets.append(offset)
        tilts.append(tilt)
        shifts.append(shift)
        excesses.append(excess)
        worst.append(irr)

    # readout spreads against the first decision of the nominal readout run
    holds, comparators = [], []
    for seed in READOUT_SEEDS:
        with extract.mismatch(folder / f"readout_seed{seed}", seed) as sample:
            offset = extract.readout_offsets(sample, tone, nominal["pair_level_v"], extra["preamp_gain"])
        holds.append(offset["hold_difference_v"] - extra["hold_difference_v"])
        comparators.append(offset["comparator_offset_v"] - extra["comparator_first_v"])

    # The Type-II error of a sample is complex, so m^2 has twice the variance of one part.
    spread = {
        "tap_offset_v": rms(offsets),
        "tap_tilt_v": rms(tilts),
        "filter_shift_v": rms(shifts),
        "filter_m": math.sqrt(max(0.0, 2 * float(np.mean(excesses)))),
        "hold_offset_v": rms(holds),
        "comparator_offset_v": rms(comparators),
    }

    # the nominal parameters alone, noiseless
    program = run.binary(folder)
    try:
        alone = run.run(program, params.write(folder / "nominal.params", nominal))
    except run.ModelError as error:
        raise spice.SimulationError(str(error)) from error

    generator = np.random.default_rng(DRAW_SEED)
    codes_drawn, rejections = [], []
    draws = folder / "draws"
    draws.mkdir(exist_ok=True)
    for index in range(DRAWS):
        path = params.write(draws / f"draw{index:03d}.params", draw(nominal, spread, index, generator))
        try:
            figures = run.run(program, path)
        except run.ModelError as error:
            raise spice.SimulationError(str(error)) from error
        codes_drawn.append(figures["model_code"])
        rejections.append(figures["model_irr_db"])
    rejections = np.asarray(rejections)

    step = np.median(np.diff(nominal["taps_v"]))
    spice.print_figures({
        "pass_pct": 100.0 * float(np.mean(rejections >= PASS_DB)),
        "nominal_code": alone["model_code"],
        "nominal_imbalance_db": alone["model_imbalance_db"],
        "nominal_irr_db": alone["model_irr_db"],
        "draws": DRAWS,
        "irr_worst_db": float(rejections.min()),
        "irr_median_db": float(np.median(rejections)),
        "code_mean": float(np.mean(codes_drawn)),
        "code_sigma": float(np.std(codes_drawn)),
        "tap_offset_sigma_mv": spread["tap_offset_v"] * 1e3,
        "tap_tilt_sigma_mv": spread["tap_tilt_v"] * 1e3,
        "filter_shift_sigma_mv": spread["filter_shift_v"] * 1e3,
        "filter_shift_sigma_codes": spread["filter_shift_v"] / step,
        "filter_m_sigma": spread["filter_m"],
        "sample_irr_worst_db": float(min(worst)),
        "hold_offset_sigma_uv": spread["hold_offset_v"] * 1e6,
        "comparator_offset_sigma_uv": spread["comparator_offset_v"] * 1e6,
        "noise_uv": nominal["noise_v"] * 1e6,
        "hold_step_uv": extra["hold_step_v"] * 1e6,
        "filter_samples": len(FILTER_SEEDS),
        "readout_samples": len(READOUT_SEEDS),
    })
    return 0


if __name__ == "__main__":
    spice.command(main, "yield")
