"""Datasheet table from the sign-off runs"""

import json

import pytest

from measure import datasheet
from measure.errors import MeasureError


def write_runs(root, drop_row=None, drop_figure=None):
    """Run folders of the three configurations, with a value for every line of the table."""
    runs = {}
    for name in datasheet.CONFIGS:
        run = root / name
        (run / "spec").mkdir(parents=True)
        runs[name] = run
        netlist = "layout" if name == "core" else "schematic"
        rows = ["row,where,value,unit,netlist"]
        items = []
        notes = []
        limits = datasheet.read_limits(name)
        for line in datasheet.LINES:
            if line.config != name:
                continue
            if line.row:
                if line.row == drop_row:
                    continue
                spec = limits[line.row]
                wheres = [f"tt sample {index}" for index in range(1, 4)] if spec.get("samples") else \
                    spec.get("corners", datasheet.CORNERS)
                rows += [f"{line.row},{where},{1.5 + index},{spec.get('unit', '')},{netlist}"
                         for index, where in enumerate(wheres)]
                if spec.get("stretch"):
                    notes.append(f"stretch row {line.row}, missed on the schematic: 2.5 at tt")
                else:
                    items.append({"name": line.row, "status": "pass", "text": "met"})
            elif line.bench != "report":
                for corner in datasheet.CORNERS:
                    folder = run / "spec" / line.bench / corner
                    folder.mkdir(parents=True, exist_ok=True)
                    if line.figure != drop_figure:
                        with open(folder / "post.log", "a") as log:
                            log.write(f"read something.txt: 3 points\n{line.figure} = 0.25\n")
        (run / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
        inputs = {datasheet.CORE_LAYOUT: "0" * 64} if datasheet.SOURCES[name] == "extracted" else {}
        report = {"version": "test", "verdict": "OPEN", "figures": {"senbal_core.area_um2": 1234.5},
                  "inputs": inputs, "checks": {"spec": {"status": "pass", "items": items, "notes": notes}}}
        (run / "report.json").write_text(json.dumps(report))
    return runs


def records_of(status="measured", drop_corner=None):
    """Model records with a figure for every record line of the table."""
    records = {}
    for name in datasheet.RECORDS:
        runs = []
        for index, corner in enumerate(datasheet.CORNERS):
            if corner == drop_corner:
                continue
            for range_name in datasheet.RANGES:
                entry = {"corner": corner, "range": range_name, "status": status}
                if status == "measured":
                    entry.update({line.figure: -10.0 + index for line in datasheet.LINES if line.config == name})
                else:
                    entry["error"] = "ngspice stopped"
                runs.append(entry)
        records[name] = {"bench": name, "command": f"python3 -m measure.{name}", "date": "2026-01-01",
                         "runs": runs}
    return records


def write_records(root, records):
    for name, result in records.items():
        (root / name).mkdir(parents=True)
        (root / name / "results.json").write_text(json.dumps(result))
    return root


def test_values_are_read_by_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nnf_high,tt,4.48,dB,schematic\nnf_high,tt sample 2,5,dB,layout\n")
    values = datasheet.read_values(path)
    assert values["nf_high", "tt"].value == 4.48
    assert values["nf_high", "tt sample 2"].netlist == "layout"


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit\n", "line 1 is not the header"),
    ("row,where,value,unit,netlist\nnf_high,tt,4.48,dB\n", "line 2 has 4 fields"),
    ("row,where,value,unit,netlist\nnf_high,tt,4.48,dB,schematic\nnf_high,slow_hot,n/a,dB,schematic\n",
     "line 3 holds a non-numeric value 'n/a'"),
    ("row,where,value,unit,netlist\nnf_high,tt,nan,dB,schematic\n", "line 2 holds NaN"),
    ("row,where,value,unit,netlist\nnf_high,tt,4,dB,drawn\n", "unknown netlist 'drawn'"),
    ("row,where,value,unit,netlist\nnf_high,tt,4,dB,schematic\nnf_high,tt,5,dB,schematic\n", "line 3 repeats"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        datasheet.read_values(path)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="file not found"):
        datasheet.read_values(tmp_path / "values.csv")


def test_table_takes_every_line(tmp_path):
    entries, _ = datasheet.gather(write_runs(tmp_path), records_of())
    assert len(entries) == len(datasheet.LINES)
    by_row = {entry.line.row: entry for entry in entries if entry.line.row}
    assert (by_row["nf_high"].minimum, by_row["nf_high"].typical, by_row["nf_high"].maximum) == \
        ("1.50", "1.50", "5.50")
    assert by_row["nf_1ghz"].status == "missed (stretch)"
    assert by_row["nf_1ghz"].minimum == ""
    assert by_row["psrr_mismatch"].typical == "2.5"
    assert by_row["headroom_m1"].source == "schematic"
    assert by_row["model_gain"].source == "model against extracted"
    compression = [entry for entry in entries if entry.line.figure == "p1db_dbm"]
    spreads = [(entry.minimum, entry.typical, entry.maximum) for entry in compression]
    assert spreads == [("-10.00", "-10.00", "-6.00")] * 2
    assert datasheet.cells(compression[0])[-2:] == ("model", "make linearity")


def test_records_are_read_from_their_folders(tmp_path):
    records = datasheet.read_records(write_records(tmp_path, records_of()))
    assert set(records) == set(datasheet.RECORDS)


def test_missing_records_fail(tmp_path):
    with pytest.raises(MeasureError, match="run make linearity"):
        datasheet.read_records(tmp_path)


def test_failed_record_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="make linearity failed at tt, high range: ngspice stopped"):
        datasheet.gather(write_runs(tmp_path), records_of(status="failed"))


def test_record_corner_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="no high range run at slow_cold"):
        datasheet.gather(write_runs(tmp_path), records_of(drop_corner="slow_cold"))


def test_missing_row_fails(tmp_path):
    with pytest.raises(MeasureError, match="no value of row nf_high"):
        datasheet.gather(write_runs(tmp_path, drop_row="nf_high"), records_of())


def test_missing_printed_figure_fails(tmp_path):
    with pytest.raises(MeasureError, match="no log prints the figure vdd_half_v"):
        datasheet.gather(write_runs(tmp_path, drop_figure="vdd_half_v"), records_of())


def test_run_without_the_core_layout_fails(tmp_path):
    runs = write_runs(tmp_path)
    report = json.loads((runs["senbal"] / "report.json").read_text())
    report["inputs"] = {}
    (runs["senbal"] / "report.json").write_text(json.dumps(report))
    with pytest.raises(MeasureError, match="does not read build/layout/senbal_core.gds"):
        datasheet.gather(runs, records_of())


def test_block_replaces_only_between_markers(tmp_path):
    path = tmp_path / "README.md"
    path.write_text(f"# Title\n\n<!-- {datasheet.TABLE_BEGIN} -->\nold\n<!-- {datasheet.TABLE_END} -->\n\nTail\n")
    datasheet.replace_block(path, "new", datasheet.TABLE_BEGIN, datasheet.TABLE_END)
    assert path.read_text() == "# Title\n\nnew\n\nTail\n"


def test_document_without_markers_fails(tmp_path):
    path = tmp_path / "README.md"
    path.write_text("# Title\n")
    with pytest.raises(MeasureError, match="found 0"):
        datasheet.replace_block(path, "new", datasheet.TABLE_BEGIN, datasheet.TABLE_END)


def test_command_fails_without_runs(tmp_path, capsys):
    assert datasheet.main(["--runs", str(tmp_path), "--out", str(tmp_path / "doc")]) == 1
    assert "no folder holds senbal/spec/values.csv" in capsys.readouterr().err
