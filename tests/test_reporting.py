import json

import pytest

from iptherm import reporting
from iptherm.reporting import ReportError


# VALUES
@pytest.mark.parametrize("value", [True, "0.2", None, float("nan"), float("inf"), [1.0]])
def test_number_refused(value):
    with pytest.raises(ValueError, match="load_pf is .*, not a finite number"):
        reporting.number(value, "load_pf")


def test_number_and_optional():
    assert reporting.number(3, "load_pf") == 3.0
    assert isinstance(reporting.number(3, "load_pf"), float)
    assert reporting.optional(None, "crossover_v") is None
    with pytest.raises(ValueError):
        reporting.optional("1.1", "crossover_v")


@pytest.mark.parametrize("values, size, message", [
    ((1.0, 2.0), None, "supplies_v is not a list"),
    ({"0.9": 1.0}, 1, "supplies_v is not a list"),
    ([1.0, 2.0], 3, "supplies_v holds 2 values, not 3"),
    ([1.0, 2.0, 3.0, 4.0], 3, "supplies_v holds 4 values, not 3"),
    ([1.0, "2.0", 3.0], 3, "supplies_v is '2.0', not a finite number"),
])
def test_numbers_refused(values, size, message):
    with pytest.raises(ValueError, match=message):
        reporting.numbers(values, "supplies_v", size)


def test_numbers():
    assert reporting.numbers([1, 2.5], "supplies_v", 2) == [1.0, 2.5]
    assert reporting.numbers([], "roots_v") == []


# RESULT FILES
def read(path):
    return reporting.read_json(path, lambda data: reporting.number(data["load_pf"], "load_pf"), "crossover",
                               "python -m iptherm.cli crossover", "run the crossover study again")


def test_read_json(tmp_path):
    path = tmp_path / "tt.json"
    path.write_text(json.dumps({"load_pf": 0.039}))
    assert read(path) == 0.039


@pytest.mark.parametrize("damage, message", [
    ("missing", "no crossover result {path}; run python -m iptherm.cli crossover first"),
    ("garbled", "{path} is not JSON (Expecting value: line 1 column 13 (char 12)); run the crossover study again"),
    ("incomplete", "{path} is not a whole crossover result (no entry 'load_pf'); run the crossover study again"),
    ("text number", "{path} is not a whole crossover result (load_pf is '0.039', not a finite number); "
                    "run the crossover study again"),
    ("folder", "cannot read {path} ("),
])
def test_read_json_refused(tmp_path, damage, message):
    path = tmp_path / "tt.json"
    if damage == "garbled":
        path.write_text('{"load_pf": ')
    elif damage == "incomplete":
        path.write_text(json.dumps({"load": 0.039}))
    elif damage == "text number":
        path.write_text(json.dumps({"load_pf": "0.039"}))
    elif damage == "folder":
        path.mkdir()
    with pytest.raises(ReportError) as caught:
        read(path)
    text = str(caught.value)
    assert text.startswith(message.format(path=path))
    assert "\n" not in text


# OUTPUT
def test_table():
    assert reporting.table(["a", "b"], [[1, "x"]]) == "| a | b |\n|---|---|\n| 1 | x |"


def test_write_files(tmp_path):
    path = reporting.write_files(tmp_path / "reports", "device", {"vt.png": b"\x89PNG"}, "# Device\n")
    assert path == tmp_path / "reports" / "device.md"
    assert path.read_text() == "# Device\n"
    assert (tmp_path / "reports" / "device" / "vt.png").read_bytes() == b"\x89PNG"
    assert sorted(item.name for item in (tmp_path / "reports" / "device").iterdir()) == ["vt.png"]


def test_default_run():
    line = reporting.default_run("python -m iptherm.devreport", ["--build", "a b"])
    assert line.startswith("python -m iptherm.devreport --build 'a b' at commit ")
    assert reporting.default_run("python -m iptherm.devreport", []).startswith("python -m iptherm.devreport at ")


def test_publish(tmp_path, capsys):
    assert reporting.publish(lambda: tmp_path / "device.md", tmp_path) == tmp_path / "device.md"
    assert capsys.readouterr().out == f"{tmp_path / 'device.md'}\n"


@pytest.mark.parametrize("error, message", [
    (ReportError("no device result tt.json"), "iptherm: no device result tt.json\n"),
    (PermissionError(13, "Permission denied"), "iptherm: cannot write the report in reports ([Errno 13] "
                                               "Permission denied)\n"),
])
def test_publish_refused(capsys, error, message):
    def write():
        raise error

    assert reporting.publish(write, "reports") is None
    streams = capsys.readouterr()
    assert streams.err == message
    assert streams.out == ""


def test_publish_passes_other_errors():
    def write():
        raise KeyError("load_pf")

    with pytest.raises(KeyError):
        reporting.publish(write, "reports")
