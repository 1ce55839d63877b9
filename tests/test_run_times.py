import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import run_times  # noqa: E402


def make_run(folder, seconds, start=1_000_000.0):
    folder.mkdir(parents=True)
    deck = folder / "run.sp"
    log = folder / "run.log"
    deck.write_text("* deck\n")
    log.write_text("done\n")
    os.utime(deck, (start, start))
    os.utime(log, (start + seconds, start + seconds))


def test_sums_runs_of_a_bench(tmp_path, capsys):
    make_run(tmp_path / "elliq/spec/tuning/tt", 60)
    make_run(tmp_path / "elliq/spec/tuning/slow", 30)
    make_run(tmp_path / "elliq/spec/noise/tt", 240)
    assert run_times.main(["run_times", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "| elliq | tuning | 2 | 1.5 |" in out
    assert "| elliq | noise | 1 | 4.0 |" in out
    assert "| total | | 3 | 5.5 |" in out


def test_skips_single_bench_runs(tmp_path, capsys):
    make_run(tmp_path / "elliq.sim.tuning/spec/tuning/tt", 60)
    make_run(tmp_path / "elliq/spec/tuning/tt", 30)
    assert run_times.main(["run_times", str(tmp_path)]) == 0
    assert "| total | | 1 | 0.5 |" in capsys.readouterr().out


def test_missing_folder_fails(tmp_path):
    assert run_times.main(["run_times", str(tmp_path / "absent")]) == 1


def test_no_runs_fails(tmp_path):
    (tmp_path / "elliq/spec").mkdir(parents=True)
    assert run_times.main(["run_times", str(tmp_path)]) == 1
