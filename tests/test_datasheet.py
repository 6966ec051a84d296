"""The datasheet's row table from values.csv."""

import pytest

from crav import datasheet

ROWS = {
    "phase_noise": {"name": "phase_noise", "figure": "pn.pn_1mhz_dbc", "max": -100},
    "lo_swing": {"name": "lo_swing", "figure": "vco.lo_vppd", "min": 0.6},
    "core_area": {"name": "core_area", "figure": "crav_core.area_um2", "max": 1250},
    "divider_vce": {"name": "divider_vce", "figure": "divider.vce_max_v", "max": 1.6},
}
HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text, name="values.csv"):
    path = tmp_path / name
    path.write_text(HEADER + text)
    return path


def test_min_typ_max_over_corners(tmp_path):
    path = write(tmp_path, "phase_noise,ss_cold,-104.9,dBc/Hz,layout\n"
                           "phase_noise,tt,-104.4,dBc/Hz,layout\n"
                           "phase_noise,ff_hot,-103.1,dBc/Hz,layout\n")
    (line,) = datasheet.summary(ROWS, datasheet.read_values([path]))
    assert line[:6] == ["phase_noise", "max -100", "-104.9", "-104.4", "-103.1", "dBc/Hz"]
    assert line[6:] == ["extracted core", "pn"]


@pytest.mark.parametrize("first, second", [("0.77", "0.99"), ("0.99", "0.77")])
def test_extremes_in_both_orders(tmp_path, first, second):
    path = write(tmp_path, f"lo_swing,ss_cold vtune=0.1,{first},Vppd,layout\n"
                           "lo_swing,tt vtune=0.1,0.93,Vppd,layout\n"
                           "lo_swing,tt vtune=1.1,0.92,Vppd,layout\n"
                           f"lo_swing,ff_hot vtune=0.1,{second},Vppd,schematic\n")
    (line,) = datasheet.summary(ROWS, datasheet.read_values([path]))
    assert line[2] == "0.77" and line[4] == "0.99"
    assert line[3] == "0.93 / 0.92"
    assert line[6] == "extracted core and buffer"


def test_a_row_without_corner_is_its_own_typical(tmp_path):
    path = write(tmp_path, "core_area,the bounding box of crav_core,1171.692,um2,layout\n")
    (line,) = datasheet.summary(ROWS, datasheet.read_values([path]))
    assert line[2] == line[3] == line[4] == "1172"


def test_unknown_row_fails(tmp_path):
    path = write(tmp_path, "nokit_row,tt,1,V,layout\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.summary(ROWS, datasheet.read_values([path]))


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, "lo_swing,tt,about one,Vppd,layout\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values([path])


def test_missing_column_or_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\nlo_swing,tt,0.9\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values([path])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values([tmp_path / "none.csv"])


def test_rows_come_from_the_configurations():
    rows = datasheet.read_rows([datasheet.ROOT / path for path in datasheet.CONFIGS])
    assert rows["phase_noise"]["max"] == -100
    assert "core_area" in rows


def test_view_follows_the_bench_then_the_netlist(tmp_path):
    path = write(tmp_path, "divider_vce,tt,1.27,V,schematic\ncore_area,box,1172,um2,layout\n")
    divider, area = datasheet.summary(ROWS, datasheet.read_values([path]))
    assert divider[6] == "schematic" and area[6] == "drawn layout"


def test_mismatch_samples_give_their_mean(tmp_path):
    path = write(tmp_path, "lo_swing,tt vtune=0.1 sample 1,0.8,V,schematic\n"
                           "lo_swing,tt vtune=0.1 sample 2,1.0,V,schematic\n")
    (line,) = datasheet.summary(ROWS, datasheet.read_values([path]))
    assert line[2:5] == ["0.8", "mean 0.9 (2 samples)", "1"]


@pytest.mark.parametrize("first, second", [("-103.1", "-104.9"), ("-104.9", "-103.1")])
def test_worst_under_a_max_is_the_largest(tmp_path, first, second):
    path = write(tmp_path, f"phase_noise,ss_cold,{first},dBc/Hz,layout\n"
                           "phase_noise,tt,-104.4,dBc/Hz,layout\n"
                           f"phase_noise,ff_hot,{second},dBc/Hz,layout\n")
    (line,) = datasheet.by_corner(ROWS, datasheet.read_values([path]))
    assert line[:3] == ["phase_noise", "max -100 dBc/Hz", "-103.1"]
    assert line[3] == "-104.4" and {line[4], line[5]} == {"-103.1", "-104.9"}
    assert line[4] == first


@pytest.mark.parametrize("first, second", [("0.77", "0.99"), ("0.99", "0.77")])
def test_worst_over_a_min_is_the_smallest(tmp_path, first, second):
    path = write(tmp_path, f"lo_swing,ss_cold vtune=0.1,{first},Vppd,layout\n"
                           "lo_swing,tt vtune=0.1,0.93,Vppd,layout\n"
                           "lo_swing,tt vtune=1.1,0.92,Vppd,layout\n"
                           f"lo_swing,ff_hot vtune=0.1,{second},Vppd,layout\n")
    (line,) = datasheet.by_corner(ROWS, datasheet.read_values([path]))
    assert line[2] == "0.77" and line[3] == "0.93, 0.92"


@pytest.mark.parametrize("low, high", [(63.92, 64.05), (64.08, 63.95)])
def test_worst_between_two_limits_has_the_smaller_margin(low, high):
    row = {"name": "divider_mismatch", "min": 63.9, "max": 64.1}
    assert datasheet.worst(row, [low, high]) == (63.92 if low == 63.92 else 64.08)
    assert datasheet.worst(row, [high, low]) == datasheet.worst(row, [low, high])


def test_samples_show_their_spread(tmp_path):
    path = write(tmp_path, "lo_swing,tt sample 1,0.87,Vppd,layout\nlo_swing,tt sample 2,0.96,Vppd,layout\n")
    (line,) = datasheet.by_corner(ROWS, datasheet.read_values([path]))
    assert line[3] == "0.87 to 0.96 (2 samples)" and line[4] == line[5] == ""


def test_readme_block_is_replaced_between_its_markers(tmp_path):
    path = write(tmp_path, "lo_swing,tt,0.93,Vppd,layout\n")
    readme = tmp_path / "README.md"
    readme.write_text(f"before\n{datasheet.README_BEGIN}\nstale line\n{datasheet.README_END}\nafter\n")
    assert datasheet.main(["--readme", "run X", str(readme), str(path)]) == 0
    text = readme.read_text()
    assert text.startswith("before\n") and text.endswith("after\n") and "stale line" not in text
    assert "| lo_swing | min 0.6 Vppd | 0.93 | 0.93 |  |  | extracted core and buffer | vco |" in text


def test_readme_without_markers_fails(tmp_path):
    path = write(tmp_path, "lo_swing,tt,0.93,Vppd,layout\n")
    readme = tmp_path / "README.md"
    readme.write_text("no markers here\n")
    assert datasheet.main(["--readme", "run X", str(readme), str(path)]) == 1
    assert readme.read_text() == "no markers here\n"
