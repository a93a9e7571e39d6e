import json
import os
import re
import sys
import tempfile
from functools import cache
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def kit_root(name: str = KIT) -> Path:
    if name != KIT:
        raise KitError(f"kit {name!r} is not supported; the only kit is {KIT}")

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")

    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"kit {name} is missing: {root} does not exist (PDK_ROOT={pdk_root})")
    return root


def klayout_dir() -> Path:
    return kit_root() / "libs.tech" / "klayout"


def layer_map_path() -> Path:
    return klayout_dir() / "tech" / "sg13g2.lyp"


def technology_path() -> Path:
    return klayout_dir() / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"


def models_dir() -> Path:
    return kit_root() / "libs.tech" / "ngspice" / "models"


def parse_layer_map(text: str) -> dict[str, tuple[int, int]]:
    layers = {}
    for name, source in re.findall(r"<name>([^<]*)</name>\s*<source>([^<]*)</source>", text):
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
        if not match:
            raise KitError(f"layer {name!r} has an unreadable source {source!r} in the layer map")
        layers[name] = (int(match.group(1)), int(match.group(2)))
    if not layers:
        raise KitError("the layer map holds no layers")
    return layers


@cache
def layers() -> dict[str, tuple[int, int]]:
    path = layer_map_path()
    if not path.is_file():
        raise KitError(f"layer map {path} is missing")
    return parse_layer_map(path.read_text())


def layer(name: str) -> tuple[int, int]:
    """GDS layer and datatype of a kit layer such as 'Metal1.drawing' or 'Metal1.pin'."""
    if "." not in name:
        name += ".drawing"
    try:
        return layers()[name]
    except KeyError:
        raise KitError(f"layer {name!r} is not in the kit's layer map") from None


@cache
def rules() -> dict[str, object]:
    path = technology_path()
    if not path.is_file():
        raise KitError(f"technology file {path} is missing")
    try:
        parameters = json.loads(path.read_text())["techParams"]
    except (ValueError, KeyError, TypeError) as error:
        raise KitError(f"technology file {path} is unreadable: {error!r}") from None
    if not isinstance(parameters, dict):
        raise KitError(f"technology file {path} holds no table of rules under techParams")
    return parameters


def rule(name: str) -> int:
    """A length rule of the kit, in integer nanometres."""
    try:
        value = rules()[name]
    except KeyError:
        raise KitError(f"rule {name!r} is not in the kit's technology file") from None
    if not isinstance(value, (int, float)):
        raise KitError(f"rule {name!r} is {value!r}, not a length")
    return round(value * 1000)


def area_rule(name: str) -> int:
    """An area rule of the kit, in square nanometres."""
    value = rules().get(name)
    if not isinstance(value, (int, float)):
        raise KitError(f"rule {name!r} is not an area in the kit's technology file")
    return round(value * 1_000_000)


@cache
def pcell_library():
    """The kit's SG13_dev PCell library, loaded without the KLayout application."""
    import klayout.db as db

    python = klayout_dir() / "python"
    for path in (python / "pycell4klayout-api" / "source" / "python", python):
        if not path.is_dir():
            raise KitError(f"kit folder {path} is missing")
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))

    # the kit writes preprocessed modules under fixed names in the temporary folder and deletes them, so two
    # builds at once race on them; a private folder for the import keeps each build to its own files
    shared = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="sahmir-pcells-") as folder:
        tempfile.tempdir = folder
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            tempfile.tempdir = shared

    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise KitError("the kit's PCell library SG13_dev did not register")
    return library


def new_layout():
    import klayout.db as db

    pcell_library()
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout
