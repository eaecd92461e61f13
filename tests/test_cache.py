import json
import math
import os
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from umsel.cache import Cache, CacheError, Stored

CASES = Path(__file__).parent / "cases" / "spice"
VERSION = "** ngspice-45 : Circuit level simulation program"


def install_kit(root: Path) -> Path:
    shutil.copytree(CASES / "fakepdk", root)
    return root / "ihp-sg13g2" / "libs.tech" / "ngspice"


def flip_byte(path: Path, old: bytes, new: bytes) -> None:
    data = path.read_bytes()
    assert data.count(old) == 1 and len(old) == len(new)
    path.write_bytes(data.replace(old, new))


@pytest.fixture
def kit(tmp_path, monkeypatch):
    ngspice = install_kit(tmp_path / "pdk_a")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk_a"))
    run = tmp_path / "run"
    run.mkdir()
    shutil.copy(CASES / "cell.cir", run)
    return SimpleNamespace(
        tmp=tmp_path,
        run=run,
        ngspice=ngspice,
        models=ngspice / "models",
        deck=(CASES / "fake_deck.sp").read_text(),
        spiceinit=(ngspice / ".spiceinit").read_text() + "set num_threads=1\n",
        cache=Cache(tmp_path / "cache", version=VERSION),
    )


def key_of(kit, **changes) -> str:
    arguments = dict(deck_text=kit.deck, spiceinit_text=kit.spiceinit, deck_dir=kit.run)
    arguments.update(changes)
    return kit.cache.key(**arguments)


# design review finding 7: model files reached through includes are in the key

def test_changed_model_byte_misses_cache(kit):
    before = key_of(kit)
    kit.cache.put(before, {"v_out": 0.75}, 1.5)

    flip_byte(kit.models / "parm.lib", b"0.45", b"0.46")
    after = key_of(kit)
    assert after != before
    assert kit.cache.get(after) is None

    flip_byte(kit.models / "parm.lib", b"0.46", b"0.45")
    assert key_of(kit) == before
    assert kit.cache.get(before).values == {"v_out": 0.75}


def test_changed_osdi_misses_cache(kit):
    before = key_of(kit)
    flip_byte(kit.ngspice / "osdi" / "tiny.osdi", b"fake", b"fakE")
    assert key_of(kit) != before


def test_other_pdk_root_misses_cache(kit, monkeypatch):
    before = key_of(kit)
    install_kit(kit.tmp / "pdk_b")
    monkeypatch.setenv("PDK_ROOT", str(kit.tmp / "pdk_b"))
    assert key_of(kit) != before

    monkeypatch.setenv("PDK_ROOT", str(kit.tmp / "pdk_a"))
    assert key_of(kit) == before


def test_key_is_stable(kit):
    first = key_of(kit)
    assert key_of(kit) == first
    assert Cache(kit.tmp / "other", version=VERSION).key(kit.deck, kit.spiceinit, kit.run) == first


def test_key_covers_deck_spiceinit_cell_and_version(kit):
    before = key_of(kit)
    assert key_of(kit, deck_text=kit.deck.replace("x1 in out", "x1 in out2")) != before
    assert key_of(kit, spiceinit_text=kit.spiceinit + "option klu\n") != before
    assert Cache(kit.tmp / "cache", version=VERSION + " rebuilt").key(kit.deck, kit.spiceinit, kit.run) != before
    flip_byte(kit.run / "cell.cir", b"w=1u", b"w=2u")
    assert key_of(kit) != before


def test_reached_files_follow_lib_include_and_osdi(kit):
    reached = kit.cache.reached_files(kit.deck, kit.spiceinit, kit.run)
    assert list(reached) == [
        kit.ngspice / "osdi" / "tiny.osdi",
        kit.models / "corner.lib",
        kit.models / "model.lib",
        kit.models / "parm.lib",
        kit.run / "cell.cir",
    ]


def test_including_folder_is_searched_before_deck_folder(kit):
    (kit.run / "parm.lib").write_text(".param fake_vto = 0.9\n")
    reached = kit.cache.reached_files(kit.deck, kit.spiceinit, kit.run)
    assert kit.models / "parm.lib" in reached
    assert kit.run / "parm.lib" not in reached


def test_corner_file_is_found_through_sourcepath_only(kit):
    spiceinit = "\n".join(line for line in kit.spiceinit.splitlines() if "sourcepath" not in line)
    with pytest.raises(CacheError, match="corner.lib"):
        key_of(kit, spiceinit_text=spiceinit)


def test_missing_deepest_file_raises(kit):
    (kit.models / "parm.lib").unlink()
    with pytest.raises(CacheError, match="parm.lib"):
        key_of(kit)


def test_missing_osdi_raises(kit):
    (kit.ngspice / "osdi" / "tiny.osdi").unlink()
    with pytest.raises(CacheError, match="tiny.osdi"):
        key_of(kit)


def test_missing_section_raises(kit):
    with pytest.raises(CacheError, match="mos_xx"):
        key_of(kit, deck_text=kit.deck.replace("mos_tt", "mos_xx"))


def test_unset_pdk_root_raises(kit, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(CacheError, match="PDK_ROOT"):
        key_of(kit)


def test_real_kit_reaches_model_cards(tmp_path):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must point at the kit"
    ngspice = Path(root, "ihp-sg13g2", "libs.tech", "ngspice")
    spiceinit = (ngspice / ".spiceinit").read_text()
    deck = (CASES / "rc.sp").read_text()
    reached = Cache(tmp_path, version=VERSION).reached_files(deck, spiceinit, tmp_path)
    names = [path.name for path in reached]
    assert names[-3:] == ["cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib"]
    assert "psp103.osdi" in names


# stored entries

def test_put_then_get(tmp_path):
    cache = Cache(tmp_path, version=VERSION)
    key = "ab" + "0" * 62
    assert cache.get(key) is None
    cache.put(key, {"tcq_q_3": 1.78e-10, "v_out": 0.75}, 2.25)
    assert cache.get(key) == Stored({"tcq_q_3": 1.78e-10, "v_out": 0.75}, 2.25)
    assert [path.relative_to(tmp_path) for path in tmp_path.rglob("*") if path.is_file()] == [
        Path("ab") / f"{key}.json"
    ]


def test_garbled_entry_raises(tmp_path):
    cache = Cache(tmp_path, version=VERSION)
    key = "cd" + "1" * 62
    cache.path(key).parent.mkdir(parents=True)
    cache.path(key).write_text('{"values": {"v_out": ')
    with pytest.raises(CacheError, match="unreadable"):
        cache.get(key)

    cache.path(key).write_text(json.dumps({"values": {"v_out": "fast"}}))
    with pytest.raises(CacheError, match="v_out"):
        cache.get(key)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_put_refuses_non_finite(tmp_path, value):
    with pytest.raises(ValueError, match="v_out"):
        Cache(tmp_path, version=VERSION).put("ef" + "2" * 62, {"v_out": value}, 1.0)
    assert not any(tmp_path.rglob("*.json"))


@pytest.mark.parametrize("seconds", [math.nan, -0.5, "1.0", True])
def test_put_refuses_a_garbled_run_time(tmp_path, seconds):
    with pytest.raises(ValueError, match="not a run time"):
        Cache(tmp_path, version=VERSION).put("ef" + "2" * 62, {"v_out": 0.75}, seconds)
    assert not any(tmp_path.rglob("*.json"))


def test_entry_without_seconds_is_a_miss_and_garbled_seconds_fail(tmp_path):
    cache = Cache(tmp_path, version=VERSION)
    key = "cd" + "3" * 62
    cache.path(key).parent.mkdir(parents=True)
    cache.path(key).write_text(json.dumps({"values": {"v_out": 0.75}}))
    assert cache.get(key) is None
    cache.path(key).write_text(json.dumps({"values": {"v_out": 0.75}, "seconds": -1.0}))
    with pytest.raises(CacheError, match="not a run time"):
        cache.get(key)
    cache.path(key).write_text(json.dumps({"values": {"v_out": 0.75}, "seconds": "slow"}))
    with pytest.raises(CacheError, match="not a run time"):
        cache.get(key)


def test_bad_key_raises(tmp_path):
    with pytest.raises(CacheError, match="not a cache key"):
        Cache(tmp_path, version=VERSION).get("../escape")
