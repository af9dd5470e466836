import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

from benches import drain_sweep  # noqa: E402


def plot_module():
    spec = importlib.util.spec_from_file_location("drain_sweep_plot", ROOT / "doc" / "plots" / "drain_sweep.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


HEADER = ("| R | shape | C | f0 | amplitude | 10k | 100k | 1M | source | CPU | status |\n"
          "|---|---|---|---|---|---|---|---|---|---|---|\n")


def notes(rows, caption="Sweep at tt, band 14, vctrl 0.850 V."):
    return f"# sweep\n\n<!-- sweep table -->\n{caption}\n\n{HEADER}{rows}<!-- end of sweep table -->\n"


# resistor values

def test_one_half_micron_segment_is_about_101_ohm_and_two_halve_it():
    assert drain_sweep.nominal_ohms(1, 0.5) == pytest.approx(101, abs=1.5)
    assert drain_sweep.nominal_ohms(2, 0.5) == pytest.approx(drain_sweep.nominal_ohms(1, 0.5) / 2)
    assert drain_sweep.nominal_ohms(1, 1.36) > drain_sweep.nominal_ohms(1, 0.5)


def test_a_shorted_point_has_no_resistance_and_no_cap_side_no_capacitance():
    assert drain_sweep.nominal_ohms(0, None) == 0.0
    assert drain_sweep.drain_cap_ff(None) == 0.0
    assert drain_sweep.drain_cap_ff(drain_sweep.DRAIN_CAP_SIDE) == pytest.approx(100, rel=0.01)


# the table

def test_a_failed_point_stays_in_the_table_with_its_reason():
    rows = [{"ohms": 51.0, "count": 2, "length": 0.5, "cap_ff": 0.0, "status": "ok", "f0_ghz": 3.99,
             "amplitude_v": 1.4, "pn_10k": -79.6, "pn_100k": -100.9, "pn_1m": -121.1, "worst_10k": "nfet",
             "cpu_s": 115},
            {"ohms": 402.0, "count": 1, "length": 5.8, "cap_ff": 0.0, "status": "failed: kick | not settled"}]
    lines = drain_sweep.table(rows).splitlines()
    assert len(lines) == 4
    assert "-79.6" in lines[2] and lines[2].endswith("| ok |")
    assert "failed: kick / not settled" in lines[3]


def test_notes_without_markers_fail(tmp_path, monkeypatch):
    path = tmp_path / "drain_sweep.md"
    path.write_text("# sweep\n\nno table here\n")
    monkeypatch.setattr(drain_sweep, "NOTES", path)
    with pytest.raises(drain_sweep.BenchError, match="markers"):
        drain_sweep.write_table([], "tt", 14, 0.85, "0000000")


# the plot's reader

def test_the_reader_keeps_measured_rows_in_order_and_skips_failures(tmp_path):
    path = tmp_path / "notes.md"
    path.write_text(notes("| 101 | 1 × 0.5 | 0 | 4.0053 | 1.205 | -77.2 | -100.4 | -120.7 | nfet | 142 | ok |\n"
                          "| 51 | 2 × 0.5 | 100 | 3.7277 | 1.225 | -78.3 | -100.6 | -120.8 | nfet | 114 | ok |\n"
                          "| 402 | 1 × 5.8 | 0 | - | - | - | - | - | - | - | failed: start-up |\n"))
    rows = plot_module().read_rows(path)
    assert [(row["ohms"], row["cap"], row["pn_10k"], row["pn_1m"]) for row in rows] == [
        (101.0, 0.0, -77.2, -120.7), (51.0, 100.0, -78.3, -120.8)]
    assert plot_module().sweep_corner(path.read_text()) == "tt"


@pytest.mark.parametrize("text", [
    "# sweep\n\nno table\n",
    notes(""),
    notes("| 51 | 2 × 0.5 | 0 | 3.99 | 1.4 | -79.6 | -100.9 | -121.1 | nfet | ok |\n"),
    notes("| 51 | 2 × 0.5 | 0 | 3.99 | 1.4 | low | -100.9 | -121.1 | nfet | 115 | ok |\n"),
    notes("| 402 | 1 × 5.8 | 0 | - | - | - | - | - | - | - | failed: start-up |\n"),
])
def test_a_missing_or_garbled_table_fails(tmp_path, text):
    path = tmp_path / "notes.md"
    path.write_text(text)
    with pytest.raises(SystemExit):
        plot_module().read_rows(path)
