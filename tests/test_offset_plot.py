import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import offset_plot


def write_record(folder, rows=None):
    folder.mkdir(parents=True, exist_ok=True)
    rows = rows or [f"{form},tt_sample_1,{period},{(period + 0.5) * 1.0929:.4f},{2 - 1 / (period + 1)},{-1 + 0.5 / (period + 1)}"
                    for form in ("offset_static", "offset_long") for period in range(20)]
    (folder / "offset_settling.csv").write_text("# Written by the test at commit 0000000\n"
                                                "form,run,period,time_ns,outi_mv,outq_mv\n" + "\n".join(rows) + "\n")


def test_picture_drawn(tmp_path):
    write_record(tmp_path / "records")
    offset_plot.main(["--records", str(tmp_path / "records"), "--out", str(tmp_path)])
    assert (tmp_path / "offset_run_settling.png").read_bytes().startswith(b"\x89PNG")


def test_missing_form_fails(tmp_path):
    write_record(tmp_path, [f"offset_long,tt_sample_1,{period},{period},1,1" for period in range(5)])
    with pytest.raises(SystemExit, match="offset_static"):
        offset_plot.main(["--records", str(tmp_path), "--out", str(tmp_path)])


@pytest.mark.parametrize("row", ["offset_long,tt_sample_1,3,3.3,abc,1", "offset_long,tt_sample_1,3,3.3,1"])
def test_garbled_record_fails(tmp_path, row):
    write_record(tmp_path, [row])
    with pytest.raises(SystemExit):
        offset_plot.main(["--records", str(tmp_path), "--out", str(tmp_path)])


def test_missing_record_fails(tmp_path):
    with pytest.raises(SystemExit):
        offset_plot.main(["--records", str(tmp_path), "--out", str(tmp_path)])
