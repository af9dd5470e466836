import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def table():
    spec = importlib.util.spec_from_file_location("datasheet_table", ROOT / "doc" / "datasheet_table.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def values_file(tmp_path, text, config="txpll"):
    folder = tmp_path / config / "spec"
    folder.mkdir(parents=True)
    path = folder / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + text)
    return path


def test_samples_and_corners_are_told_apart(table, tmp_path):
    path = values_file(tmp_path, "quad_spacing,ss_cold sample 2,2.5,ps,layout\nquad_spacing,ss sample 1,1.5,ps,layout\n"
                                 "quad_spacing,ss_cold sample 1,0.5,ps,layout\n", "qdiv")
    values = table.read_values([path])
    assert sorted(values[("qdiv", "quad_spacing")]) == [("ss", 1.5, "layout"), ("ss_cold", 0.5, "layout"),
                                                         ("ss_cold", 2.5, "layout")]


def test_a_statistic_of_the_samples_takes_its_corner(table, tmp_path):
    path = values_file(tmp_path, 'duty_i_3sigma,"ss_cold, 3sigma of 8 samples",49.55,%,schematic\n'
                                 'duty_i_3sigma,"ss_cold, 3sigma of 8 samples",50.54,%,schematic\n'
                                 'duty_i_3sigma,"ss, 3sigma of 8 samples",49.50,%,schematic\n')
    values = table.read_values([path])
    assert sorted(values[("txpll", "duty_i_3sigma")]) == [("ss", 49.5, "schematic"), ("ss_cold", 49.55, "schematic"),
                                                          ("ss_cold", 50.54, "schematic")]


def test_least_and_greatest_do_not_depend_on_order(table, tmp_path):
    rows = ["ref_spur,tt,-79.0,dBc,schematic\n", "ref_spur,ff_hot,-74.1,dBc,schematic\n",
            "ref_spur,ss_cold,-87.1,dBc,schematic\n"]
    for order, text in enumerate(("".join(rows), "".join(reversed(rows)))):
        values = table.read_values([values_file(tmp_path / str(order), text)])
        line = [line for line in table.table(values).splitlines() if line.startswith("| ref_spur |")][0]
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        assert cells[1:4] == ["-87.1", "-79", "-74.1"]


@pytest.mark.parametrize("text", ["ref_spur,tt,low,dBc,schematic\n", "ref_spur,nokit_corner,-79,dBc,schematic\n"])
def test_a_garbled_value_or_place_fails(table, tmp_path, text):
    with pytest.raises(table.TableError):
        table.read_values([values_file(tmp_path, text)])


def test_a_file_without_its_columns_fails(table, tmp_path):
    path = tmp_path / "txpll" / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    path.write_text("row;where;value\nref_spur;tt;-79\n")
    with pytest.raises(table.TableError):
        table.read_values([path])


def test_a_document_without_markers_fails(table, tmp_path):
    path = tmp_path / "doc.md"
    path.write_text("# no markers\n")
    with pytest.raises(table.TableError):
        table.rewrite(path, "body")
