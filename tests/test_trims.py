import copy
import json
from pathlib import Path

import pytest

from benches import duty_fit
from model.loop import ModelError
from model.trims import CODES, TrimTable

TABLE = Path(__file__).resolve().parent / "cases" / "duty_temperature.json"

# dcc at code 16 on out in the crossing sweep at 1.71 V, nominal R and C at tt and low at ff (duty_out_pct_16 at
# tt_1.71v_-40c, tt_1.71v_125c, ff_1.71v_-40c_rclow and ff_1.71v_125c_rclow), from
# `python3 benches/crossings.py --blocks dcc dsense --jobs 6` at commit 085e1f8 (crossing notes)
CROSSING_DUTY_16 = {("tt", -40): 49.91, ("tt", 125): 50.50, ("ff", -40): 50.09, ("ff", 125): 51.41}


def small_record():
    cold = [40.0 + 0.5 * code for code in range(CODES)]
    hot = [42.0 + 0.5 * code for code in range(CODES)]
    return {
        "temperatures": [-40, 125],
        "duty_pct": {"tt": {"out": [cold, hot], "outb": [hot, cold]}},
        "qdelay_ps": {"tt": [[80.0 + code for code in range(CODES)], [90.0 + code for code in range(CODES)]]},
    }


def test_small_table_reads_linearly_in_temperature():
    table = TrimTable(small_record())
    assert table.corners == ("tt",)
    assert table.duty_pct("tt", "out", 0, -40) == pytest.approx(40.0)
    assert table.duty_pct("tt", "out", 0, 125) == pytest.approx(42.0)
    assert table.duty_pct("tt", "out", 16, 42.5) == pytest.approx(49.0)
    assert table.duty_pct("tt", "outb", 16, 42.5) == pytest.approx(49.0)
    assert table.qdelay_ps("tt", 31, 125) == pytest.approx(121.0)
    assert table.qdelay_ps("tt", 1, 42.5) == pytest.approx(86.0)


def test_small_table_extends_beyond_its_temperatures():
    table = TrimTable(small_record())
    step = 2.0 / 165
    assert table.duty_pct("tt", "out", 0, 150) == pytest.approx(42.0 + 25 * step)
    assert table.duty_pct("tt", "out", 0, -55) == pytest.approx(40.0 - 15 * step)


@pytest.mark.parametrize("field", ["temperatures", "duty_pct", "qdelay_ps"])
def test_missing_field_is_refused(field):
    record = small_record()
    del record[field]
    with pytest.raises(ModelError):
        TrimTable(record)


def test_missing_output_is_refused():
    record = small_record()
    del record["duty_pct"]["tt"]["outb"]
    with pytest.raises(ModelError):
        TrimTable(record)


@pytest.mark.parametrize("path", [("duty_pct", "tt", "out", 0), ("duty_pct", "tt", "outb", 1), ("qdelay_ps", "tt", 0)])
def test_wrong_row_length_is_refused(path):
    record = small_record()
    rows = record
    for key in path[:-1]:
        rows = rows[key]
    rows[path[-1]] = rows[path[-1]][:-1]
    with pytest.raises(ModelError):
        TrimTable(record)


def test_temperatures_must_be_two_and_rising():
    for temperatures in ([-40], [125, -40], [-40, 27, 125]):
        record = small_record()
        record["temperatures"] = temperatures
        with pytest.raises(ModelError):
            TrimTable(record)


def test_unknown_corner_output_and_code_are_refused():
    table = TrimTable(small_record())
    with pytest.raises(ModelError):
        table.duty_pct("nokit", "out", 16, 27)
    with pytest.raises(ModelError):
        table.qdelay_ps("ss", 16, 27)
    with pytest.raises(ModelError):
        table.duty_pct("tt", "clk", 16, 27)
    for code in (-1, CODES, 16.0, "16"):
        with pytest.raises(ModelError):
            table.duty_pct("tt", "out", code, 27)
        with pytest.raises(ModelError):
            table.qdelay_ps("tt", code, 27)
    with pytest.raises(ModelError):
        table.qdelay_ps("tt", 16, float("nan"))


def test_unreadable_file_is_refused(tmp_path):
    with pytest.raises(ModelError):
        TrimTable.load(tmp_path / "absent.json")
    broken = tmp_path / "broken.json"
    broken.write_text("{")
    with pytest.raises(ModelError):
        TrimTable.load(broken)


def test_committed_table_loads_and_names_its_generator():
    record = json.loads(TABLE.read_text())
    assert "make duty-fit" in record["generator"]
    assert "benches/duty_fit.py" in record["generator"]
    table = TrimTable.load(TABLE)
    assert set(table.corners) == {"tt", "ff"}
    assert table.temperatures == (-40.0, 125.0)


def test_committed_table_is_near_the_crossing_sweep_at_code_16():
    # 1 % is allowed because the sweep runs tt with nominal R and C, where the table has low R and C, and
    # reads out alone, while outb's own offset from out is a few tenths.
    table = TrimTable.load(TABLE)
    for (corner, temperature), duty in CROSSING_DUTY_16.items():
        for output in ("out", "outb"):
            assert table.duty_pct(corner, output, 16, temperature) == pytest.approx(duty, abs=1.0)


def test_committed_table_rises_with_the_code():
    table = TrimTable.load(TABLE)
    for corner in table.corners:
        for temperature in table.temperatures:
            for output in ("out", "outb"):
                duties = [table.duty_pct(corner, output, code, temperature) for code in range(CODES)]
                assert duties[31] - duties[0] > 8.0
            delays = [table.qdelay_ps(corner, code, temperature) for code in range(CODES)]
            assert all(later > earlier for earlier, later in zip(delays, delays[1:]))


def fake_run(folder, deck, status=0, skip=None, extra=""):
    folder.mkdir(parents=True)
    (folder / "status").write_text(f"{status} 1.0\n")
    names = {"dcc": ["code_duty_out_pct_{code}", "code_duty_outb_pct_{code}"],
             "qdelay": ["code_delay_rise_ps_{code}"]}[deck]
    lines = [f"{name.format(code=code)} = {40 + code * 0.5}" for name in names for code in range(CODES)
             if name.format(code=code) != skip]
    (folder / "run.log").write_text("\n".join(lines) + "\n" + extra)


def test_deck_log_is_read(tmp_path, monkeypatch):
    monkeypatch.setattr(duty_fit, "RUN", tmp_path)
    monkeypatch.setattr(duty_fit, "ROOT", tmp_path)
    fake_run(duty_fit.folder_of("dcc", "tt", -40), "dcc")
    rows, cpu = duty_fit.read_deck("dcc", "tt", -40)
    assert set(rows) == {"out", "outb"}
    assert rows["outb"][16] == pytest.approx(48.0)
    assert cpu == 1.0


@pytest.mark.parametrize("fault", [{"skip": "code_duty_outb_pct_7"}, {"status": 1},
                                   {"extra": "error: edges of out at code 3 not found\n"},
                                   {"extra": "code_duty_out_pct_3 = nan\n"},
                                   {"extra": "code_duty_out_pct_3 = 4x\n"}])
def test_deck_log_faults_fail(tmp_path, monkeypatch, fault):
    monkeypatch.setattr(duty_fit, "RUN", tmp_path)
    monkeypatch.setattr(duty_fit, "ROOT", tmp_path)
    fake_run(duty_fit.folder_of("dcc", "ff", 125), "dcc", **fault)
    with pytest.raises(SystemExit):
        duty_fit.read_deck("dcc", "ff", 125)


def test_deck_without_a_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(duty_fit, "RUN", tmp_path)
    monkeypatch.setattr(duty_fit, "ROOT", tmp_path)
    with pytest.raises(SystemExit):
        duty_fit.read_deck("qdelay", "tt", 125)


def test_table_has_the_loader_format():
    rows = [40.0 + code for code in range(CODES)]
    results = {}
    for process in duty_fit.CORNERS:
        for temperature in duty_fit.TEMPERATURES:
            results["dcc", process, temperature] = {"out": rows, "outb": rows}
            results["qdelay", process, temperature] = {"rise": rows}
    record = duty_fit.table_of(results, "abc1234", {})
    table = TrimTable(copy.deepcopy(record))
    assert table.qdelay_ps("ff", 3, -40) == 43.0
    assert record["conditions"]["vdd"] == 1.71
