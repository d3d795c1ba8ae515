"""Ixthal sign-off: kit layer numbers by the kit's own layer names.

The GDS layer/datatype of a name such as "Metal1.drawing" or "prBoundary.boundary" is read from the kit's
KLayout layer-properties file (libs.tech/klayout/tech/sg13g2.lyp under $PDK_ROOT/ihp-sg13g2), so no layer
number is written in the sign-off scripts. A name the file does not hold stops the caller with an error.
"""
import os
import xml.etree.ElementTree as ET


def kit_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    kit = os.path.join(root, "ihp-sg13g2")
    if not os.path.isdir(kit):
        raise RuntimeError("kit folder %s not found under PDK_ROOT" % kit)
    return kit


def kit_path(*parts):
    return os.path.join(kit_root(), *parts)


_LAYERS = None


def _load():
    global _LAYERS
    if _LAYERS is not None:
        return _LAYERS
    path = kit_path("libs.tech", "klayout", "tech", "sg13g2.lyp")
    tree = ET.parse(path)
    table = {}
    for props in tree.getroot().iter("properties"):
        name = props.find("name")
        source = props.find("source")
        if name is None or source is None or not name.text or not source.text:
            continue
        src = source.text.strip().split("@")[0]
        if "/" not in src:
            continue
        layer, datatype = src.split("/", 1)
        try:
            table[name.text.strip()] = (int(layer), int(datatype))
        except ValueError:
            continue
    if not table:
        raise RuntimeError("no layers read from %s" % path)
    _LAYERS = table
    return table


def kit_layer(name):
    """(layer, datatype) for a kit layer name such as 'Metal1.drawing'."""
    table = _load()
    if name not in table:
        raise RuntimeError("kit layer %s not in the kit's layer properties" % name)
    return table[name]
