import os
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path

PROPERTIES = Path("ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


class LayerError(LookupError):
    pass


def properties_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayerError("PDK_ROOT is not set; the layer numbers come from the kit's sg13g2.lyp")
    path = Path(root) / PROPERTIES
    if not path.is_file():
        raise LayerError(f"the kit's layer properties file {path} is missing")
    return path


@lru_cache(maxsize=None)
def read_layers(path):
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise LayerError(f"{path} is not a readable layer properties file: {error}") from None
    table = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].strip().split("/")
        table[name.strip()] = (int(layer), int(datatype))
    if not table:
        raise LayerError(f"{path} names no layers")
    return table


def layer(name, path=None):
    """(layer, datatype) of a name such as "Metal1", "Metal1.pin" or "Metal1.text"; a bare name is the drawing layer."""
    table = read_layers(Path(path) if path else properties_file())
    key = name if "." in name else f"{name}.drawing"
    if key not in table:
        raise LayerError(f"layer {name!r} is not in the kit's layer properties")
    return table[key]


def metal_pin(metal):
    """The pin box and text layers that mark a port on the metal named."""
    return layer(f"{metal}.pin"), layer(f"{metal}.text")
