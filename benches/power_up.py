import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import noise  # noqa: E402
import resolution  # noqa: E402
import spice  # noqa: E402

RAMP_S = 100e-9
RESET_S = 2e-6
TONE_LEAD_S = 200e-9
# reset release, two synchroniser cycles, the clear cycle, two 4-cycle phases and the compare
STOP_S = RESET_S + 130e-9
STEP_S = resolution.STEP_S

# Each order is a run of its own, from its own power-up, chosen by the run's i_above
# (0: Q above I, 1: I above Q): name, I and Q gains.  The noise sequence follows the
# run's seed, which the header sets with .option seed, so both orders draw the same one.
ORDERS = {0: ("q_above", 1.0, noise.SMALL_STEP), 1: ("i_above", noise.SMALL_STEP, 1.0)}

# logic input and the net that drives it, in the order of the top cell
INPUTS = {"cmp": "cmp_out", "rst_n": "rst_n", "clk": "clk"}
OUTPUTS = (["clear_b", "clear", "en_b", "en", "latch_b", "latch", "az_b", "az",
            "samp_q_b", "samp_q", "samp_i_b", "samp_i", "mux_q", "mux_i", "type2_b", "type2",
            "done", "code4", "code3", "code2", "code1", "code0"]
           + [f"sel_b{bit}" for bit in range(31, -1, -1)])

SUPPLIES = """\
* supply, common mode and bias pin ramp together from 0
vsupply vdd 0 pwl(0 0 {ramp} {{vdd}})
vcm cm 0 pwl(0 0 {ramp} 0.3)
ireference pin_reference 0 pwl(0 0 {ramp} 20u)
vpin_supply pin_supply 0 pwl(0 0 {ramp} {{vdd}})
xpin_reference pin_reference pin_reference pin_supply pin_supply sg13_lv_pmos w=20u l=4u ng=1
xpin_source ibias pin_reference pin_supply pin_supply sg13_lv_pmos w=20u l=4u ng=1

"""

LOGIC = """\
* the SAR as in the top cell
abridge_in [{inputs}] [{digital_inputs}] logic_in
.model logic_in adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p)
alogic [{digital_inputs}] [{digital_outputs}] elliq_logic
.model elliq_logic d_cosim simulation="build/logic/elliq_logic.so" delay=100p
abridge_out [{digital_outputs}] [{outputs}] logic_out
.model logic_out dac_bridge(out_low=0 out_high={{vdd}} t_rise=100p t_fall=100p)

* clock and reset through 50 ohm with 100 ps edges
vclock clock_src 0 pulse(0 {{vdd}} 5n 100p 100p 4.9n 10n)
rclock clock_src clk 50
vreset reset_src 0 pwl(0 0 {reset} 0 {reset_edge} {{vdd}})
rreset reset_src rst_n 50
"""

TRANSIENT = """\
* elliq first decision after power-up
{header}
{netlist}
{sources}
{logic}
{chain}

.options method=trap reltol=1e-4
.control
save v(cmp_out) v(hold_i) v(hold_q) v(latch) v(level) v(det_out) v(vdd)
tran {step} {stop} 0 {step} uic
meas tran supply find v(vdd) at={stop}
meas tran strobe_rise when v(latch)={half_supply} rise=1
meas tran strobe_fall when v(latch)={half_supply} fall=1
let hold_at = strobe_rise - 100p
let out_at = strobe_fall - 200p
meas tran strobe_hold_i find v(hold_i) at=$&hold_at
meas tran strobe_hold_q find v(hold_q) at=$&hold_at
meas tran decision find v(cmp_out) at=$&out_at
meas tran reset_hold_i find v(hold_i) at={reset}
meas tran reset_hold_q find v(hold_q) at={reset}
meas tran reset_level find v(det_out) at={reset}
.endc
.end
"""


def logic_block():
    return LOGIC.format(inputs=" ".join(INPUTS.values()),
                        digital_inputs=" ".join(f"d_{name}" for name in INPUTS),
                        digital_outputs=" ".join(f"d_{name}" for name in OUTPUTS),
                        outputs=" ".join(OUTPUTS), reset=f"{RESET_S:.6g}", reset_edge=f"{RESET_S + 100e-12:.6g}")


def first_decision(folder, name, gain_i, gain_q, source, sigma, vdd):
    """One power-up from every node at 0 and the first decision of the SAR after the reset."""
    tone_on = RESET_S - TONE_LEAD_S
    pairs = resolution.PAIRS.format(
        gain_i=resolution.table([(tone_on, 0.0), (tone_on, gain_i)], STOP_S),
        gain_q=resolution.table([(tone_on, 0.0), (tone_on, gain_q)], STOP_S),
        common_mode="v(cm)", half=source / 2, tone_hz=noise.TONE_HZ,
        noise_step=resolution.NOISE_STEP_S, noise_delay=0.37 * resolution.NOISE_STEP_S,
        sigma=sigma)
    loads = noise.LOADS.format(pairs=pairs, rf=noise.R_FILTER, cf=noise.C_FILTER,
                               rm=noise.R_MIXER, cm=noise.C_MIXER)
    deck = TRANSIENT.format(
        header=spice.header(), netlist=spice.netlist(),
        sources=SUPPLIES.format(ramp=RAMP_S) + loads, logic=logic_block(),
        chain=noise.CHAIN,
        step=STEP_S, stop=STOP_S, half_supply=vdd / 2, reset=RESET_S)
    run = spice.run(deck, f"power_up_{name}", folder, timeout=60 * 60)
    supply = spice.one(run, "supply")
    return {
        "high": spice.one(run, "decision") > supply / 2,
        "hold_uv": (spice.one(run, "strobe_hold_i") - spice.one(run, "strobe_hold_q")) * 1e6,
        "reset_offset_mv": (0.5 * (spice.one(run, "reset_hold_i") + spice.one(run, "reset_hold_q"))
                            - spice.one(run, "reset_level")) * 1e3,
    }


def main():
    folder = spice.workdir()
    link = folder / "build"
    if not link.exists():
        link.symlink_to(ROOT / "build")
    tone = float(os.environ["SIGNOFF_TONE"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # lowest pair level, with the decision noise of the .noise estimate as in the resolution bench
    source = noise.source_amplitude(tone, noise.PAIR_RATIO)
    estimate = noise.estimate(folder, tone, vdd, noise.PAIR_RATIO, STEP_S)
    density = estimate["rf_nv"] * 1e-9 * estimate["total_relative"] / estimate["rf_relative"]
    sigma = math.sqrt(2) * density / source / math.sqrt(2 * resolution.NOISE_STEP_S)

    name, gain_i, gain_q = ORDERS[int(float(os.environ["SIGNOFF_I_ABOVE"]))]
    result = first_decision(folder, name, gain_i, gain_q, source, sigma, vdd)
    # the comparator output is high where I is above Q
    figures = {
        "right": int(result["high"] == (gain_i > gain_q)),
        "hold_uv": result["hold_uv"],
        "reset_offset_mv": result["reset_offset_mv"],
        "amplitude_sigma": sigma,
    }
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    spice.command(main, "power_up")
