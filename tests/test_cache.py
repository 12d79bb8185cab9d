import json
import os
from pathlib import Path

import pytest

from retrace_rc.spice.cache import Cache, CacheError, deck_key
from retrace_rc.spice.measure import PARSER_VERSION

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
VERSION = "ngspice-45 : Circuit level simulation program"
DECK = "RC with models\n.lib \"top.lib\" tt\nr1 a b 1k\n.end\n"


@pytest.fixture
def models(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "top.lib").write_text(
        "* top library\n"
        ".lib tt\n.param corner=1\n.include sub/models.spice\n.endl tt\n"
        ".lib ss\n.param corner=2\n.include 'sub/models.spice'\n.endl ss\n")
    (tmp_path / "sub" / "models.spice").write_text(".include \"params.spice\"\n.model rmod r\n")
    (tmp_path / "sub" / "params.spice").write_text(".param rsheet=12.5\n")
    return tmp_path


def key(folder: Path, text: str = DECK, spiceinit: str = SPICEINIT, version: str = VERSION,
        may_fail=frozenset()) -> str:
    return deck_key(text, folder, spiceinit, version, may_fail)


# DECK KEY
def test_same_text_gives_same_key(models):
    assert key(models) == key(models)
    assert len(key(models)) == 64


def test_deck_edit_gives_new_key(models):
    assert key(models, DECK.replace("1k", "2k")) != key(models)


def test_nested_model_edit_gives_new_key(models):
    before = key(models)
    params = models / "sub" / "params.spice"
    params.write_text(".param rsheet=12.75\n")
    assert key(models) != before


def test_other_section_edit_keeps_key(models):
    before = key(models)
    top = models / "top.lib"
    top.write_text(top.read_text().replace("corner=2", "corner=20"))
    assert key(models) == before
    top.write_text(top.read_text().replace("corner=1\n", "corner=10\n"))
    assert key(models) != before


def test_section_choice_gives_new_key(models):
    assert key(models, DECK.replace(" tt", " ss")) != key(models)


def test_spiceinit_and_version_give_new_keys(models):
    assert key(models, spiceinit=SPICEINIT + "set temp=25\n") != key(models)
    assert key(models, version="ngspice-44 : Circuit level simulation program") != key(models)


def test_may_fail_set_gives_new_key(models):
    assert key(models, may_fail={"late"}) != key(models)
    assert key(models, may_fail={"late", "d1"}) != key(models, may_fail={"late"})
    assert key(models, may_fail=["late", "d1"]) == key(models, may_fail=["d1", "late"])


def test_missing_include_raises(models):
    (models / "sub" / "params.spice").unlink()
    with pytest.raises(CacheError, match="params.spice"):
        key(models)


def test_missing_section_raises(models):
    with pytest.raises(CacheError, match="section ff"):
        key(models, DECK.replace(" tt", " ff"))


def test_include_loop_raises(tmp_path):
    (tmp_path / "a.spice").write_text(".include b.spice\n")
    (tmp_path / "b.spice").write_text(".include a.spice\n")
    with pytest.raises(CacheError, match="includes itself"):
        key(tmp_path, "loop\n.include a.spice\n.end\n")


def test_kit_models_reach_every_section():
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    typical = key(models.parent, f'kit\n.lib "{models}" tt\n.end\n')
    slow = key(models.parent, f'kit\n.lib "{models}" ss\n.end\n')
    assert typical != slow


# CACHE
def entry(key_text: str) -> dict:
    return {"key": key_text, "deck": "rc_step", "points": [{"id": 0.0, "delay": 6.93564e-10, "late": None}],
            "log_tail": "point id=0 delay=6.93564E-10 late=", "ngspice": VERSION, "parser": PARSER_VERSION}


def test_round_trip_leaves_no_temporary_file(tmp_path, models):
    cache = Cache(tmp_path / "cache")
    key_text = key(models)
    assert cache.get(key_text) is None
    cache.put(key_text, entry(key_text))
    assert cache.get(key_text) == entry(key_text)
    assert [path.name for path in (tmp_path / "cache").iterdir()] == [f"{key_text}.json"]


def test_garbled_entry_raises_naming_the_file(tmp_path):
    cache = Cache(tmp_path)
    key_text = "a" * 64
    path = tmp_path / f"{key_text}.json"
    path.write_text(json.dumps(entry(key_text))[:-5])
    with pytest.raises(CacheError, match=str(path)):
        cache.get(key_text)


def test_entry_of_another_key_raises(tmp_path):
    cache = Cache(tmp_path)
    path = tmp_path / f"{'a' * 64}.json"
    path.write_text(json.dumps(entry("b" * 64)))
    with pytest.raises(CacheError, match="holds key"):
        cache.get("a" * 64)


def test_entry_without_points_is_not_written(tmp_path):
    cache = Cache(tmp_path)
    bad = entry("c" * 64) | {"points": []}
    with pytest.raises(CacheError, match="no points"):
        cache.put("c" * 64, bad)
    assert list(tmp_path.iterdir()) == []


def test_garbled_key_raises(tmp_path):
    with pytest.raises(CacheError, match="not a cache key"):
        Cache(tmp_path).get("../escape")
