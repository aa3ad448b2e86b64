import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import datasheet_table  # noqa: E402
from datasheet_table import TableError, read_rows, read_values, table  # noqa: E402

LIMITS = '''
[[spec]]
name = "access_time"
figure = "access.t_access_ns"
max = 6.0
unit = "ns"

[[spec]]
name = "sense_margin_one"
figure = "sense.margin_one_mv"
min = 150
unit = "mV"
corners = ["sf"]

[[spec]]
name = "flow_violations"
figure = "flow.route_violations"
max = 0
unit = "violations"
corners = ["tt"]
reason = "a command bench with no corners: the flow routes once"

[[spec]]
name = "core_area"
figure = "rom_core.area_um2"
stretch = true
unit = "um2"
'''


def write(tmp_path, values):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    return read_rows(tmp_path / "limits.toml"), read_values(tmp_path / "values.csv")


ALL = "".join(f"access_time,{corner},{value},ns,schematic\n"
              for corner, value in zip(datasheet_table.CORNERS, (2.0, 3.1, 1.5, 2.6, 2.4)))


def test_worst_sample_and_no_corner_rows(tmp_path):
    rows, values = write(tmp_path, ALL + "sense_margin_one,sf_sample_1,380,mV,schematic\n"
                                         "sense_margin_one,sf_sample_2,366,mV,schematic\n"
                                         "flow_violations,tt,0,violations,configured\n")
    lines = table(rows, values)
    text = "\n".join(lines)
    assert "core_area" not in text
    start = lines.index("   * - sense_margin_one")
    assert lines[start + 1] == "     - at least 150 mV"
    assert lines[start + 2:start + 7] == ["     - ", "     - ", "     - ", "     - 366", "     - "]
    start = lines.index("   * - flow_violations")
    assert lines[start + 2] == "     - 0 (no corners)"
    assert lines[start + 7] == "     - routed logic"
    start = lines.index("   * - access_time")
    assert lines[start + 3] == "     - 3.1"
    assert lines[start + 7] == "     - extracted blocks"


def test_missing_figure_fails(tmp_path):
    rows, values = write(tmp_path, ALL.replace("access_time,fs,2.4,ns,schematic\n", ""))
    with pytest.raises(TableError, match="access_time at fs"):
        table(rows, values)


def test_garbled_value_fails(tmp_path):
    with pytest.raises(TableError, match="unreadable"):
        write(tmp_path, ALL.replace("3.1", "three"))


def test_cli_without_record_fails(tmp_path, capsys):
    assert datasheet_table.main(["--values", str(tmp_path / "none.csv"), "--run", "x",
                                 "--out", str(tmp_path / "rows.rst")]) == 1
    assert "no such record" in capsys.readouterr().err


def test_unknown_tag_fails(tmp_path):
    rows, values = write(tmp_path, ALL.replace("tt,2.0,ns,schematic", "tt,2.0,ns,unknown"))
    with pytest.raises(TableError, match="no tag"):
        table(rows, values)


MACRO_LIMITS = '''
[[spec]]
name = "macro_access_time"
figure = "access.t_access_ns"
max = 6.0
unit = "ns"
'''


def test_cli_appends_the_macro_rows(tmp_path):
    write(tmp_path, ALL + "sense_margin_one,sf,380,mV,schematic\nflow_violations,tt,0,violations,configured\n")
    (tmp_path / "macro.toml").write_text(MACRO_LIMITS)
    (tmp_path / "macro.csv").write_text("row,where,value,unit,netlist\n" + "".join(
        f"macro_access_time,{corner},{value},ns,layout\n"
        for corner, value in zip(datasheet_table.CORNERS, (2.2, 3.5, 1.7, 2.9, 2.8))))
    out = tmp_path / "rows.rst"
    assert datasheet_table.main(["--limits", str(tmp_path / "limits.toml"), "--values", str(tmp_path / "values.csv"),
                                 "--macro-limits", str(tmp_path / "macro.toml"),
                                 "--macro-values", str(tmp_path / "macro.csv"), "--run", "x",
                                 "--out", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines.count("     - Netlist") == 1
    start = lines.index("   * - macro_access_time")
    assert start > lines.index("   * - access_time")
    assert lines[start + 3] == "     - 3.5"
    assert lines[start + 7] == "     - extracted macro"


def test_cli_without_macro_record_fails(tmp_path, capsys):
    write(tmp_path, ALL + "sense_margin_one,sf,380,mV,schematic\nflow_violations,tt,0,violations,configured\n")
    (tmp_path / "macro.toml").write_text(MACRO_LIMITS)
    assert datasheet_table.main(["--limits", str(tmp_path / "limits.toml"), "--values", str(tmp_path / "values.csv"),
                                 "--macro-limits", str(tmp_path / "macro.toml"),
                                 "--macro-values", str(tmp_path / "none.csv"), "--run", "x",
                                 "--out", str(tmp_path / "rows.rst")]) == 1
    assert "no such record" in capsys.readouterr().err
