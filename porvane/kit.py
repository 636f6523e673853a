import json
import os
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path


class KitError(Exception):
    pass


# Where each kit keeps the files we read, relative to its folder under PDK_ROOT
KIT_FILES = {
    "ihp-sg13g2": {
        "rules": "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json",
        "drc_rules": "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
        "layers": "libs.tech/klayout/tech/sg13g2.lyp",
        "klayout_path": "libs.tech/klayout",
        "technology": "sg13g2",
        "pcell_library": "SG13_dev",
    },
}

DEFAULT_KIT = "ihp-sg13g2"


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    rules: dict = field(repr=False)
    layers: dict = field(repr=False)
    drc_rules: dict = field(repr=False)  # the numbers that the kit's DRC deck reads

    @property
    def files(self):
        return KIT_FILES[self.name]

    @property
    def klayout_path(self):
        return self.root / self.files["klayout_path"]

    @property
    def grid_nm(self):
        return nm(self.rule("grid"))

    def rule(self, key):
        """A rule as a number: a length in um (the kit writes some as text with a SPICE scale, 0.15u), or a count."""
        return self._number(self.rules, "rules", key)

    def drc_rule(self, key):
        """A rule as the kit's DRC deck reads it: a length in um, an area in um2, or a count."""
        return self._number(self.drc_rules, "drc_rules", key)

    def _number(self, rules, file_key, key):
        try:
            raw = rules[key]
        except KeyError:
            raise KitError(f"kit {self.name} has no rule {key} in {self.files[file_key]}") from None
        if isinstance(raw, bool) or not isinstance(raw, (str, int, float)):
            raise KitError(f"kit {self.name} rule {key} = {raw!r} in {self.files[file_key]} is not a number")
        if isinstance(raw, str):
            scale = {"u": 1.0, "n": 1e-3, "m": 1e3}.get(raw[-1:], 1.0)
            text = raw[:-1] if raw[-1:] in "unm" else raw
            try:
                return float(text) * scale
            except ValueError:
                raise KitError(f"kit {self.name} rule {key} = {raw!r} in {self.files[file_key]} is not a number") from None
        return float(raw)

    def rule_nm(self, key):
        return nm(self.rule(key))

    def drc_rule_nm(self, key):
        return nm(self.drc_rule(key))

    def layer(self, name, purpose="drawing"):
        key = f"{name}.{purpose}"
        try:
            return self.layers[key]
        except KeyError:
            raise KitError(f"kit {self.name} has no layer {key} in {self.files['layers']}") from None


def nm(value_um):
    return int(round(value_um * 1000))


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def _read_rules(path, what="rules file", key="techParams", needed="grid"):
    """The table key of one of the kit's JSON rule files, which must hold the rule needed."""
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise KitError(f"cannot read the kit's {what} {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise KitError(f"the kit's {what} {path} is not valid JSON: {error}") from None
    rules = data.get(key) if isinstance(data, dict) else None
    if not isinstance(rules, dict) or needed not in rules:
        raise KitError(f"the kit's {what} {path} has no {key} with a {needed}")
    return rules


def _read_layers(path):
    try:
        tree = ElementTree.parse(path)
    except OSError as error:
        raise KitError(f"cannot read the kit's layer file {path}: {error.strerror}") from None
    except ElementTree.ParseError as error:
        raise KitError(f"the kit's layer file {path} is not valid XML: {error}") from None
    layers = {}
    for entry in tree.getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        number, datatype = source.split("@")[0].split("/")
        layers[name.strip()] = (int(number), int(datatype))
    if not layers:
        raise KitError(f"the kit's layer file {path} names no layers")
    return layers


def load(name=DEFAULT_KIT, root=None):
    root = Path(root) if root is not None else pdk_root()
    kit_dir = root / name
    if name not in KIT_FILES or not kit_dir.is_dir():
        installed = sorted(p.name for p in root.iterdir() if p.is_dir()) if root.is_dir() else []
        raise KitError(f"kit {name} is not installed under {root} (found: {', '.join(installed) or 'nothing'}; supported: {', '.join(KIT_FILES)})")
    files = KIT_FILES[name]
    rules = _read_rules(kit_dir / files["rules"])
    layers = _read_layers(kit_dir / files["layers"])
    drc_rules = _read_rules(kit_dir / files["drc_rules"], "DRC rules file", "drc_rules", "Slt_c")
    return Kit(name=name, root=kit_dir, rules=rules, layers=layers, drc_rules=drc_rules)
