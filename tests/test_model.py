import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from model import extract, params, run  # noqa: E402


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    assert shutil.which("verilator"), "verilator is needed to build the model"
    return run.binary(tmp_path_factory.mktemp("model"))


def model_run(program, folder, values, name="case.params"):
    return run.run(program, params.write(folder / name, values))


def test_parameters_read_back(tmp_path):
    values = params.synthetic(12.3, comparator_offset_v=-2.5e-4, noise_on=1, seed=7)
    again = params.read(params.write(tmp_path / "p.params", values))
    assert set(again) == set(values)
    for name in params.SCALARS:
        assert again[name] == pytest.approx(values[name], rel=1e-8)
    for name in params.TABLES:
        assert again[name] == pytest.approx(values[name], rel=1e-8)


def test_interpolation_between_table_points(program, tmp_path):
    # two table points far apart, so the final gate lies between them
    values = params.synthetic(15.0)
    values.update(gate_v=[0.70, 1.20], i_db=[-16.0, -14.0], q_db=[-13.0, -17.0], irr_db=[20.0, 60.0])
    figures = model_run(program, tmp_path, values)
    gate = figures["model_gate_v"]
    assert gate == pytest.approx(values["taps_v"][int(figures["model_code"])], abs=1e-6)
    fraction = (gate - 0.70) / 0.50
    assert figures["model_imbalance_db"] == pytest.approx(-3.0 + 6.0 * fraction, abs=1e-5)
    assert figures["model_irr_db"] == pytest.approx(20.0 + 40.0 * fraction, abs=1e-3)
    # balance of this table is at 0.95 V, code 15
    assert figures["model_code"] == 15


def test_image_rejection_on_its_own_grid(program, tmp_path):
    values = params.synthetic(15.0)
    values.update(irr_gate_v=[0.90, 1.00], irr_db=[30.0, 50.0])
    figures = model_run(program, tmp_path, values)
    assert figures["model_gate_v"] == pytest.approx(0.95, abs=1e-6)
    assert figures["model_irr_db"] == pytest.approx(40.0, abs=1e-3)
    values.update(irr_gate_v=[0.90, 0.95, 1.00])
    with pytest.raises(params.ParameterError):
        params.write(tmp_path / "short.params", values)


@pytest.mark.parametrize("balance", [2.3, 9.6, 15.0, 21.4, 28.7])
def test_search_ends_at_the_balance(program, tmp_path, balance):
    figures = model_run(program, tmp_path, params.synthetic(balance))
    assert abs(figures["model_code"] - balance) <= 1
    assert figures["model_done_us"] == pytest.approx(0.773, abs=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_comparator_offset_moves_the_code_its_way(program, tmp_path, sign):
    # 4 codes of imbalance at the holds: hold step per dB from the synthetic detector
    values = params.synthetic(15.0)
    settled = 1 - 2.718281828 ** (-70e-9 / values["hold_tau_s"])
    per_db = settled * values["detector_gain"] * values["pair_level_v"] * (10 ** (0.05) - 1)
    values["comparator_offset_v"] = sign * 0.6 * per_db
    figures = model_run(program, tmp_path, values)
    # a positive offset reads as I above Q, so the search ends low
    assert figures["model_code"] == pytest.approx(15 - 4 * sign, abs=1)


@pytest.mark.parametrize("sign, code", [(1, 0), (-1, 31)])
def test_hold_offsets_turn_every_decision(program, tmp_path, sign, code):
    # about 30 codes of hold difference, so every decision follows the offset
    values = params.synthetic(15.0)
    values["hold_offset_i_v"] = sign * 0.1
    figures = model_run(program, tmp_path, values, "hold_i.params")
    assert figures["model_code"] == code

    values = params.synthetic(15.0)
    values["hold_offset_q_v"] = sign * 0.1
    figures = model_run(program, tmp_path, values, "hold_q.params")
    assert figures["model_code"] == 31 - code


def test_readout_schedule_phases():
    levels, gain_i, gain_q, marks, stop = extract.schedule(extract.NEAR_BALANCE + [extract.SHORT_BALANCE])
    assert [mark["phase"] for mark in marks] == pytest.approx([70e-9, 70e-9, 40e-9])
    short = marks[2]
    assert short["q_start"] - short["i_start"] == pytest.approx(40e-9)
    assert short["compare"] - short["q_start"] == pytest.approx(40e-9)
    assert levels["samp_q"][2] == pytest.approx((short["q_start"], short["compare"]))
    assert gain_i[2][1] == gain_q[2][1] == 1.0
    assert stop == pytest.approx(short["end"])


def test_noise_draws_repeat_with_their_seed(program, tmp_path):
    values = params.synthetic(15.4, noise_v=3e-3, noise_on=1, seed=11)
    first = model_run(program, tmp_path, values, "first.params")
    again = model_run(program, tmp_path, values, "again.params")
    assert first["model_code"] == again["model_code"]
    codes = {model_run(program, tmp_path, dict(values, seed=seed), f"s{seed}.params")["model_code"]
             for seed in range(1, 9)}
    assert len(codes) > 1


@pytest.mark.parametrize("balance, tau, code", [(15.45, 0.0, 15), (15.45, 20e-9, 16), (15.3, 30e-9, 15),
                                                 (15.55, 0.0, 16)])
def test_gate_settling_leans_rounding_up(program, tmp_path, balance, tau, code):
    # the rounding decision reads Q while the gate still climbs from c to c + 1
    values = params.synthetic(balance)
    values["gate_tau_s"] = tau
    assert model_run(program, tmp_path, values)["model_code"] == code


def test_missing_file_fails(program, tmp_path):
    with pytest.raises(run.ModelError):
        run.run(program, tmp_path / "absent.params")
    with pytest.raises(params.ParameterError):
        params.read(tmp_path / "absent.params")


@pytest.mark.parametrize("cut", ["truncated", "bad_value", "missing_table", "missing_offset", "unsorted",
                                 "irr_grid", "negative_gate_tau"])
def test_garbled_file_fails(program, tmp_path, cut):
    path = params.write(tmp_path / "good.params", params.synthetic(15.0))
    text = path.read_text()
    if cut == "truncated":
        text = text[:len(text) - 400]
    elif cut == "bad_value":
        text = text.replace("hold_tau_s 3.4", "hold_tau_s x3.4")
    elif cut == "irr_grid":
        text += "irr_gate_v 3 0.90 0.95 1.00\n"
    elif cut == "negative_gate_tau":
        text = text.replace("gate_tau_s 0.000000000e+00", "gate_tau_s -1.000000000e-09")
    elif cut == "missing_offset":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("hold_offset_q_v"))
    elif cut == "missing_table":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("irr_db"))
    else:
        lines = text.splitlines()
        index = next(i for i, line in enumerate(lines) if line.startswith("gate_v"))
        fields = lines[index].split()
        fields[2], fields[3] = fields[3], fields[2]
        lines[index] = " ".join(fields)
        text = "\n".join(lines)
    garbled = tmp_path / "garbled.params"
    garbled.write_text(text)
    with pytest.raises(run.ModelError):
        run.run(program, garbled)
    with pytest.raises(params.ParameterError):
        params.read(garbled)


def test_mismatch_header():
    header = "\n".join([
        "* tt",
        ".lib /kit/cornerMOSlv.lib mos_tt",
        ".lib /kit/cornerMOShv.lib mos_tt",
        ".lib /kit/cornerRES.lib res_typ",
        ".lib /kit/cornerCAP.lib cap_typ",
        ".lib /kit/cornerHBT.lib hbt_typ",
        ".lib /kit/cornerDIO.lib dio_tt",
        ".option seed=1 ",
        ".temp 27",
    ])
    text = extract.mismatch_header(header, 5)
    assert ".lib /kit/cornerMOSlv.lib mos_tt_mismatch" in text
    assert ".lib /kit/cornerRES.lib res_typ_mismatch" in text
    assert ".lib /kit/cornerCAP.lib cap_typ_mismatch" in text
    assert ".lib /kit/cornerHBT.lib hbt_typ_mismatch" in text
    assert ".lib /kit/cornerDIO.lib dio_tt\n" in text
    assert ".option seed=5" in text and "seed=1" not in text
