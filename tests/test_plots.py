import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import plots  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write_values(folder, lines):
    path = folder / "values.csv"
    path.write_text(HEADER + "".join(lines))
    return path


def test_access_by_corner_keeps_corner_order(tmp_path):
    lines = [f"access_time,{corner},{value},ns,layout\n"
             for corner, value in (("fs", 5.0), ("sf", 4.0), ("ff", 3.0), ("ss", 2.0), ("tt", 1.0))]
    lines.append("access_time_stretch,tt,9.0,ns,layout\n")
    assert plots.access_by_corner(write_values(tmp_path, lines)) == [1.0, 2.0, 3.0, 4.0, 5.0]


def test_access_by_corner_skips_crossings(tmp_path):
    lines = [f"access_time,{corner},1.5,ns,layout\n" for corner in plots.CORNERS]
    lines.append("access_time,ss temp=85.0,7.0,ns,layout\n")
    assert max(plots.access_by_corner(write_values(tmp_path, lines))) == 1.5


def test_access_by_corner_missing_corner_fails(tmp_path):
    lines = [f"access_time,{corner},1.5,ns,layout\n" for corner in plots.CORNERS if corner != "sf"]
    with pytest.raises(plots.RecordError, match="sf"):
        plots.access_by_corner(write_values(tmp_path, lines))


def test_access_by_corner_missing_file_fails(tmp_path):
    with pytest.raises(plots.RecordError):
        plots.access_by_corner(tmp_path / "values.csv")


def test_printed_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("note\naccess_model_ns = 2.345\naccess_transistor_ns = 2.2\n")
    assert plots.printed_figure(log, "access_model_ns") == 2.345


@pytest.mark.parametrize("text", ["", "access_model_ns = fast\n", "access_model_ns = 1\naccess_model_ns = 2\n"])
def test_printed_figure_missing_or_garbled_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(plots.RecordError):
        plots.printed_figure(log, "access_model_ns")


def test_read_columns(tmp_path):
    data = tmp_path / "waveform.txt"
    data.write_text(" time v(a0)\n 0.0 0.0\n 1e-9 1.2\n")
    assert plots.read_columns(data) == {"time": [0.0, 1e-9], "v(a0)": [0.0, 1.2]}


def test_read_columns_short_line_fails(tmp_path):
    data = tmp_path / "waveform.txt"
    data.write_text(" time v(a0)\n 0.0 0.0\n 1e-9\n")
    with pytest.raises(plots.RecordError, match=":3:"):
        plots.read_columns(data)


def test_access_by_corner_reads_the_macro_row(tmp_path):
    lines = [f"macro_access_time,{corner},{value},ns,layout\n"
             for corner, value in zip(plots.CORNERS, (2.2, 3.5, 1.7, 2.9, 2.8))]
    lines.append("macro_standby_current,ff,1.1,uA,layout\n")
    assert plots.access_by_corner(write_values(tmp_path, lines), row="macro_access_time") == [2.2, 3.5, 1.7, 2.9, 2.8]
    with pytest.raises(plots.RecordError, match="no access_time"):
        plots.access_by_corner(write_values(tmp_path, lines))
