import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import noise  # noqa: E402
import spice  # noqa: E402

LARGE_STEP = 1.412538
CYCLE_S = 10e-9
EDGE_S = 100e-12
NOISE_STEP_S = 1e-9
# I and Q share one path and one step, so 10 ps gives the decisions and hold
# differences of 6 ps within 4 %.
STEP_S = 10e-12

# Four decisions, each a clear cycle, an I phase, a Q phase and a compare cycle:
# 3 dB Q above I, 0.1 dB I above Q, 3 dB I above Q, 0.1 dB Q above I. The 0.1 dB
# decisions use the 7-cycle phases of the decisions near balance.
DECISIONS = [(4, 1.0, LARGE_STEP), (7, noise.SMALL_STEP, 1.0), (4, LARGE_STEP, 1.0),
             (7, 1.0, noise.SMALL_STEP)]
START_S = 10e-9

PAIRS = """\
* amplitude schedule
bgain_i gain_i 0 v = pwl(time, {gain_i})
bgain_q gain_q 0 v = pwl(time, {gain_q})

* seeded amplitude noise of each pair
* It stands for the whole decision noise of the .noise estimate as the in-phase noise
* of the source, which is the part that an envelope detector sees. Held values of 1 ns
* keep it flat over the few MHz that a decision integrates. The steps are delayed off
* the control edges, because a step on an edge stopped the npn13G2 pair at the fast corner.
vnoise_i noise_i 0 dc 0 trrandom(2 {noise_step} {noise_delay} {sigma} 0)
vnoise_q noise_q 0 dc 0 trrandom(2 {noise_step} {noise_delay} {sigma} 0)

* filter outputs as thevenin sources
bip src_ip 0 v = {common_mode} + {half}*v(gain_i)*(1 + v(noise_i))*sin(2*3.14159265*{tone_hz}*time)
bin src_in 0 v = {common_mode} - {half}*v(gain_i)*(1 + v(noise_i))*sin(2*3.14159265*{tone_hz}*time)
bqp src_qp 0 v = {common_mode} + {half}*v(gain_q)*(1 + v(noise_q))*cos(2*3.14159265*{tone_hz}*time)
bqn src_qn 0 v = {common_mode} - {half}*v(gain_q)*(1 + v(noise_q))*cos(2*3.14159265*{tone_hz}*time)
"""

TRANSIENT = """\
* elliq resolution with noise
{header}
{netlist}
{sources}
* control as the logic bridges drive it, through 100 ohm with 100 ps edges
{controls}

{chain}

* The run starts with the holds cleared and the comparator in auto-zero, and the
* output latch set low, so the operating point has one solution.
.nodeset v(xcomp.q)=0 v(xcomp.q_b)={{vdd}}

.options method=trap reltol=1e-4
.control
save v(cmp_out) v(hold_i) v(hold_q) v(xcomp.latch_p) v(xcomp.latch_n) v(vdd)
tran {step} {stop} 0 {step}
{measures}
.endc
.end
"""


def schedule():
    """Control waveforms, amplitude tables and the strobe times of the four decisions."""
    levels = {name: [] for name in ("mux_i", "mux_q", "samp_i", "samp_q", "clear", "az", "latch")}
    gain_i, gain_q, strobes = [], [], []
    time = START_S
    for track, amplitude_i, amplitude_q in DECISIONS:
        gain_i.append((time, amplitude_i))
        gain_q.append((time, amplitude_q))
        i_start = time + CYCLE_S
        q_start = i_start + track * CYCLE_S
        compare = q_start + track * CYCLE_S
        end = compare + CYCLE_S
        levels["clear"].append((time, i_start))
        levels["mux_i"].append((time, q_start))
        levels["samp_i"].append((i_start, q_start))
        levels["mux_q"].append((q_start, end))
        levels["samp_q"].append((q_start, compare))
        levels["az"].append((time, compare))
        levels["latch"].append((compare + CYCLE_S / 2, end))
        strobes.append((compare + CYCLE_S / 2, end))
        time = end
    # the first decision starts with the holds cleared and the comparator zeroing from t = 0
    levels["clear"][0] = (0.0, levels["clear"][0][1])
    levels["az"][0] = (0.0, levels["az"][0][1])
    levels["mux_i"][0] = (0.0, levels["mux_i"][0][1])
    return levels, gain_i, gain_q, strobes, time


def pulses(intervals, invert):
    """PWL points of a vdd-high train over the given intervals (low outside them)."""
    low, high = ("{vdd}", "0") if invert else ("0", "{vdd}")
    points = []
    for start, stop in intervals:
        if start <= 0:
            points.append(f"0 {high}")
        else:
            points += [f"{start:.4g} {low}", f"{start + EDGE_S:.4g} {high}"]
        points += [f"{stop:.4g} {high}", f"{stop + EDGE_S:.4g} {low}"]
    if not points[0].startswith("0 "):
        points.insert(0, f"0 {low}")
    return " ".join(points)


def controls(levels):
    lines = []
    for name, intervals in levels.items():
        for suffix, invert in (("", False), ("_b", True)):
            if suffix and name in ("mux_i", "mux_q"):
                continue
            net = name + suffix
            lines.append(f"v{net} {net}_drive 0 pwl({pulses(intervals, invert)})")
            lines.append(f"r{net} {net}_drive {net} 100")
    return "\n".join(lines)


def table(points, stop):
    """B-source pwl table; it extends its last slope, so it ends on a flat segment past the run."""
    values = []
    previous = None
    for time, value in points:
        if previous is not None:
            values += [f"{time:.4g}", f"{previous}"]
        values += [f"{time + EDGE_S:.4g}", f"{value}"]
        previous = value
    values += [f"{stop + 100e-9:.4g}", f"{previous}"]
    return ", ".join(["0", f"{points[0][1]}"] + values)


def main():
    folder = spice.workdir()
    tone = float(os.environ["SIGNOFF_TONE"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    # a one-time step check reruns this bench at a shorter step
    step = float(os.environ.get("RESOLUTION_STEP", STEP_S))

    # The 50 mV tone is driven at the lowest pair level, where noise binds, and the
    # 100 mV tone at the highest, where the detector output is largest.
    ratio = noise.PAIR_RATIO if tone < 0.075 else noise.PAIR_RATIO_HIGH
    source = noise.source_amplitude(tone, ratio)

    # decision noise at this level, referred to the source
    estimate = noise.estimate(folder, tone, vdd, ratio, step)
    density = estimate["rf_nv"] * 1e-9 * estimate["total_relative"] / estimate["rf_relative"]
    # The in-phase part of the source noise has twice its one-sided density, and a
    # held random value of step ts has a one-sided density of sigma * sqrt(2 ts).
    sigma = math.sqrt(2) * density / source / math.sqrt(2 * NOISE_STEP_S)

    levels, gain_i, gain_q, strobes, stop = schedule()
    measures = ["meas tran supply find v(vdd) at=1n"]
    for index, (rise, fall) in enumerate(strobes, start=1):
        measures += [f"meas tran out_{index} find v(cmp_out) at={fall - 0.2e-9:.4g}",
                     f"meas tran hold_{index} find v(hold_i) at={rise - 0.1e-9:.4g}",
                     f"meas tran holdq_{index} find v(hold_q) at={rise - 0.1e-9:.4g}",
                     f"meas tran latch_{index} find v(xcomp.latch_p) at={rise - 0.1e-9:.4g}",
                     f"meas tran latchn_{index} find v(xcomp.latch_n) at={rise - 0.1e-9:.4g}"]
    pairs = PAIRS.format(
        gain_i=table(gain_i, stop), gain_q=table(gain_q, stop),
        common_mode=0.3, half=source / 2, tone_hz=noise.TONE_HZ,
        noise_step=NOISE_STEP_S, noise_delay=0.37 * NOISE_STEP_S, sigma=sigma)
    sources = noise.SOURCES.format(pairs=pairs, rf=noise.R_FILTER, cf=noise.C_FILTER,
                                   rm=noise.R_MIXER, cm=noise.C_MIXER)
    deck = TRANSIENT.format(
        header=spice.header(), netlist=spice.netlist(), sources=sources,
        controls=controls(levels), chain=noise.CHAIN, step=step, stop=stop,
        measures="\n".join(measures))
    run = spice.run(deck, "resolution", folder, timeout=30 * 60)
    log = (folder / "resolution.log").read_text().lower()
    if "transient op" in log:
        raise spice.SimulationError("the operating point fell back to a transient one")

    supply = spice.one(run, "supply")
    high = [spice.one(run, f"out_{index}") > supply / 2 for index in range(1, 5)]
    difference = [spice.one(run, f"hold_{index}") - spice.one(run, f"holdq_{index}")
                  for index in range(1, 5)]
    latch = [spice.one(run, f"latch_{index}") - spice.one(run, f"latchn_{index}")
             for index in range(1, 5)]

    # decision 2 has I above Q and sets the output high, decision 4 the reverse
    figures = {
        "correct": int(high[1]) + int(not high[3]),
        "first_right": int(not high[0]),
        "third_right": int(high[2]),
        "hold_second_uv": difference[1] * 1e6,
        "hold_fourth_uv": difference[3] * 1e6,
        "latch_second_mv": latch[1] * 1e3,
        "latch_fourth_mv": latch[3] * 1e3,
        "injected_nv": density * 1e9,
        "amplitude_sigma": sigma,
        "step_ps": step * 1e12,
        "noise_db": estimate["noise_db"],
        "rf_db": estimate["rf_db"],
        "gain_v_per_v": estimate["gain_v_per_v"],
    }
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    spice.command(main, "resolution")
