import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import datasheet
import plots
import results

POWER_LINES = ["power_bias_mw = 0.9", "power_lna_mw = 11.2", "power_lo_mw = 9.8", "power_core_mw = 2.1",
               "power_bbamp_mw = 5.3"]
PNGS = ["datasheet_gain.png", "datasheet_s11.png", "datasheet_blocker.png", "datasheet_lo_phases.png",
        "mixer_core_layout.png"]


def head_commit():
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=results.ROOT, capture_output=True,
                          text=True, check=True).stdout.strip()


def write_records(folder, sweep_rows=None):
    folder.mkdir(parents=True, exist_ok=True)
    comment = "# Written by the test at commit 0000000\n"
    sweep = sweep_rows or [f"{setting},tt,{offset},{20 - abs(offset) / 1e7},{-10 + abs(offset) / 1e7}"
                           for setting in ("5m", "1m") for offset in (-60e6, 0, 60e6)]
    (folder / "model_sweep.csv").write_text(comment + "setting,corner,offset_hz,gain_db,s11_db\n"
                                            + "\n".join(sweep) + "\n")
    blocker = [f"{setting},{corner},{offset},{level},{gain - (level + 40) / 20}"
               for setting, gain in (("1m", 24.0), ("5m", 21.0)) for corner in ("tt", "ss_hot")
               for offset in (10e6, 50e6) for level in (-40, -20)]
    (folder / "model_blocker.csv").write_text(comment + "setting,corner,offset_hz,blocker_dbm,gain_db\n"
                                              + "\n".join(blocker) + "\n")
    (folder / "lo_phases.csv").write_text(comment + "time_ps,ph0,ph1,ph2,ph3\n"
                                          + "0,1.8,0,0,0\n300,0,1.8,0,0\n600,0,0,1.8,0\n900,0,0,0,1.8\n")


def write_run(folder):
    """A whole run with a figure for every row of the real configuration, its logs, records and plots."""
    rows = results.rows_of(results.CONFIG)
    corners = [corner["name"] for corner in datasheet.entries_of(results.CONFIG, "corner")]
    spec = folder / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    for index, (name, row) in enumerate(rows.items()):
        if "samples" in row:
            wheres = [f"tt sample {sample}" for sample in range(1, row["samples"] + 1)]
        else:
            wheres = row.get("corners", corners)
        lines += [f"{name},{where},{index + 0.5 * step},{row.get('unit', '')},schematic"
                  for step, where in enumerate(wheres)]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    (spec / "table.md").write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                                   "|---|---|---|---|---|---|---|---|\n")
    (spec / "model" / "tt").mkdir(parents=True)
    (spec / "model" / "tt" / "command.log").write_text("\n".join(["model.py: block simulations"] + POWER_LINES) + "\n")
    (folder / "report.json").write_text('{"verdict": "PASS", "figures": {"mixer_core.area_um2": 584542.5}}')
    write_records(folder / "records")
    for png in PNGS:
        (folder / png).write_bytes(b"\x89PNG\r\n\x1a\nnot drawn")
    return ["--core-report", str(folder / "report.json"), "--plots", str(folder), "--records",
            str(folder / "records"), "--out", str(folder / "datasheet.md")]


def test_source_of_real_rows():
    rows = results.rows_of(results.CONFIG)
    sources = datasheet.sources_of(results.CONFIG, rows)
    assert sources["cg_model_1m"] == "model"
    assert sources["cg_915"] == "extracted core"
    assert sources["nf"] == "extracted core"
    assert sources["duty_loop_stability"] == "schematic"


def test_source_of_small_configuration(tmp_path):
    (tmp_path / "core.inc").write_text("* places the core\nxcore a b mixer_core\n")
    (tmp_path / "chain.sp").write_text("chain\n.include core.inc\n")
    (tmp_path / "plain.sp").write_text("plain: no mixer_core here\n* unlike mixer_core benches\nxlo a b lo_gen\n")
    config = tmp_path / "config.toml"
    benches = (f'[[bench]]\nname = "chain"\ndeck = "{tmp_path / "chain.sp"}"\n\n'
               f'[[bench]]\nname = "plain"\ndeck = "{tmp_path / "plain.sp"}"\n\n'
               '[[bench]]\nname = "noise"\ncommand = "true"\ncell = ["lna", "mixer_core"]\n\n'
               '[[spec]]\nname = "gain"\nfigure = "chain.cg_db"\n\n'
               '[[spec]]\nname = "loop"\nfigure = "plain.vector_margin"\n\n'
               '[[spec]]\nname = "nf"\nfigure = "noise.nf_db"\n\n'
               '[[spec]]\nname = "iip3"\nfigure = "model.iip3_dbm"\n')
    config.write_text('[[cell]]\nname = "mixer_core"\nlayout = "core.gds"\nparasitics = "c"\n\n' + benches)
    assert datasheet.sources_of(config, results.rows_of(config)) == {
        "gain": "extracted core", "loop": "schematic", "nf": "extracted core", "iip3": "model"}

    config.write_text('[[cell]]\nname = "mixer_core"\nnetlist = "core_joined.spice"\n\n' + benches)
    assert datasheet.sources_of(config, results.rows_of(config))["gain"] == "extracted core"
    assert datasheet.core_extraction(config) == "c, fingers joined"

    config.write_text(benches)
    assert set(datasheet.sources_of(config, results.rows_of(config)).values()) == {"schematic", "model"}
    assert datasheet.core_extraction(config) is None


def test_unknown_bench_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "gain"\nfigure = "none.cg_db"\n')
    with pytest.raises(SystemExit):
        datasheet.sources_of(config, results.rows_of(config))


def test_text_names_commit_and_run(tmp_path):
    options = write_run(tmp_path)
    commit = head_commit()
    datasheet.main([str(tmp_path / "spec" / "values.csv"), "--commit", commit, "--run", "the test's own run"]
                   + options)
    text = (tmp_path / "datasheet.md").read_text()
    assert f"at commit {commit} (the test's own run)" in text.splitlines()[2]
    assert "| cg_model_1m |" in text and "| model |" in text
    assert "| lna | 11.2 |" in text
    assert "0.5845 mm2" in text
    assert "(datasheet_lo_phases.png)" in text


def test_row_with_a_pipe_is_judged(tmp_path):
    options = write_run(tmp_path)
    about = results.rows_of(results.CONFIG)["centre_915"]["about"]
    assert "|" in about
    table = tmp_path / "spec" / "table.md"
    table.write_text(table.read_text() + f"| {about.replace('|', chr(92) + '|')} | at least -1, at most 1 | 0.31 | dB "
                     "| ss_hot | -0.2 | 0.31 | met on the schematic |\n")
    datasheet.main([str(tmp_path / "spec" / "values.csv"), "--commit", head_commit(), "--run", "test"] + options)
    line = next(line for line in (tmp_path / "datasheet.md").read_text().splitlines() if line.startswith("| centre_915 |"))
    assert "| 0.31 (ss_hot) | met on the schematic |" in line


@pytest.mark.parametrize("missing", ["power_lo_mw", "log"])
def test_missing_power_fails(tmp_path, missing):
    log = tmp_path / "command.log"
    if missing != "log":
        log.write_text("\n".join(line for line in POWER_LINES if not line.startswith(missing)) + "\n")
    with pytest.raises(SystemExit):
        datasheet.block_power(log)


@pytest.mark.parametrize("png", ["datasheet_blocker.png", "mixer_core_layout.png"])
def test_missing_png_fails(tmp_path, png):
    options = write_run(tmp_path)
    (tmp_path / png).unlink()
    with pytest.raises(SystemExit):
        datasheet.main([str(tmp_path / "spec" / "values.csv"), "--commit", head_commit(), "--run", "test"]
                       + options)
    assert not (tmp_path / "datasheet.md").exists()


def test_missing_core_report_fails(tmp_path):
    options = write_run(tmp_path)
    with pytest.raises(SystemExit):
        datasheet.main([str(tmp_path / "spec" / "values.csv"), "--commit", head_commit(), "--run", "test"]
                       + options[2:])


@pytest.mark.parametrize("row", ["5m,tt,abc,20,-10", "5m,tt,0,20", "9m,tt,0,20,-10"])
def test_garbled_record_fails(tmp_path, row):
    write_records(tmp_path, [row])
    with pytest.raises(SystemExit):
        plots.main(["--records", str(tmp_path), "--out", str(tmp_path)])


def test_missing_column_fails(tmp_path):
    write_records(tmp_path)
    record = tmp_path / "lo_phases.csv"
    record.write_text(record.read_text().replace(",ph3\n", ",volts\n"))
    with pytest.raises(SystemExit):
        plots.main(["--records", str(tmp_path), "--out", str(tmp_path)])


def test_plots_drawn(tmp_path):
    write_records(tmp_path / "records")
    plots.main(["--records", str(tmp_path / "records"), "--out", str(tmp_path)])
    for png in PNGS[:4]:
        assert (tmp_path / png).read_bytes().startswith(b"\x89PNG")
