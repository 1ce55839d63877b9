import math
import os
import re
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import filter_ac  # noqa: E402
import noise  # noqa: E402
import resolution  # noqa: E402
import spice  # noqa: E402

CLOCK_S = 10e-9
TRACK_CYCLES = 7
SHORT_TRACK_CYCLES = 4
PHASE_S = TRACK_CYCLES * CLOCK_S
FIRST_CLEAR_S = 20e-9
# At 10 ps the resolution testbench, whose chain this is, keeps its hold
# differences within 4 % of those at 6 ps in under half the time.
READOUT_STEP_S = 10e-12
IRR_CODES = 6

TAPS_CONTROL = "op\n" + "\n".join(
    f"let tap_{code} = v(xdac.{'top' if code == 31 else f'tap{code}'})\nprint tap_{code}"
    for code in range(filter_ac.CODES)) + "\nlet gate_now = v(gate)\nprint gate_now\n"

READOUT = """\
* elliq readout of two decisions near balance
{header}
{netlist}
{sources}
* control as the logic bridges drive it, through 100 ohm with 100 ps edges
{controls}

{chain}

.nodeset v(xcomp.q)=0 v(xcomp.q_b)={{vdd}}

.options method=trap reltol=1e-4
.control
save v(cmp_out) v(hold_i) v(hold_q) v(det_out) v(xcomp.latch_p) v(xcomp.latch_n)
tran {step} {stop} 0 {step}
{measures}
.endc
.end
"""

PAIRS = """\
* amplitude schedule
bgain_i gain_i 0 v = pwl(time, {gain_i})
bgain_q gain_q 0 v = pwl(time, {gain_q})

* filter outputs as thevenin sources
bip src_ip 0 v = 0.3 + {half}*v(gain_i)*sin(2*3.14159265*{tone_hz}*time)
bin src_in 0 v = 0.3 - {half}*v(gain_i)*sin(2*3.14159265*{tone_hz}*time)
bqp src_qp 0 v = 0.3 + {half}*v(gain_q)*cos(2*3.14159265*{tone_hz}*time)
bqn src_qn 0 v = 0.3 - {half}*v(gain_q)*cos(2*3.14159265*{tone_hz}*time)
"""


def taps(folder, name="dac_taps"):
    """Tuning gate voltage at each code, from one operating point of the DAC on its loads."""
    body = filter_ac.TONE_AC + filter_ac.MIXERS + filter_ac.DAC + filter_ac.selects(16) \
        + filter_ac.modes(type2=False)
    figures = spice.run(filter_ac.deck("DAC taps", body, TAPS_CONTROL), name, folder)
    values = np.array([spice.one(figures, f"tap_{code}") for code in range(filter_ac.CODES)])
    if abs(spice.one(figures, "gate_now") - values[16]) > 1e-3:
        raise spice.SimulationError("the gate does not sit on the selected tap")
    if np.any(np.diff(values) <= 0):
        raise spice.SimulationError("the taps do not rise with the code")
    return values


GATE_STEP_AT_S = 20e-9
GATE_STEP_STOP_S = 220e-9


def gate_time_constant(folder, code, hold_tau, name="gate_step"):
    """Time constant of the tuning gate after a step from code to code + 1, with the
    filter and mux on it.

    The gate's average over each clock period of a track phase that starts with the
    step is read from a transient. The time constant returned gives the same error in
    a hold that integrates that phase through hold_tau, with the model's gate, which
    relaxes with one time constant and is averaged over each period.
    """
    edge = GATE_STEP_AT_S + 100e-12
    selects = ""
    for index in range(filter_ac.CODES):
        if index == code:
            selects += f"vsel{index} sel{index} 0 pwl(0 0 {GATE_STEP_AT_S:.4g} 0 {edge:.4g} {{vdd}})\n"
        elif index == code + 1:
            selects += f"vsel{index} sel{index} 0 pwl(0 {{vdd}} {GATE_STEP_AT_S:.4g} {{vdd}} {edge:.4g} 0)\n"
        else:
            selects += f"vsel{index} sel{index} 0 {{vdd}}\n"
    body = filter_ac.TONE_AC + filter_ac.MIXERS + filter_ac.DAC + selects \
        + filter_ac.modes(type2=False) + ".options method=trap reltol=1e-4\n"
    control = [f"tran 0.1n {GATE_STEP_STOP_S:.4g} 0 0.5n",
               f"meas tran gate_before find v(gate) at={GATE_STEP_AT_S:.4g}",
               f"meas tran gate_after find v(gate) at={GATE_STEP_STOP_S:.4g}"]
    for cycle in range(TRACK_CYCLES):
        start = GATE_STEP_AT_S + cycle * CLOCK_S
        control.append(f"meas tran gate_{cycle} avg v(gate) from={start:.4g} to={start + CLOCK_S:.4g}")
    control.append("print " + " ".join(f"gate_{cycle}" for cycle in range(TRACK_CYCLES)))
    figures = spice.run(filter_ac.deck("tuning gate step", body, "\n".join(control)), name, folder)
    before, after = spice.one(figures, "gate_before"), spice.one(figures, "gate_after")
    if after - before < 1e-4:
        raise spice.SimulationError(f"{name}: the gate did not step up")
    errors = np.array([(after - spice.one(figures, f"gate_{cycle}")) / (after - before)
                       for cycle in range(TRACK_CYCLES)])

    # hold weight of each period, and the model's error for a time constant
    share = 1 - math.exp(-CLOCK_S / hold_tau)
    weights = share * (1 - share) ** np.arange(TRACK_CYCLES - 1, -1, -1)
    target = float(weights @ errors)

    def model_error(tau):
        decay = math.exp(-CLOCK_S / tau)
        return float(weights @ (tau / CLOCK_S * (1 - decay) * decay ** np.arange(TRACK_CYCLES)))

    low, high = 1e-12, 10 * CLOCK_S
    if not model_error(low) < target < model_error(high):
        raise spice.SimulationError(f"{name}: no gate time constant gives a hold error of {target:.4f}")
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if model_error(middle) < target else (low, middle)
    return math.sqrt(low * high)


def schedule(decisions):
    """Control intervals, amplitude tables and strobe times of decisions near balance.

    Each decision is (amplitude_i, amplitude_q) with 7-cycle phases, or
    (amplitude_i, amplitude_q, cycles).
    """
    levels = {name: [] for name in ("mux_i", "mux_q", "samp_i", "samp_q", "clear", "az", "latch")}
    gain_i, gain_q, marks = [], [], []
    time = 0.0
    for index, (amplitude_i, amplitude_q, *cycles) in enumerate(decisions):
        phase = (cycles[0] if cycles else TRACK_CYCLES) * CLOCK_S
        gain_i.append((time, amplitude_i))
        gain_q.append((time, amplitude_q))
        i_start = time + (FIRST_CLEAR_S if index == 0 else CLOCK_S)
        q_start = i_start + phase
        compare = q_start + phase
        end = compare + CLOCK_S
        levels["clear"].append((time, i_start))
        levels["mux_i"].append((time, q_start))
        levels["samp_i"].append((i_start, q_start))
        levels["mux_q"].append((q_start, end))
        levels["samp_q"].append((q_start, compare))
        levels["az"].append((time, compare))
        levels["latch"].append((compare + CLOCK_S / 2, end))
        marks.append(dict(i_start=i_start, q_start=q_start, compare=compare,
                          strobe=compare + CLOCK_S / 2, end=end, phase=phase))
        time = end
    return levels, gain_i, gain_q, marks, time


def readout_run(folder, tone, pair_v, decisions, name, step=READOUT_STEP_S):
    """Transient of bias, mux, detector, holds and comparator over the given decisions.

    Each decision is a pair of amplitudes (I, Q) relative to pair_v. Returns, per
    decision, the holds, the latch inputs and the detector output of each phase.
    """
    levels, gain_i, gain_q, marks, stop = schedule(decisions)
    measures = []
    for index, mark in enumerate(marks):
        read = mark["strobe"] - 0.1e-9
        measures += [
            f"meas tran hold_i_{index} find v(hold_i) at={read:.5g}",
            f"meas tran hold_q_{index} find v(hold_q) at={read:.5g}",
            f"meas tran latch_p_{index} find v(xcomp.latch_p) at={read:.5g}",
            f"meas tran latch_n_{index} find v(xcomp.latch_n) at={read:.5g}",
            f"meas tran out_{index} find v(cmp_out) at={mark['end'] - 0.2e-9:.5g}",
            f"meas tran cleared_{index} find v(hold_i) at={mark['i_start']:.5g}",
            f"meas tran short_{index} find v(hold_i) at={mark['i_start'] + 40e-9:.5g}",
            f"meas tran level_{index} find v(hold_i) at={mark['q_start'] - 0.2e-9:.5g}",
            f"meas tran det_i_{index} avg v(det_out) from={mark['i_start'] + 10e-9:.5g} "
            f"to={mark['q_start']:.5g}",
            f"meas tran det_q_{index} avg v(det_out) from={mark['q_start'] + 10e-9:.5g} "
            f"to={mark['compare']:.5g}",
            f"print det_i_{index} det_q_{index}",
        ]
    source = noise.source_amplitude(tone, pair_v / tone)
    pairs = PAIRS.format(gain_i=resolution.table(gain_i, stop), gain_q=resolution.table(gain_q, stop),
                         half=source / 2, tone_hz=noise.TONE_HZ)
    sources = noise.SOURCES.format(pairs=pairs, rf=noise.R_FILTER, cf=noise.C_FILTER,
                                   rm=noise.R_MIXER, cm=noise.C_MIXER)
    deck = READOUT.format(header=spice.header(), netlist=spice.netlist(), sources=sources,
                          controls=resolution.controls(levels), chain=noise.CHAIN, step=step,
                          stop=stop + 1e-9, measures="\n".join(measures))
    figures = spice.run(deck, name, folder, timeout=20 * 60)
    if "transient op" in (Path(folder) / f"{name}.log").read_text().lower():
        raise spice.SimulationError(f"{name}: the operating point fell back to a transient one")
    result = []
    for index in range(len(decisions)):
        def value(key):
            return spice.one(figures, f"{key}_{index}")
        result.append({
            "hold_i": value("hold_i"), "hold_q": value("hold_q"),
            "latch": value("latch_p") - value("latch_n"), "out": value("out"),
            "cleared": value("cleared"), "short": value("short"), "level": value("level"),
            "det_i": value("det_i"), "det_q": value("det_q"),
        })
    return result


# Q 0.1 dB above I, then I 0.1 dB above Q
NEAR_BALANCE = [(1.0, noise.SMALL_STEP), (noise.SMALL_STEP, 1.0)]

# The run starts from an operating point without the tone, so the first decision
# clears its holds onto a level that still lags the detector output. That decision
# gives the hold time constant from its step and no offset.
WARM_UP = (1.0, 1.0)

# A 4-cycle decision keeps less of the I phase's settling than a 7-cycle one, so its
# offset is read on its own, at balance, which needs no detector gain, and from the
# second of two such decisions, because in the search a 4-cycle decision follows a
# 4-cycle one.
SHORT_BALANCE = (1.0, 1.0, SHORT_TRACK_CYCLES)


def readout(folder, tone, pair_v, name="readout", short=True):
    """Detector gain and level, hold time constant and offsets, and comparator offset.

    short=False leaves out the 4-cycle decisions and their offsets.
    """
    decisions = [WARM_UP] + NEAR_BALANCE + ([SHORT_BALANCE] * 2 if short else [])
    runs = readout_run(folder, tone, pair_v, decisions, name)
    warm, first, second = runs[:3]
    if warm["level"] - warm["cleared"] < 0.01:
        raise spice.SimulationError(f"{name}: the first hold moves too little to give its time constant")
    tau = noise.time_constant((warm["short"] - warm["cleared"]) / (warm["level"] - warm["cleared"]),
                              40e-9, PHASE_S)
    settled = 1 - math.exp(-PHASE_S / tau)
    step = pair_v * (noise.SMALL_STEP - 1)
    gain = 0.5 * ((first["det_q"] - first["det_i"]) + (second["det_i"] - second["det_q"])) / step
    level = 0.5 * (first["det_i"] + second["det_q"])

    # each hold against an ideal integration of the settled detector output
    offset_i = np.mean([run["hold_i"] - settled * run["det_i"] for run in (first, second)])
    offset_q = np.mean([run["hold_q"] - settled * run["det_q"] for run in (first, second)])

    # comparator offset referred to hold_i - hold_q, through the preamp gain between the decisions
    difference = [run["hold_i"] - run["hold_q"] for run in (first, second)]
    preamp = (first["latch"] - second["latch"]) / (difference[0] - difference[1])
    offset_comparator = np.mean([run["latch"] / preamp - delta
                                 for run, delta in zip((first, second), difference)])
    first_comparator = first["latch"] / preamp - difference[0]

    # whole offset of a decision at the latch inputs, referred to hold_i - hold_q, and the
    # hold difference that 0.1 dB gives, both read from the holds themselves
    offset = 0.5 * (first["latch"] + second["latch"]) / preamp
    signal = 0.5 * (difference[1] - difference[0])
    read = {
        "detector_level_v": level,
        "detector_gain": gain,
        "hold_tau_s": tau,
        "hold_offset_i_v": float(offset_i),
        "hold_offset_q_v": float(offset_q),
        "comparator_offset_v": float(offset_comparator),
        "preamp_gain": preamp,
        "hold_level_v": first["level"],
        "hold_step_v": settled * gain * step,
        "outputs": (first["out"], second["out"]),
        "hold_difference_v": difference[0],
        "comparator_first_v": first_comparator,
        "offset_v": offset,
        "hold_signal_v": signal,
        "hold_mean_difference_v": 0.5 * (difference[0] + difference[1]),
    }

    # 4-cycle decision at balance, against its own share of the 7-cycle signal
    if short:
        settled_short = 1 - math.exp(-SHORT_TRACK_CYCLES * CLOCK_S / tau)
        last = runs[-1]
        read["short_offset_v"] = last["latch"] / preamp
        read["short_difference_v"] = last["hold_i"] - last["hold_q"]
        read["short_signal_v"] = signal * settled_short / settled
    return read


def decision_noise(folder, tone, pair_v, read):
    """One sigma of the decision noise in hold_i - hold_q, from the .noise estimate."""
    estimate = noise.estimate_from(folder, tone, pair_v / tone, read["hold_tau_s"],
                                   read["hold_step_v"], read["hold_level_v"])
    per_relative = abs(read["hold_step_v"]) / (noise.SMALL_STEP - 1)
    return estimate["total_relative"] * per_relative, estimate


def balance_point(gates, i_db, q_db):
    """Gate voltage and |I| (dB) where the loop's Type-I imbalance crosses zero."""
    imbalance = np.asarray(i_db) - np.asarray(q_db)
    position = filter_ac.crossing(imbalance)
    if position is None:
        raise spice.SimulationError("Type-I balance lies outside the code range")
    index = np.arange(len(gates))
    return float(np.interp(position, index, gates)), float(np.interp(position, index, i_db)), position


def parameters(folder, tone, sweep):
    """Every model parameter at this corner, from the code sweep and short block runs.

    sweep is filter_ac.type1_code_sweep's result: |I| with mux_i on and |Q| with mux_q on.
    """
    folder = Path(folder)
    gates = taps(folder)
    i_db, q_db = np.asarray(sweep["i"][0]), np.asarray(sweep["q"][1])
    _, balance_db, position = balance_point(gates, i_db, q_db)
    pair_v = tone * 10 ** (balance_db / 20)

    # The Type-II table spans the codes within IRR_CODES of the balance, because
    # its operating points at the slow corner cost 2.4 s a code.
    nearest = int(round(position))
    codes = range(max(0, nearest - IRR_CODES), min(filter_ac.CODES - 1, nearest + IRR_CODES) + 1)
    irr = filter_ac.type2_irr_codes(codes, folder)
    read = readout(folder, tone, pair_v, short=False)
    gate_tau = gate_time_constant(folder, min(nearest, filter_ac.CODES - 2), read["hold_tau_s"])
    noise_v, estimate = decision_noise(folder, tone, pair_v, read)
    params = {
        "tone_v": tone,
        "clock_period_s": CLOCK_S,
        "pair_level_v": pair_v,
        "detector_level_v": read["detector_level_v"],
        "detector_gain": read["detector_gain"],
        "hold_tau_s": read["hold_tau_s"],
        "gate_tau_s": gate_tau,
        "hold_offset_i_v": read["hold_offset_i_v"],
        "hold_offset_q_v": read["hold_offset_q_v"],
        "comparator_offset_v": read["comparator_offset_v"],
        "noise_v": noise_v,
        "noise_on": 0,
        "seed": 1,
        "taps_v": list(gates),
        "gate_v": list(gates),
        "i_db": list(i_db),
        "q_db": list(q_db),
        "irr_db": list(irr),
        "irr_gate_v": list(gates[list(codes)]),
    }
    extra = {"preamp_gain": read["preamp_gain"], "noise_db": estimate["noise_db"],
             "outputs": read["outputs"], "hold_difference_v": read["hold_difference_v"],
             "comparator_first_v": read["comparator_first_v"], "hold_step_v": read["hold_step_v"]}
    return params, extra


def readout_offsets(folder, tone, pair_v, preamp, name="readout_offset"):
    """Hold difference and comparator offset of one decision with Q 0.1 dB above I,
    after a decision at balance, as in the readout.

    The comparator offset is referred to hold_i - hold_q through the preamp gain
    of a two-decision readout run.
    """
    _, run = readout_run(folder, tone, pair_v, [WARM_UP] + NEAR_BALANCE[:1], name)
    difference = run["hold_i"] - run["hold_q"]
    return {"hold_difference_v": difference, "comparator_offset_v": run["latch"] / preamp - difference}


def loop_pairs_at_gates(gates, folder, name="loop_pairs"):
    """|I| with mux_i on and |Q| with mux_q on (dB re the tone) at each gate voltage."""
    lines = []
    for state in ("i", "q"):
        lines.append(f"alter vmux_{state} dc = $vdd_case")
        for gate in gates:
            lines += [f"alter vgate dc = {gate:.6f}", filter_ac.AC_PAIRS.format(freq=filter_ac.FREQ)]
        lines.append(f"alter vmux_{state} dc = 0")
    control = "\n".join(["let vdd_now = @vvdd[dc]", 'set vdd_case = "$&vdd_now"'] + lines)
    body = filter_ac.TONE_AC + filter_ac.MIXERS + "vgate gate 0 0.9\n" + filter_ac.modes(type2=False)
    figures = spice.run(filter_ac.deck("loop pairs at gate voltages", body, control), name, folder)
    idb, qdb = np.array(figures["idb"]), np.array(figures["qdb"])
    if idb.size != 2 * len(gates):
        raise spice.SimulationError(f"{name}: expected {2 * len(gates)} points")
    return idb[:len(gates)], qdb[len(gates):]


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch sections and a seed of its own."""
    sections = re.compile(r"^(\.lib\s+\S+\s+)((?:mos|res|cap|hbt)_[a-z]+)\s*$", re.IGNORECASE | re.MULTILINE)
    if len(sections.findall(text)) < 4:
        raise spice.SimulationError("the header names no mos, res, cap and hbt sections")
    text = sections.sub(lambda match: match.group(1) + match.group(2) + "_mismatch", text)
    text, count = re.subn(r"^\.option seed=\d+.*$", f".option seed={seed}", text, flags=re.MULTILINE)
    if count == 0:
        text += f"\n.option seed={seed}\n"
    return text


@contextmanager
def mismatch(folder, seed):
    """Run the decks inside this block with the mismatch header of the given seed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(mismatch_header(spice.header(), seed))
    nominal = os.environ["SIGNOFF_HEADER"]
    os.environ["SIGNOFF_HEADER"] = str(path)
    try:
        yield folder
    finally:
        os.environ["SIGNOFF_HEADER"] = nominal
