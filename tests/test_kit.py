import json
import subprocess
import sys

import pytest

from sahmir import kit
from sahmir.kit import KitError


@pytest.fixture
def swapped_kit(monkeypatch):
    # layers() and rules() are cached, so a swapped environment needs empty caches on both sides
    kit.layers.cache_clear()
    kit.rules.cache_clear()
    yield monkeypatch
    kit.layers.cache_clear()
    kit.rules.cache_clear()


def kit_parameters():
    return json.loads(kit.technology_path().read_text())["techParams"]


def test_unset_pdk_root_is_refused(swapped_kit):
    swapped_kit.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit.kit_root()
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit.layers()


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        kit.kit_root("nokit")


def test_missing_kit_is_refused(swapped_kit, tmp_path):
    swapped_kit.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=f"kit {kit.KIT} is missing"):
        kit.kit_root()
    with pytest.raises(KitError, match=f"kit {kit.KIT} is missing"):
        kit.rules()


def test_layer_map_without_layers_is_refused():
    with pytest.raises(KitError, match="no layers"):
        kit.parse_layer_map("<layer-properties>garbage</layer-properties>")


def test_layer_map_with_unreadable_source_is_refused():
    text = "<name>Metal1.drawing</name>\n<source>x/y</source>"
    with pytest.raises(KitError, match="unreadable source 'x/y'"):
        kit.parse_layer_map(text)


def test_layer_map_reads_layer_and_datatype():
    text = "<name>Metal1.pin</name>\n<source>8/2@1</source>"
    assert kit.parse_layer_map(text) == {"Metal1.pin": (8, 2)}


def test_layer_defaults_to_drawing():
    assert kit.layer("Metal1") == kit.layer("Metal1.drawing")
    assert kit.layer("Metal1.drawing") != kit.layer("Metal1.pin")


def test_unknown_layer_is_refused():
    with pytest.raises(KitError, match="Nolayer.drawing"):
        kit.layer("Nolayer")


def test_rule_in_nanometres():
    assert kit.rule("Cnt_a") == 160


def test_rules_match_technology_file():
    parameters = kit_parameters()
    for name in ("Cnt_b", "Cnt_c", "V1_a", "NW_e"):
        assert kit.rule(name) == round(parameters[name] * 1000)
    for name in ("M1_d", "Mn_d"):
        assert kit.area_rule(name) == round(parameters[name] * 1_000_000)


def test_unknown_rule_is_refused():
    with pytest.raises(KitError, match="Norule"):
        kit.rule("Norule")
    with pytest.raises(KitError, match="Norule"):
        kit.area_rule("Norule")


def test_rule_that_is_no_length_is_refused():
    with pytest.raises(KitError, match="not a length"):
        kit.rule("techName")


def test_garbled_technology_file_is_refused(swapped_kit, tmp_path):
    path = tmp_path / "tech.json"
    path.write_text("{not json")
    swapped_kit.setattr(kit, "technology_path", lambda: path)
    with pytest.raises(KitError, match="unreadable"):
        kit.rules()
    with pytest.raises(KitError, match="unreadable"):
        kit.rule("Cnt_a")


def test_technology_file_without_parameters_is_refused(swapped_kit, tmp_path):
    path = tmp_path / "tech.json"
    path.write_text('{"techName": "x"}')
    swapped_kit.setattr(kit, "technology_path", lambda: path)
    with pytest.raises(KitError, match="unreadable"):
        kit.rules()


def test_technology_file_holding_a_list_is_refused(swapped_kit, tmp_path):
    path = tmp_path / "tech.json"
    path.write_text("[1, 2]")
    swapped_kit.setattr(kit, "technology_path", lambda: path)
    with pytest.raises(KitError):
        kit.rules()


def test_missing_technology_file_is_refused(swapped_kit, tmp_path):
    swapped_kit.setattr(kit, "technology_path", lambda: tmp_path / "absent.json")
    with pytest.raises(KitError, match="missing"):
        kit.rules()


def test_technology_file_with_parameters_that_are_no_table_is_refused(swapped_kit, tmp_path):
    path = tmp_path / "tech.json"
    path.write_text('{"techParams": 5}')
    swapped_kit.setattr(kit, "technology_path", lambda: path)
    with pytest.raises(KitError, match="no table of rules"):
        kit.rules()


def test_concurrent_builds_load_the_pcells(tmp_path):
    # eight imports at once; with the kit's shared temporary files some of them failed
    script = "from sahmir import kit; kit.pcell_library()"
    runs = [subprocess.Popen([sys.executable, "-c", script], stdout=subprocess.DEVNULL, stderr=subprocess.PIPE,
                             text=True) for _ in range(8)]
    errors = [run.communicate(timeout=300)[1] for run in runs]
    assert [run.returncode for run in runs] == [0] * 8, "\n".join(errors)
