import math
import os
import re
import sys
from pathlib import Path

from porvane import ngspice
from porvane.amplifier import cascade

SETS = ("b1", "rest")
OPERATING_POINT = "headroom_op.raw"
TRANSIENT = "headroom_tran.raw"
QUANTITY = re.compile(r"^v\(@n\.x([a-z0-9]+)\.([a-z0-9_]+)\.nsg13_lv_[np]mos\[(vds|vdss)\]\)$")


def by_device(data, quantities, where):
    """Each set's devices and their vectors of the quantities, from a rawfile's vectors. A set with no device, a device
    lacking a quantity, or a value that is not finite fails."""
    found = {}
    for name, values in data.items():
        match = QUANTITY.match(name)
        if match:
            set_name, device, quantity = match.groups()
            found.setdefault(set_name, {}).setdefault(device, {})[quantity] = values
    for set_name in SETS:
        if not found.get(set_name):
            raise ngspice.SimulationError(f"{where}: no transistor of set {set_name}")
    for set_name, devices in found.items():
        for device, values in devices.items():
            for quantity in quantities:
                vector = values.get(quantity)
                if vector is None or len(vector) == 0:
                    raise ngspice.SimulationError(f"{where}: no {quantity} of {set_name} {device}")
                if not all(math.isfinite(v) for v in vector):
                    raise ngspice.SimulationError(f"{where}: {quantity} of {set_name} {device} is not a number")
    return found


def margins(operating_point, transient):
    """Each set's devices with their margin VDS - VDSAT in volts at the operating point and at the lowest VDS of the
    transient (VDSAT from the operating point). The two runs must name the same devices."""
    op = by_device(operating_point, ("vds", "vdss"), "operating point")
    tran = by_device(transient, ("vds",), "transient")
    result = {}
    for set_name in SETS:
        if set(op[set_name]) != set(tran[set_name]):
            raise ngspice.SimulationError(f"set {set_name}: the operating point and the transient name other devices")
        result[set_name] = {}
        for device, values in op[set_name].items():
            vdsat = float(values["vdss"][0])
            result[set_name][device] = (float(values["vds"][0]) - vdsat, float(min(tran[set_name][device]["vds"])) - vdsat)
    return result


def least(devices, which):
    """The device with the least margin (which: 0 at the operating point, 1 at the trough) and that margin; on a tie,
    the first."""
    if not devices:
        raise ngspice.SimulationError("no device to pick the least margin from")
    name = min(devices, key=lambda device: devices[device][which])
    return name, devices[name][which]


def report(result):
    """The figures in mV, biquad 1's set first, and a line a set naming its least devices."""
    lines = []
    for figure, which in (("margin_op_mv", 0), ("margin_trough_mv", 1)):
        lines += [f"{figure} = {least(result[s], which)[1] * 1000:.6g}" for s in SETS]
    for s in SETS:
        op_device, _ = least(result[s], 0)
        trough_device, _ = least(result[s], 1)
        lines.append(f"least margin of {s}: {op_device} at the operating point, {trough_device} at the trough")
    return lines


def main(argv=None):
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = margins(cascade.read_raw(folder / OPERATING_POINT), cascade.read_raw(folder / TRANSIENT))
        lines = report(result)
    except (OSError, ngspice.SimulationError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
