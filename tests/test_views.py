import json
import sys
from pathlib import Path

import pytest

from analysis import views
from analysis.views import ViewsError

ROOT = Path(__file__).resolve().parent.parent

# a stand-in for the compiler, steered by its description's first line
FAKE = """\
import pathlib, sys
out, path = pathlib.Path(sys.argv[3]), pathlib.Path(sys.argv[4])
first = path.read_text().splitlines()[0]
if first.startswith("refuse"):
    print(f"gatil: {path}:1: {first}", file=sys.stderr)
    sys.exit(1)
if first == "silent":
    sys.exit(1)
if first == "crash":
    sys.exit(101)
if first == "nothing":
    sys.exit(0)
for view in ("gds", "spice", "lef"):
    (out / view).mkdir(exist_ok=True)
    (out / view / f"{path.stem}.{view}").write_text(first + view)
print(f"{path.stem}: 2 fingers")
"""


@pytest.fixture
def gatil(tmp_path):
    script = tmp_path / "fake_gatil.py"
    script.write_text(FAKE)
    wrapper = tmp_path / "gatil"
    wrapper.write_text(f"#!/bin/sh\nexec {sys.executable} {script} \"$@\"\n")
    wrapper.chmod(0o755)
    return wrapper


def descriptions(tmp_path, **firsts):
    folder = tmp_path / "tiles"
    folder.mkdir(exist_ok=True)
    paths = []
    for name, first in firsts.items():
        path = folder / f"{name}.tile"
        path.write_text(first + "\n")
        paths.append(str(path))
    return paths


def record(tmp_path, gatil, paths):
    target = tmp_path / "record.json"
    arguments = ["--gatil", str(gatil), "--work", str(tmp_path / "work"), "--record", str(target)]
    assert views.main(["record", *arguments, "--source", "commit abc1234", *paths]) == 0
    return arguments


def test_the_same_views_and_messages_compare_equal(tmp_path, gatil, capsys):
    paths = descriptions(tmp_path, pair="device a", bad="refuse unit A has no site")
    arguments = record(tmp_path, gatil, paths)
    saved = json.loads((tmp_path / "record.json").read_text())
    assert saved["source"] == "commit abc1234" and saved["generator"] == views.GENERATOR
    assert views.main(["compare", *arguments, *paths]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == \
        "views: 2 descriptions, 3 files and 1 messages compared, 0 differences"


@pytest.mark.parametrize("name, after, expected", [
    ("pair", "device b", "pair.tile: gds/pair.gds differs from the record"),
    ("bad", "refuse unit B has no site", "bad.tile: stderr was"),
    ("bad", "device a", "bad.tile: status was 'refused', is 'built'"),
    ("pair", "refuse w=1.0", "pair.tile: gds/pair.gds is no longer written"),
])
def test_a_changed_view_or_message_is_a_difference(tmp_path, gatil, capsys, name, after, expected):
    paths = descriptions(tmp_path, pair="device a", bad="refuse unit A has no site")
    arguments = record(tmp_path, gatil, paths)
    descriptions(tmp_path, **{name: after})
    assert views.main(["compare", *arguments, *paths]) == 1
    assert expected in capsys.readouterr().out


def test_a_description_added_or_dropped_is_a_difference(tmp_path, gatil, capsys):
    paths = descriptions(tmp_path, pair="device a", mirror="device m")
    arguments = record(tmp_path, gatil, paths[:1])
    assert views.main(["compare", *arguments, *paths]) == 1
    assert "mirror.tile: built now but not in the record" in capsys.readouterr().out
    arguments = record(tmp_path, gatil, paths)
    assert views.main(["compare", *arguments, *paths[:1]]) == 1
    assert "mirror.tile: in the record but not built now" in capsys.readouterr().out


def test_an_extra_view_is_a_difference():
    digest = "0" * 64
    before = {"a.tile": {"status": "built", "exit": 0, "stdout": "", "stderr": "", "files": {"gds/a.gds": digest}}}
    now = {"a.tile": {**before["a.tile"], "files": {"gds/a.gds": digest, "lef/a.lef": digest}}}
    assert views.differences(before, now) == ["a.tile: lef/a.lef is written but not in the record"]


@pytest.mark.parametrize("first, expected", [
    ("crash", "ended with status 101"),
    ("nothing", "built with no view written"),
    ("silent", "refused without a message of its own"),
])
def test_a_build_that_cannot_be_read_fails(tmp_path, gatil, capsys, first, expected):
    paths = descriptions(tmp_path, pair=first)
    arguments = ["--gatil", str(gatil), "--work", str(tmp_path / "work"), "--record", str(tmp_path / "record.json")]
    assert views.main(["record", *arguments, *paths]) == 1
    assert expected in capsys.readouterr().out
    assert not (tmp_path / "record.json").exists()


def test_a_missing_compiler_fails(tmp_path, capsys):
    paths = descriptions(tmp_path, pair="device a")
    arguments = ["--gatil", str(tmp_path / "no_gatil"), "--work", str(tmp_path / "work"),
                 "--record", str(tmp_path / "record.json")]
    assert views.main(["record", *arguments, *paths]) == 1
    assert "cannot run" in capsys.readouterr().out


@pytest.mark.parametrize("text, expected", [
    (None, "cannot read"),
    ("{\"descriptions\": {\"a.tile\": ", "garbled"),
    ("{\"descriptions\": {}}", "no descriptions"),
    ("{\"descriptions\": {\"a.tile\": {\"status\": \"built\"}}}", "garbled entry for a.tile"),
    ("{\"descriptions\": {\"a.tile\": {\"status\": \"built\", \"exit\": 0, \"stdout\": \"\", \"stderr\": \"\", "
     "\"files\": {\"gds/a.gds\": \"abc\"}}}}", "garbled entry for a.tile"),
])
def test_a_missing_or_garbled_record_fails(tmp_path, gatil, capsys, text, expected):
    paths = descriptions(tmp_path, pair="device a")
    target = tmp_path / "record.json"
    if text is not None:
        target.write_text(text)
    arguments = ["--gatil", str(gatil), "--work", str(tmp_path / "work"), "--record", str(target)]
    assert views.main(["compare", *arguments, *paths]) == 1
    assert expected in capsys.readouterr().out


def test_a_description_given_twice_fails(tmp_path, gatil):
    paths = descriptions(tmp_path, pair="device a")
    with pytest.raises(ViewsError, match="given twice"):
        views.build_all(gatil, paths * 2, tmp_path / "work")


def test_the_committed_record_names_its_generator_and_source():
    saved = json.loads((ROOT / "tests/cases/views_record.json").read_text())
    assert saved["generator"] == views.GENERATOR and saved["source"].startswith("commit ")
    views.load(ROOT / "tests/cases/views_record.json")
