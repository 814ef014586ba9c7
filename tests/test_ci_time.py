import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import ci_time



def make_run(folder, minutes, start=0.0):
    folder.mkdir(parents=True)
    for name, offset in (("run.sp", 0.0), ("cells.spice", 1.0), ("run.log", minutes * 60)):
        path = folder / name
        path.write_text("x")
        os.utime(path, (1000.0 + start * 60 + offset, 1000.0 + start * 60 + offset))


def write_config(path, limits):
    path.write_text("".join(f'[[bench]]\nname = "{bench}"\ndeck = "x.sp"\n'
                            + (f"minutes = {minutes}\n" if minutes else "") + "\n"
                            for bench, minutes in limits.items()))
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_minutes_longest_total_and_ratio(tmp_path, order):
    runs = [("chain_915/tt", 8.0), ("chain_915/ff_cold", 12.0), ("lo/tt_sample_1", 2.0), ("lo/tt_sample_2", 3.0)]
    for name, minutes in runs[::order]:
        make_run(tmp_path / name, minutes)
    found = ci_time.collect(tmp_path)
    text, total, longest, tightest = ci_time.table([("top", "clean", {"chain_915": 40, "lo": 30}, found)])
    assert total == pytest.approx(25.0)
    assert longest == (pytest.approx(12.0), "chain_915 at ff_cold (top, clean)")
    assert tightest == (pytest.approx(40 / 12), "chain_915 at ff_cold (top, clean)")
    assert "| top | clean | lo | tt, samples | 2 | 3.0 | 5.0 | 30 | 10.0 |" in text


def test_unknown_bench_fails(tmp_path):
    make_run(tmp_path / "chain" / "tt", 1.0)
    with pytest.raises(SystemExit):
        ci_time.table([("top", "clean", {"lo": 30}, ci_time.collect(tmp_path))])


def test_limits_default_to_signoff_own(tmp_path):
    config = write_config(tmp_path / "top.toml", {"chain": 40, "lo": None})
    assert ci_time.limits_of(config) == {"chain": 40, "lo": ci_time.DEFAULT_MINUTES}


@pytest.mark.parametrize("order", [1, -1])
def test_last_to_end(tmp_path, order):
    runs = [("startup/ff_cold", 0.0, 10.0), ("chain/tt", 2.0, 12.0), ("lo/tt", 20.0, 1.0)]
    for name, start, minutes in runs[::order]:
        make_run(tmp_path / name, minutes, start)
    label, after, length = ci_time.last_to_end(ci_time.collect(tmp_path))
    assert label == "lo at tt"
    assert after == pytest.approx(21.0, abs=0.02) and length == pytest.approx(1.0, abs=0.02)


def test_whole_run_with_faults(tmp_path):
    runs = tmp_path / "runs"
    make_run(runs / "top" / "spec" / "chain" / "tt", 10.0)
    make_run(runs / "top" / "spec" / "lo" / "tt", 2.0)
    make_run(runs / "top" / "faults" / "clkb" / "run" / "spec" / "lo" / "tt", 2.0, start=11.0)
    make_run(runs / "core" / "spec" / "slices" / "tt", 0.5)
    configs = [write_config(tmp_path / "top.toml", {"chain": 31, "lo": None}),
               write_config(tmp_path / "core.toml", {"slices": None})]
    out = tmp_path / "ci_time.md"
    done = subprocess.run([sys.executable, str(ci_time.ROOT / "benches/ci_time.py"), "--signoff", str(runs),
                           "--config", *map(str, configs), "--commit", "HEAD", "--run", "test", "--out", str(out)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert "| top | fault clkb | lo | tt | 1 | 2.0 | 2.0 | 30 | 15.0 |" in text
    assert "| all | | | | 4 | 10.0 | 14.5 | | 3.1 |" in text
    assert "In top, the run that ends the whole is chain at tt" in text
    assert "runs span 13.0 minutes" in text


def test_missing_configuration_run_fails(tmp_path):
    make_run(tmp_path / "runs" / "top" / "spec" / "chain" / "tt", 1.0)
    configs = [write_config(tmp_path / "top.toml", {"chain": None}), write_config(tmp_path / "core.toml", {})]
    done = subprocess.run([sys.executable, str(ci_time.ROOT / "benches/ci_time.py"), "--signoff",
                           str(tmp_path / "runs"), "--config", *map(str, configs), "--commit", "HEAD", "--run",
                           "test", "--out", str(tmp_path / "out.md")], capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.md").exists()


def test_empty_run_folder_fails(tmp_path):
    (tmp_path / "noise" / "tt").mkdir(parents=True)
    with pytest.raises(SystemExit):
        ci_time.collect(tmp_path)


def test_missing_spec_fails(tmp_path):
    with pytest.raises(SystemExit):
        ci_time.collect(tmp_path / "none")
