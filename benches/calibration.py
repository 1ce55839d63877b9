import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import filter_ac  # noqa: E402
import spice  # noqa: E402
from measure.raw import read_raw, signal  # noqa: E402
from model import extract, params, run  # noqa: E402

TONE_HZ = 8e9
BIAS_A = 20e-6
RESET_S = 100e-9
STOP_S = 935e-9
STEP_S = 6e-12
SETTLE_AFTER_DONE_S = 30e-9
CODE_BITS = ["code0", "code1", "code2", "code3", "code4"]

TRANSIENT = """\
* elliq calibration transient
{header}
{netlist}
.include {root}/analog/elliq.spice

vvdd vdd 0 {{vdd}}

* bias pin source, a pmos mirror of the bench reference
ireference pin_reference 0 {bias}
vpin_supply pin_supply 0 {{vdd}}
xpin_reference pin_reference pin_reference pin_supply pin_supply sg13_lv_pmos w=20u l=4u ng=1
xpin_source ibias pin_reference pin_supply pin_supply sg13_lv_pmos w=20u l=4u ng=1

* tone through the 100 ohm differential source
* The tone is prewarped, so that the trapezoidal rule at the 6 ps step puts it at 8 GHz.
vtone_p tone_p 0 dc 0.3 sin(0.3 {half} {freq})
vtone_n tone_n 0 dc 0.3 sin(0.3 -{half} {freq})
rsource_p tone_p ifp 50
rsource_n tone_n ifn 50

{mixers}

* clock and reset through 50 ohm with 100 ps edges
vclock clock_src 0 pulse(0 {{vdd}} 5n 100p 100p 4.9n 10n)
rclock clock_src clk 50
vreset reset_src 0 pwl(0 0 {reset} 0 {reset_edge} {{vdd}})
rreset reset_src rst_n 50

xelliq ifp ifn ip in qp qn ibias clk rst_n done code4 code3 code2 code1 code0 vdd 0 elliq

* With the default reltol the detector's npn13G2 stops the step at a clock edge (timestep too small).
.options method=trap reltol=1e-4
.control
set filetype=binary
save v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(ibias) i(vvdd) v(vdd)
+ v(xelliq.hold_i) v(xelliq.hold_q) v(xelliq.cmp) v(xelliq.gate)
tran {step} {stop} 0 {step}
write calibration.raw
.endc
.end
"""


def mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise spice.SimulationError(f"no samples between {start:.3g} and {stop:.3g} s")
    return np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def code_at(vectors, vdd, index):
    bits = [signal(vectors, name).real[index] > vdd / 2 for name in CODE_BITS]
    return sum(int(bit) << position for position, bit in enumerate(bits))


def calibrate(folder, tone, vdd):
    deck = TRANSIENT.format(header=spice.header(), netlist=spice.netlist(), root=ROOT,
                            bias=BIAS_A, half=tone / 2,
                            freq=filter_ac.prewarped(TONE_HZ, STEP_S),
                            mixers=filter_ac.MIXERS, reset=RESET_S,
                            reset_edge=RESET_S + 100e-12, step=STEP_S, stop=STOP_S)
    link = folder / "build"
    if not link.exists():
        link.symlink_to(ROOT / "build")
    spice.run(deck, "calibration", folder, timeout=45 * 60)

    vectors = read_raw(folder / "calibration.raw")
    time = signal(vectors, "time").real
    done = signal(vectors, "done").real
    rising = np.nonzero((done[:-1] < vdd / 2) & (done[1:] >= vdd / 2))[0]
    if rising.size == 0:
        raise spice.SimulationError("done never rose within the calibration transient")
    edge = rising[0]
    fraction = (vdd / 2 - done[edge]) / (done[edge + 1] - done[edge])
    done_time = time[edge] + fraction * (time[edge + 1] - time[edge])
    reset_release = RESET_S + 50e-12

    after = np.searchsorted(time, done_time + 1e-9)
    final_code = code_at(vectors, vdd, after)
    held = all(code_at(vectors, vdd, index) == final_code
               for index in range(after, time.size, max(1, (time.size - after) // 50)))

    supply = signal(vectors, "vdd").real * -vectors["i(vvdd)"].real
    power = supply + signal(vectors, "ibias").real * BIAS_A
    if done_time + SETTLE_AFTER_DONE_S > time[-1] - 5e-9:
        raise spice.SimulationError("too little time after done to measure its power")
    return {
        "final_code": final_code,
        "code_held": int(held),
        "done_us": (done_time - reset_release) * 1e6,
        "power_cal_mw": mean(time, power, reset_release, done_time) * 1e3,
        "power_done_uw": mean(time, power, done_time + SETTLE_AFTER_DONE_S, time[-1]) * 1e6,
    }


def compare_model(folder, tone, codes, code, imbalance):
    """Model parameters from block runs at this corner, then the model's search against the transistors'."""
    values, extra = extract.parameters(folder, tone, codes)
    path = params.write(folder / "model.params", values)
    try:
        model = run.run(run.binary(folder), path)
    except run.ModelError as error:
        raise spice.SimulationError(str(error)) from error
    return {
        "model_code": model["model_code"],
        "model_code_error": abs(model["model_code"] - code),
        "model_imbalance_db": model["model_imbalance_db"],
        "imbalance_signed_db": imbalance,
        "model_imbalance_error_db": abs(model["model_imbalance_db"] - imbalance),
        "model_irr_db": model["model_irr_db"],
        "model_done_us": model["model_done_us"],
        "model_pair_mv": values["pair_level_v"] * 1e3,
        "model_detector_gain": values["detector_gain"],
        "model_hold_tau_ns": values["hold_tau_s"] * 1e9,
        "model_gate_tau_ns": values["gate_tau_s"] * 1e9,
        "model_hold_offset_uv": (values["hold_offset_i_v"] - values["hold_offset_q_v"]) * 1e6,
        "model_comparator_offset_uv": values["comparator_offset_v"] * 1e6,
        "model_noise_uv": values["noise_v"] * 1e6,
        "model_noise_db": extra["noise_db"],
    }


def main():
    folder = spice.workdir()
    tone = float(os.environ["SIGNOFF_TONE"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    figures = calibrate(folder, tone, vdd)
    code = figures["final_code"]

    # residual Type-I imbalance at the final code, by tone analysis of a transient
    # A 1.5 ps step here, because 3 ps moves the transient 0.02 dB from the AC balance.
    imbalance = filter_ac.type1_transient_imbalance(folder, code, tone, step=1.5e-12)
    figures["imbalance_db"] = abs(imbalance)

    # Type-II image rejection at the final code, quadrature input
    figures["irr_db"] = filter_ac.type2_irr_at_code(folder, code)

    # code nearest balance from the AC sweep
    codes = filter_ac.type1_code_sweep(folder)
    sweep = filter_ac.loop_imbalance(codes)
    nearest = filter_ac.nearest_code(sweep)
    figures["ac_code"] = nearest
    figures["code_error"] = abs(code - nearest)

    # The transistor transient is noiseless, so the model runs with its noise off here.
    figures.update(compare_model(folder, tone, codes, code, imbalance))

    spice.print_figures(figures)
    if not figures["code_held"]:
        print("the code moved after done", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    spice.command(main, "calibration")
