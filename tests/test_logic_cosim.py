import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/cases/logic_cosim.sp"
LIBRARY = ROOT / "build/logic/elliq_logic.so"
FIGURE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+0-9.e]+)\s*$", re.IGNORECASE)

PERIOD = 10e-9
FIRST_RISE = 5.05e-9
RELEASE = 22e-9
SECOND_RELEASE = 832e-9
EDGE_SLACK = 0.5e-9


def rising_edge(index):
    return FIRST_RISE + index * PERIOD


def first_edge_after(time):
    return math.ceil((time - FIRST_RISE) / PERIOD)


@pytest.fixture(scope="module")
def figures():
    assert shutil.which("ngspice"), "ngspice is needed for the d_cosim check"
    assert LIBRARY.is_file(), f"{LIBRARY} is missing, build it with make logic"
    done = subprocess.run(["ngspice", "-b", str(DECK)], cwd=ROOT, capture_output=True,
                          text=True, timeout=600)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text
    errors = [line for line in text.splitlines() if re.search(r"(?i)\berror\b", line)]
    assert not errors, "\n".join(errors)
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def test_final_codes(figures):
    assert figures["code_first"] == pytest.approx(12)
    assert figures["code_second"] == pytest.approx(13)
    assert figures["code_reset"] == pytest.approx(16)


def test_select_is_one_hot_low(figures):
    assert figures["select_count"] == pytest.approx(1)
    assert figures["select_index"] == pytest.approx(12)
    assert figures["select_index_second"] == pytest.approx(13)


def test_done_timing(figures):
    # done follows the 78th rising edge after each release
    for done, release in ((figures["done_first"], RELEASE),
                          (figures["done_second"], SECOND_RELEASE)):
        edge = first_edge_after(release) + 77
        assert rising_edge(edge) < done < rising_edge(edge) + EDGE_SLACK
        assert done - release < 0.8e-6


def test_state_after_done(figures):
    assert figures["en_done"] == pytest.approx(0, abs=1e-3)
    assert figures["type2_done"] == pytest.approx(1.2)
    assert figures["type2_b_done"] == pytest.approx(0, abs=1e-3)
    assert figures["en_b_done"] == pytest.approx(1.2)
    assert figures["en_reset"] == pytest.approx(1.2)


def test_reset_is_a_clear_phase(figures):
    # holds cleared, I passed and the comparator zeroing, at power-up and after done
    for name in ("clear_in_reset", "mux_i_in_reset", "az_in_reset",
                 "clear_reset", "mux_i_reset", "az_reset"):
        assert figures[name] == pytest.approx(1.2), name
    for name in ("clear_b_in_reset", "az_b_in_reset"):
        assert figures[name] == pytest.approx(0, abs=1e-3), name


def test_first_decision_sequence(figures):
    # the clear of reset lasts through the synchroniser and one more cycle
    start = first_edge_after(RELEASE) + 2
    for name in ("samp_i_first", "samp_i_b_first", "clear_first_fall", "clear_b_first_rise"):
        assert rising_edge(start + 1) < figures[name] < rising_edge(start + 1) + EDGE_SLACK, name
    for name in ("samp_q_first", "mux_q_first", "samp_q_b_first", "mux_i_first_fall"):
        assert rising_edge(start + 5) < figures[name] < rising_edge(start + 5) + EDGE_SLACK, name
    assert rising_edge(start + 9) < figures["az_first_fall"] < rising_edge(start + 9) + EDGE_SLACK

    # latch rises at the falling edge inside the compare cycle, falls at the next rising edge
    falling = rising_edge(start + 9) + PERIOD / 2
    assert falling < figures["latch_first"] < falling + EDGE_SLACK
    assert rising_edge(start + 10) < figures["latch_first_fall"] < rising_edge(start + 10) + EDGE_SLACK
    assert figures["latch_b_first"] == pytest.approx(figures["latch_first"], abs=50e-12)

    last_compare = rising_edge(start + 74) + PERIOD / 2
    assert last_compare < figures["latch_sixth"] < last_compare + EDGE_SLACK
