from pathlib import Path

import klayout.db as db
import pytest

from bakeplate.devices import DeviceError, run_generator, unit_device

CASES = Path(__file__).parent / "cases"


def gds_files(folder):
    return sorted(Path(folder).rglob("*.gds"))


@pytest.mark.parametrize("model, w, l", [
    ("nfet_01v8_lvt", 0.41, 0.15),
    ("nfet_01v8_lvt", 0.42, 0.145),
    ("pfet_01v8_lvt", 0.41, 0.35),
    ("pfet_01v8_lvt", 0.42, 0.345),
])
def test_size_just_under_the_model_is_refused(tmp_path, model, w, l):
    with pytest.raises(DeviceError, match="under the model's least"):
        unit_device(model, w, l, 1, build=tmp_path)
    assert gds_files(tmp_path) == []


@pytest.mark.parametrize("model, w, l", [
    ("nfet_01v8_lvt", 0.42, 0.15),
    ("pfet_01v8_lvt", 0.42, 0.35),
])
def test_least_size_is_drawn(build, model, w, l):
    gds = unit_device(model, w, l, 1, build=build)
    assert gds.is_file() and gds.stat().st_size > 0


@pytest.mark.parametrize("fingers", [0, 1.5])
def test_bad_finger_count_is_refused(tmp_path, fingers):
    with pytest.raises(DeviceError, match="fingers"):
        unit_device("nfet_01v8_lvt", 1.0, 0.5, fingers, build=tmp_path)
    assert gds_files(tmp_path) == []


def test_one_finger_is_drawn(build):
    assert unit_device("nfet_01v8_lvt", 1.0, 0.5, 1, build=build).is_file()


def test_wrong_kit_is_refused(tmp_path):
    with pytest.raises(DeviceError, match="nokit"):
        unit_device("nfet_01v8_lvt", 1.0, 0.5, 1, build=tmp_path, kit="nokit")
    assert gds_files(tmp_path) == []


def test_unknown_device_is_refused(tmp_path):
    with pytest.raises(DeviceError, match="unknown device"):
        unit_device("nfet_01v8_xyz", 1.0, 0.5, 1, build=tmp_path)


@pytest.mark.parametrize("script, message", [
    ("magic_exits_1.sh", "Magic failed"),
    ("magic_writes_nothing.sh", "wrote no GDS"),
    ("magic_changes_width.sh", "changed a parameter"),
])
def test_failed_magic_run_leaves_no_gds(tmp_path, script, message):
    with pytest.raises(DeviceError, match=message):
        unit_device("nfet_01v8_lvt", 1.0, 0.5, 1, build=tmp_path, magic=str(CASES / script))
    assert gds_files(tmp_path) == []


def test_missing_magic_fails(tmp_path):
    with pytest.raises(DeviceError, match="not found"):
        unit_device("nfet_01v8_lvt", 1.0, 0.5, 1, build=tmp_path, magic="no-such-magic")


def test_magic_raising_a_length_is_an_error(tmp_path):
    # The kit's generator raises a pfet length under 0.35 um with only a message.
    target = tmp_path / "short.gds"
    with pytest.raises(DeviceError, match="Mos length must be >= 0.35"):
        run_generator("pfet_01v8_lvt", 1.0, 0.34, 1, target)
    assert not target.exists()


def test_magic_at_the_least_length_is_accepted(tmp_path):
    target = tmp_path / "least.gds"
    assert run_generator("pfet_01v8_lvt", 1.0, 0.35, 1, target).is_file()


def test_unit_device_has_no_ring_of_its_own(build):
    gds = unit_device("nfet_01v8_lvt", 1.0, 0.5, 2, build=build)
    layout = db.Layout()
    layout.read(str(gds))
    tap = layout.find_layer(65, 44)
    shapes = 0 if tap is None else sum(cell.shapes(tap).size() for cell in layout.each_cell())
    assert shapes == 0


def test_cache_returns_the_same_file(build):
    first = unit_device("nfet_01v8_lvt", 0.84, 0.3, 1, build=build)
    stamp = first.stat().st_mtime_ns
    again = unit_device("nfet_01v8_lvt", 0.84, 0.3, 1, build=build)
    assert again == first and again.stat().st_mtime_ns == stamp
