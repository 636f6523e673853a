from dataclasses import dataclass, replace

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
CHOICES = {"tail": ("split", "common"), "load_bulk": ("vdd", "well"), "follower_bulk": ("vss", "source"),
           "input": ("shift", "ac"), "shifter_bulk": ("source", "vdd")}


@dataclass(frozen=True)
class Device:
    w: float                # total width, um
    l: float                # um
    fingers: int = 1

    def spice(self):
        return f"w={self.w:.4g}u l={self.l:.4g}u ng={self.fingers}"


@dataclass(frozen=True)
class Opamp:
    """Sizes and currents of the study op-amp: degenerated NMOS pair, diode and cross-coupled PMOS loads, NMOS output
    followers, and an input of PMOS level-shift followers or of coupling capacitors with pseudo-resistors."""
    pair: Device
    diode: Device
    cross: Device
    follower: Device        # NMOS output follower
    sink: Device            # one finger of every NMOS sink and of the IB diode, which carries bias_ua
    shifter: Device         # PMOS level-shift follower
    shifter_source: Device  # one finger of the PMOS sources of the level-shift followers
    side_ua: float          # pair current per side
    out_ua: float           # output follower current per side
    shift_ua: float         # level-shift follower current per side
    bias_ua: float = 10.0   # current into the IB port, and the current of one sink finger
    degeneration: float = 40.0   # ohm, between split sources or in each source over a common tail
    degeneration_um: tuple = ()  # rppd width and length of each degeneration resistor; empty, a plain resistor
    tail: str = "split"     # split or common
    load_bulk: str = "vdd"  # vdd, or well: the loads' wells on the WELL port
    follower_bulk: str = "vss"   # vss, or source (an isolated p-well)
    input: str = "shift"    # shift (PMOS followers) or ac (coupling capacitors)
    shifter_bulk: str = "source"  # source (each follower in its own well), or vdd
    coupling_pf: float = 2.0
    pseudo: Device = Device(0.5, 2.0)
    pseudo_ohm: float = 0.0      # above zero, a plain resistor from each gate to VG stands in for the pseudo-resistor

    def __post_init__(self):
        for name, allowed in CHOICES.items():
            if getattr(self, name) not in allowed:
                raise ValueError(f"{name} must be one of {', '.join(allowed)}, not {getattr(self, name)!r}")

    def scaled(self, **changes):
        return replace(self, **changes)


def fingers_of(unit, current_ua, unit_ua):
    """Fingers of unit's geometry, each carrying unit_ua, for current_ua."""
    count = round(current_ua / unit_ua)
    if count < 1 or abs(count * unit_ua - current_ua) > 1e-6 * current_ua:
        raise ValueError(f"{current_ua} uA is not a whole number of {unit_ua} uA fingers")
    return Device(unit.w * count, unit.l, count)


def ports(opamp):
    names = ["INP", "INN", "OUTP", "OUTN", "XP", "XN", "IB", "VDD", "VSS"]
    if opamp.load_bulk == "well":
        names.append("WELL")
    if opamp.input == "ac":
        names.append("VG")
    return names


def subckt(name, opamp):
    """The op-amp as a subcircuit. XP and XN are the first-stage nodes; OUTP rises when INP rises."""
    unit = opamp.bias_ua
    well = "WELL" if opamp.load_bulk == "well" else "VDD"
    lines = [f".subckt {name} {' '.join(ports(opamp))}"]

    # BIAS: IB into an NMOS diode of the sink's geometry, and a PMOS diode for the shifters' sources
    ref = fingers_of(opamp.sink, unit, unit)
    lines.append(f"XMref IB IB VSS VSS {NMOS} {ref.spice()}")
    if opamp.input == "shift":
        lines.append(f"XMpref_n PB IB VSS VSS {NMOS} {ref.spice()}")
        lines.append(f"XMpref PB PB VDD VDD {PMOS} {fingers_of(opamp.shifter_source, unit, unit).spice()}")
        source = fingers_of(opamp.shifter_source, opamp.shift_ua, unit)

    # INPUT: level shift, or AC coupling with a pseudo-resistor to VG
    for side, inp in (("p", "INP"), ("n", "INN")):
        gate = f"G{side}"
        if opamp.input == "shift":
            bulk = gate if opamp.shifter_bulk == "source" else "VDD"
            lines.append(f"XMshift{side} VSS {inp} {gate} {bulk} {PMOS} {opamp.shifter.spice()}")
            lines.append(f"XMshsrc{side} {gate} PB VDD VDD {PMOS} {source.spice()}")
        else:
            lines.append(f"Ccouple{side} {inp} {gate} {opamp.coupling_pf}p")
            if opamp.pseudo_ohm > 0:
                lines.append(f"Rpseudo{side} {gate} VG {opamp.pseudo_ohm:.6g}")
            else:
                lines.append(f"XMpseudo{side}a {gate} {gate} M{side} M{side} {PMOS} {opamp.pseudo.spice()}")
                lines.append(f"XMpseudo{side}b VG VG M{side} M{side} {PMOS} {opamp.pseudo.spice()}")

    # PAIR AND TAILS: INP's side pulls XN down, so OUTP follows INP
    tail = fingers_of(opamp.sink, opamp.side_ua, unit)
    lines.append(f"XMpairp XN Gp SP VSS {NMOS} {opamp.pair.spice()}")
    lines.append(f"XMpairn XP Gn SN VSS {NMOS} {opamp.pair.spice()}")
    if opamp.tail == "split":
        lines.append(degeneration("Rdeg", "SP", "SN", 2 * opamp.degeneration, opamp.degeneration_um))
        lines.append(f"XMtailp SP IB VSS VSS {NMOS} {tail.spice()}")
        lines.append(f"XMtailn SN IB VSS VSS {NMOS} {tail.spice()}")
    else:
        lines.append(degeneration("Rdegp", "SP", "ST", opamp.degeneration, opamp.degeneration_um))
        lines.append(degeneration("Rdegn", "SN", "ST", opamp.degeneration, opamp.degeneration_um))
        common = fingers_of(opamp.sink, 2 * opamp.side_ua, unit)
        lines.append(f"XMtail ST IB VSS VSS {NMOS} {common.spice()}")

    # LOADS: a diode and a cross-coupled device on each first-stage node
    lines.append(f"XMdiodep XP XP VDD {well} {PMOS} {opamp.diode.spice()}")
    lines.append(f"XMdioden XN XN VDD {well} {PMOS} {opamp.diode.spice()}")
    lines.append(f"XMcrossp XP XN VDD {well} {PMOS} {opamp.cross.spice()}")
    lines.append(f"XMcrossn XN XP VDD {well} {PMOS} {opamp.cross.spice()}")

    # OUTPUT FOLLOWERS AND SINKS
    sink = fingers_of(opamp.sink, opamp.out_ua, unit)
    for side, node, out in (("p", "XP", "OUTP"), ("n", "XN", "OUTN")):
        bulk = out if opamp.follower_bulk == "source" else "VSS"
        lines.append(f"XMfollow{side} VDD {node} {out} {bulk} {NMOS} {opamp.follower.spice()}")
        lines.append(f"XMsink{side} {out} IB VSS VSS {NMOS} {sink.spice()}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def degeneration(name, a, b, ohm, rppd_um):
    """A degeneration resistor: the kit's rppd bar where its size is given, else a plain resistor of ohm."""
    if not rppd_um:
        return f"{name} {a} {b} {ohm:.6g}"
    w, l = rppd_um
    return f"X{name} {a} {b} VSS rppd w={w:.4g}u l={l:.4g}u b=0"


def ideal_subckt(name, opamp, gain=1e6, ocm=0.6):
    """A noiseless stand-in for tests and studies only, with the ports of subckt: a differential VCVS of gain around
    an output common mode of ocm volts, XP and XN copying the outputs, and IB held by a source."""
    lines = [f".subckt {name} {' '.join(ports(opamp))}",
             f"Vocm CM VSS {ocm}",
             f"Eoutp OUTP CM INP INN {gain / 2:.6g}",
             f"Eoutn OUTN CM INP INN {-gain / 2:.6g}",
             "Exp XP VSS OUTP VSS 1",
             "Exn XN VSS OUTN VSS 1",
             "Vib IB VSS 0.5",
             f".ends {name}"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Bias:
    """Constant-gm reference: NMOS diode and a wider NMOS over an rppd resistor, PMOS mirror on top, PMOS outputs
    sourcing the same current into each op-amp's IB, and a gate-bias replica for AC-coupled inputs."""
    unit: Device = Device(4.0, 1.0, 2)          # NMOS unit of the core
    ratio: int = 4                              # wide device in units
    pmos: Device = Device(8.0, 1.0, 4)          # PMOS mirror device per output
    resistor_um: tuple = (1.0, 32.0)             # rppd width and length
    startup: Device = Device(0.15, 10.0)
    makes_well = False

    def subckt(self, name, outputs):
        return bias_subckt(name, outputs, self)


def bias_subckt(name, outputs, bias=Bias()):
    """Ports: one IB output per op-amp, VDD, VSS. The start-up device conducts only while the NMOS gate is low."""
    outs = [f"IB{k}" for k in range(outputs)]
    lines = [f".subckt {name} {' '.join(outs)} VDD VSS"]
    lines.append(f"XMn1 GN GN VSS VSS {NMOS} {bias.unit.spice()}")
    wide = Device(bias.unit.w * bias.ratio, bias.unit.l, bias.unit.fingers * bias.ratio)
    lines.append(f"XMn2 GP GN RS VSS {NMOS} {wide.spice()}")
    w, l = bias.resistor_um
    lines.append(f"XRs RS VSS VSS rppd w={w}u l={l}u b=0")
    lines.append(f"XMp1 GN GP VDD VDD {PMOS} {bias.pmos.spice()}")
    lines.append(f"XMp2 GP GP VDD VDD {PMOS} {bias.pmos.spice()}")
    for out in outs:
        lines.append(f"XMo{out} {out} GP VDD VDD {PMOS} {bias.pmos.spice()}")

    # START-UP: while GN is low, a long PMOS pulls SU up and XMsu3 joins GP to GN; once GN rises, XMsu2 pulls SU down
    lines.append(f"XMsu1 SU GN VDD VDD {PMOS} {bias.startup.spice()}")
    lines.append(f"XMsu2 SU GN VSS VSS {NMOS} {Device(2.0, 0.5).spice()}")
    lines.append(f"XMsu3 GP SU GN VSS {NMOS} {Device(0.5, 0.5).spice()}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
