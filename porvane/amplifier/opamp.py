import argparse
import sys
import tomllib
from dataclasses import fields
from pathlib import Path

from porvane.amplifier import bias, schematic

PARAMETERS = Path("cells/opamp.toml")
SETS = ("opamp_b1", "opamp_rest")
BIAS = "bias_ref"
DEVICES = {field.name for field in fields(schematic.Opamp) if field.type in ("Device", schematic.Device)}
FIELDS = {field.name for field in fields(schematic.Opamp)}


class OpampError(Exception):
    pass


def read(path=PARAMETERS):
    """Every op-amp set of the parameter file, by name. A set must name every device, draw its degeneration in rppd
    and carry no stand-in for a pseudo-resistor; anything else fails naming the file, the set and the key."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError:
        raise OpampError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise OpampError(f"{path}: {error}") from None
    missing = [name for name in SETS if name not in data]
    unknown = sorted(set(data) - set(SETS))
    if missing or unknown:
        raise OpampError(f"{path}: the sets must be {', '.join(SETS)}" +
                         (f"; missing {', '.join(missing)}" if missing else "") +
                         (f"; unknown {', '.join(unknown)}" if unknown else ""))
    return {name: opamp(path, name, data[name]) for name in SETS}


def opamp(path, name, values):
    where = f"{path}: {name}"
    if not isinstance(values, dict):
        raise OpampError(f"{where} must be a table")
    unknown = sorted(set(values) - FIELDS)
    if unknown:
        raise OpampError(f"{where}: unknown key {', '.join(unknown)}")
    absent = sorted(DEVICES - set(values) - {"pseudo"})
    if absent:
        raise OpampError(f"{where}: no {', '.join(absent)}")
    if values.get("pseudo_ohm", 0):
        raise OpampError(f"{where}: pseudo_ohm is a study stand-in, not a device")
    rppd = values.get("degeneration_um")
    if not (isinstance(rppd, list) and len(rppd) == 2 and all(isinstance(v, (int, float)) and v > 0 for v in rppd)):
        raise OpampError(f"{where}: degeneration_um must be the rppd bar's [width, length] in um")
    values = dict(values)
    values["degeneration_um"] = tuple(float(v) for v in rppd)
    try:
        for key in DEVICES & set(values):
            device = values[key]
            if not (isinstance(device, list) and len(device) == 3):
                raise ValueError(f"{key} must be [total width um, length um, fingers]")
            values[key] = schematic.Device(float(device[0]), float(device[1]), int(device[2]))
        return schematic.Opamp(**values)
    except (TypeError, ValueError) as error:
        raise OpampError(f"{where}: {error}") from None


def netlists(opamps, generator=None):
    """The text of every cell netlist, by file name: one per op-amp set and the bias block that feeds them, the
    chosen option of the bias parameters unless another generator is given."""
    texts = {f"{name}.spice": schematic.subckt(name, amplifier) for name, amplifier in opamps.items()}
    generator = generator or bias.read()
    texts[f"{BIAS}.spice"] = generator.subckt(BIAS, len(opamps))
    return texts


def write(path, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in netlists(read(path)).items():
        (folder / name).write_text(text)
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m porvane.amplifier.opamp",
                                     description="Write the op-amp sets' schematic netlists and the bias reference's.")
    parser.add_argument("parameters", type=Path, nargs="?", default=PARAMETERS)
    parser.add_argument("folder", type=Path, nargs="?", default=Path("build/spice"))
    args = parser.parse_args(argv)
    try:
        folder = write(args.parameters, args.folder)
    except (OpampError, bias.BiasError) as error:
        print(error, file=sys.stderr)
        return 1
    print(f"{', '.join(SETS)} and {BIAS} written to {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
