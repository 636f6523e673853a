import re
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from porvane import ngspice
from porvane.amplifier import bias, cascade, gmid, schematic
from porvane.amplifier.bias import BiasError

ROOT = Path(__file__).parents[1]
PARAMETERS = ROOT / bias.PARAMETERS
TYPICAL = cascade.CORNERS["typical"]
NMOS, PMOS = gmid.DEVICES
OPTIONS = tomllib.loads(PARAMETERS.read_text())["option"]

# The first option of each kind that the committed file holds
REFERENCES = {kind: next(name for name, values in OPTIONS.items() if values["kind"] == kind)
              for kind in bias.KINDS if any(values["kind"] == kind for values in OPTIONS.values())}


def edited(tmp_path, *edits):
    """The committed file with each (section, old, new) of edits made in turn: the first old in the table of
    section (in the keys above the first table when section is None) replaced by new."""
    text = PARAMETERS.read_text()
    for section, old, new in edits:
        start = text.index(f"[{section}]") if section else 0
        end = text.find("\n[", start + 1)
        at = text.index(old, start, end if end >= 0 else len(text))
        text = text[:at] + new + text[at + len(old):]
    path = tmp_path / "bias.toml"
    path.write_text(text)
    return path


def dropped(tmp_path, header):
    """The committed file without the tables whose headers match header."""
    text = re.sub(rf"^\[{header}\]\n(?:[^\[\n].*\n|\n)*", "", PARAMETERS.read_text(), flags=re.M)
    path = tmp_path / "bias.toml"
    path.write_text(text)
    return path


def refused(path, pattern):
    with pytest.raises(BiasError) as caught:
        bias.read(path)
    message = str(caught.value)
    assert "\n" not in message and message.startswith(f"{path}: ")
    assert re.search(pattern, message), message


# READING

def test_committed_file_reads():
    for name in OPTIONS:
        assert bias.read(PARAMETERS, name).option.name == name
    assert bias.read(PARAMETERS).option.name == tomllib.loads(PARAMETERS.read_text())["chosen"]


def test_missing_file_fails(tmp_path):
    refused(tmp_path / "bias.toml", "no such file")


def test_text_that_is_not_utf8_fails(tmp_path):
    path = tmp_path / "bias.toml"
    path.write_bytes(b"\xff" + PARAMETERS.read_bytes())
    refused(path, "can't decode byte 0xff")


@pytest.mark.parametrize("header, pattern", [
    (r"option\.\w+", "no option$"),
    ("startup", "no startup$"),
    ("well", "no well$"),
])
def test_missing_table_fails(tmp_path, header, pattern):
    refused(dropped(tmp_path, header), pattern)


@pytest.mark.parametrize("section, old, new, pattern", [
    # garbled
    ("startup", "[startup]", "[startup", r"Expected '\]' at the end of a table declaration \(at line \d+"),
    ("option.cgm_rppd", "ratio = 4", "ratio = = 4", r"Invalid value \(at line \d+"),
    # missing entries
    (None, 'chosen = "vt_rppd"\n', "", "no chosen$"),
    ("option.vt_rppd", 'kind = "threshold"\n', "", r"option\.vt_rppd\.kind must be one of"),
    ("option.vt_rppd", "follower = [20.0, 0.5, 4]\n", "", r"option\.vt_rppd: no follower$"),
    ("option.cgm_rppd", "ratio = 4\n", "", r"option\.cgm_rppd: no ratio$"),
    ("option.cgm_rppd", "resistor = ", "# resistor = ", r"option\.cgm_rppd: no resistor$"),
    ("startup", "kick = [0.5, 0.5, 1]\n", "", "startup: no kick$"),
    ("well", "sink = [2.0, 0.5, 1]\n", "", "well: no sink$"),
    # wrong types
    ("option.vt_rppd", "nmos = [4.0,", 'nmos = ["4.0",', r"option\.vt_rppd\.nmos must be \[total width um"),
    ("option.vt_rppd", "nmos = [4.0, 1.0, 2]", "nmos = [4.0, 1.0, 2.0]", r"option\.vt_rppd\.nmos must be"),
    ("option.vt_rppd", "follower = [20.0, 0.5, 4]", "follower = [20.0, 0.5]", r"option\.vt_rppd\.follower must be"),
    ("option.vt_rppd", "pmos = [8.0, 1.0, 4]", "pmos = [8.0, 1.0, true]", r"option\.vt_rppd\.pmos must be"),
    ("well", "diode = [40.0,", "diode = [true,", r"well\.diode must be"),
    ("startup", "kick = [0.5, 0.5, 1]", "kick = [0.5, 0.5]", r"startup\.kick must be"),
    ("startup", "sense = [0.5, 40.0]", "sense = 0.5", r"startup\.sense must be"),
    ("option.cgm_rppd", "ratio = 4", 'ratio = "4"', r"option\.cgm_rppd\.ratio must be a whole number"),
    ("option.cgm_rppd", "ratio = 4", "ratio = 4.0", r"option\.cgm_rppd\.ratio must be a whole number"),
    ("option.cgm_rppd", "ratio = 4", "ratio = true", r"option\.cgm_rppd\.ratio must be a whole number"),
    ("option.cgm_rppd", "ratio = 4", "ratio = 1", r"option\.cgm_rppd\.ratio must be a whole number of at least 2"),
    ("option.vt_rppd", 'kind = "threshold"', 'kind = "bandgap"', r"option\.vt_rppd\.kind must be one of"),
    ("option.vt_rppd", 'about = "', "about = 1 # ", r"option\.vt_rppd\.about must be a string"),
    ("option.vt_rppd", '[["rppd", 1.0, 140.0]]', '["rppd", 1.0, 140.0]', r"option\.vt_rppd\.resistor must be"),
    ("option.vt_rppd", '[["rppd", 1.0, 140.0]]', "[]", r"option\.vt_rppd\.resistor must be a list"),
    ("option.vt_rppd", '["rppd", 1.0, 140.0]', '["rppd", "1.0", 140.0]', r"option\.vt_rppd\.resistor must be"),
    ("option.vt_rppd", '["rppd", 1.0, 140.0]', '["rpoly", 1.0, 140.0]',
     r"option\.vt_rppd\.resistor: 'rpoly' is none of rppd, rsil, rhigh"),
    # unknown keys
    (None, 'chosen = "vt_rppd"\n', 'chosen = "vt_rppd"\ncolour = "red"\n', "unknown key colour$"),
    ("option.vt_rppd", "follower =", "ratio = 4\nfollower =", r"option\.vt_rppd: unknown key ratio$"),
    ("option.cgm_rppd", "ratio =", "follower = [20.0, 0.5, 4]\nratio =", r"option\.cgm_rppd: unknown key follower$"),
    ("startup", "kick =", "boost = [0.5, 0.5, 1]\nkick =", "startup: unknown key boost$"),
    ("well", "sink =", "source = [2.0, 0.5, 1]\nsink =", "well: unknown key source$"),
    # chosen naming no option
    (None, 'chosen = "vt_rppd"', 'chosen = "vt_none"', "chosen names no option 'vt_none'$"),
    (None, 'chosen = "vt_rppd"', "chosen = 3", "chosen names no option 3$"),
    # sizes the kit does not draw
    ("option.vt_rppd", "nmos = [4.0, 1.0, 2]", "nmos = [0.28, 1.0, 2]",
     r"option\.vt_rppd\.nmos: the kit draws no MOS finger of 0\.14/1 um"),
    ("option.vt_rppd", "nmos = [4.0, 1.0, 2]", "nmos = [4.0, 0.12, 2]",
     r"option\.vt_rppd\.nmos: the kit draws no MOS finger of 2/0\.12 um"),
    ("option.vt_rppd", "nmos = [4.0, 1.0, 2]", "nmos = [4.0, 1.0, 0]", r"option\.vt_rppd\.nmos: the kit draws no"),
    ("option.cgm_rppd", "pmos = [8.0, 1.0, 4]", "pmos = [0.56, 1.0, 4]", r"option\.cgm_rppd\.pmos: the kit draws no"),
    ("well", "mirror = [10.0, 0.5, 1]", "mirror = [10.0, 0.125, 1]", r"well\.mirror: the kit draws no"),
    ("option.vt_rppd", '["rppd", 1.0, 140.0]', '["rppd", 0.49, 140.0]',
     r"option\.vt_rppd\.resistor: the kit draws no rppd of 0\.49/140 um"),
    ("option.vt_rppd", '["rppd", 1.0, 140.0]', '["rppd", 1.0, 0.49]',
     r"option\.vt_rppd\.resistor: the kit draws no rppd of 1/0\.49 um"),
    ("option.vt_rppd", '["rppd", 1.0, 140.0]', '["rhigh", 0.5, 0.95]',
     r"option\.vt_rppd\.resistor: the kit draws no rhigh of 0\.5/0\.95 um"),
    ("option.cgm_rsil", '["rsil", 0.5, 536.0]', '["rsil", 0.45, 536.0]',
     r"option\.cgm_rsil\.resistor: the kit draws no rsil of 0\.45/536 um"),
    ("startup", "sense = [0.5, 40.0]", "sense = [0.45, 40.0]", r"startup\.sense: the kit draws no rppd of 0\.45/40"),
    ("startup", "sense = [0.5, 40.0]", 'sense = ["rppd", 0.5, 40.0]', r"startup\.sense must be the rppd bar's \[width"),
    # Just past the kit's largest sizes
    ("startup", "pullup = [0.3, 10.0, 1]", "pullup = [0.3, 10.01, 1]", r"startup\.pullup: the kit draws no MOS"),
    ("well", "diode = [40.0, 1.0, 8]", "diode = [80.2, 1.0, 8]", r"well\.diode: the kit draws no MOS"),
    ("option.vt_rppd", "nmos = [4.0, 1.0, 2]", "nmos = [202.0, 1.0, 101]", r"option\.vt_rppd\.nmos: the kit draws no MOS"),
    ("option.vt_rppd", '["rppd", 1.0, 140.0]', '["rppd", 1.0, 1000.5]',
     r"option\.vt_rppd\.resistor: the kit draws no rppd of 1/1000\.5 um \(at most 1000 um\)"),
])
def test_faulty_entry_fails_naming_it(tmp_path, section, old, new, pattern):
    refused(edited(tmp_path, (section, old, new)), pattern)


def test_smallest_sizes_read(tmp_path):
    # Exactly the kit's least MOS finger and resistor bars, which must pass
    least = '["rppd", 0.5, 0.5], ["rsil", 0.5, 0.5], ["rhigh", 0.5, 0.96]'
    path = edited(tmp_path, ("option.vt_rppd", "nmos = [4.0, 1.0, 2]", "nmos = [0.3, 0.13, 2]"),
                  ("option.vt_rppd", '["rppd", 1.0, 140.0]', least))
    option = bias.read(path).option
    assert option.nmos == schematic.Device(0.3, 0.13, 2)
    assert [(part.kind, part.w, part.l) for part in option.resistor] == [
        ("rppd", 0.5, 0.5), ("rsil", 0.5, 0.5), ("rhigh", 0.5, 0.96)]


def test_largest_sizes_read(tmp_path):
    path = edited(tmp_path, ("option.vt_rppd", "nmos = [4.0, 1.0, 2]", "nmos = [1000.0, 10.0, 100]"),
                  ("option.vt_rppd", '["rppd", 1.0, 140.0]', '["rppd", 1000.0, 1000.0]'))
    option = bias.read(path).option
    assert option.nmos == schematic.Device(1000.0, 10.0, 100)


def test_largest_sizes_are_the_kits(kit):
    for device in ("nmos", "pmos"):
        assert (bias.MOS_W_MAX, bias.MOS_L_MAX) == (kit.rule(f"{device}_maxW"), kit.rule(f"{device}_maxL"))
        assert bias.MOS_FINGERS_MAX == kit.rule(f"{device}_maxNG")
    for kind in bias.RESISTORS:
        assert bias.RESISTOR_MAX == kit.rule(f"{kind}_maxL") == kit.rule(f"{kind}_maxW")


def test_smallest_sizes_are_the_kits(kit):
    # The PCells' least sizes, none under the DRC deck's. The rhigh PCell's 0.96 um length binds over Rhi.f.
    for device in ("nmos", "pmos"):
        assert (bias.MOS_W_MIN, bias.MOS_L_MIN) == (kit.rule(f"{device}_minW"), kit.rule(f"{device}_minL"))
    assert bias.MOS_W_MIN >= kit.drc_rule("Act_a")
    assert bias.MOS_L_MIN >= max(kit.drc_rule("Gat_a1"), kit.drc_rule("Gat_a2"))
    drc = {"rppd": ("Rppd_a", "Rppd_e"), "rsil": ("Rsil_a", "Rsil_f"), "rhigh": ("Rhi_a", "Rhi_f")}
    assert set(bias.RESISTOR_MIN) == set(drc)
    for kind, (width, length) in drc.items():
        w_min, l_min = bias.RESISTOR_MIN[kind]
        assert (w_min, l_min) == (kit.rule(f"{kind}_minW"), kit.rule(f"{kind}_minL"))
        assert w_min >= kit.drc_rule(width) and l_min >= kit.drc_rule(length)


# NETLIST

def instances(text):
    """Each element line of a subckt by name, as (nodes, model, {parameter: value})."""
    found = {}
    for line in text.splitlines()[1:-1]:
        words = line.split()
        plain = [word for word in words if "=" not in word]
        found[plain[0]] = (plain[1:-1], plain[-1], dict(word.split("=") for word in words if "=" in word))
    return found


def sized(parameters, device):
    return " ".join(f"{key}={value}" for key, value in parameters.items()) == device.spice()


def bar_size(parameters):
    return float(parameters["w"].rstrip("u")), float(parameters["l"].rstrip("u"))


@pytest.mark.parametrize("outputs", [1, 3])
@pytest.mark.parametrize("name", sorted(OPTIONS))
def test_netlist(name, outputs):
    generator = bias.read(PARAMETERS, name)
    option, startup = generator.option, generator.startup
    text = generator.subckt("bias", outputs)
    lines = text.splitlines()
    assert lines[0].split() == [".subckt", "bias", *(f"IB{k}" for k in range(outputs)), "WELL", "VDD", "VSS"]
    assert lines[-1] == ".ends bias"

    # kit devices only, none multiplied
    for line in lines[1:-1]:
        assert line[0] == "X", line
        assert not re.search(r"\bm\s*=", line, re.I), line
    parts = instances(text)
    mos = {key: part for key, part in parts.items() if part[1] in (NMOS, PMOS)}
    bars = {key: part for key, part in parts.items() if part[1] in bias.RESISTORS}
    assert len(mos) + len(bars) == len(parts)

    # one PMOS copy per output from each core, on the core's PMOS diode
    cores = 2 if option.kind == "sum" else 1
    mirror = {nodes[1] for nodes, model, parameters in mos.values()
              if model == PMOS and nodes[0] == nodes[1] and nodes[2:] == ["VDD", "VDD"] and sized(parameters, option.pmos)}
    assert len(mirror) == cores
    for k in range(outputs):
        users = [part for part in parts.values() if f"IB{k}" in part[0]]
        assert len(users) == cores and {part[0][1] for part in users} == mirror
        for nodes, model, parameters in users:
            assert model == PMOS and nodes[0] == f"IB{k}" and nodes[2:] == ["VDD", "VDD"]
            assert sized(parameters, option.pmos)

    # each reference resistor: its segments in order from its top to VSS, each inner node on two bars only
    chain = {key: part for key, part in bars.items() if "SUS" not in part[0]}
    tops = [("RREF", option.resistor)] + ([("RREFC", option.ctat_resistor)] if option.kind == "sum" else [])
    for node, segments in tops:
        for segment in segments:
            [(nodes, model, parameters)] = [part for part in chain.values() if part[0][0] == node]
            assert (model, bar_size(parameters), nodes[2]) == (segment.kind, (segment.w, segment.l), "VSS")
            node = nodes[1]
            if node != "VSS":
                users = [key for key, part in parts.items() if node in part[0]]
                assert len(users) == 2 and set(users) <= set(chain)
        assert node == "VSS"
    assert len(chain) == sum(len(segments) for _, segments in tops)

    # reference core on RREF, and the threshold core of a sum on RREFC
    if option.kind == "sum":
        [(nodes, _, parameters)] = [part for part in mos.values() if part[1] == NMOS and part[0][1:3] == ["RREFC", "VSS"]]
        assert sized(parameters, option.ctat_nmos)
    if option.kind in ("constant_gm", "sum"):
        [(nodes, _, parameters)] = [part for part in mos.values() if part[1] == NMOS and part[0][2] == "RREF"]
        wide = schematic.Device(option.nmos.w * option.ratio, option.nmos.l, option.nmos.fingers * option.ratio)
        assert sized(parameters, wide)
        [diode] = [part for part in mos.values() if part[0] == [nodes[1], nodes[1], "VSS", "VSS"]]
        assert sized(diode[2], option.nmos)
    else:
        [(nodes, _, parameters)] = [part for part in mos.values() if part[1] == NMOS and part[0][1:3] == ["RREF", "VSS"]]
        assert sized(parameters, option.nmos)
        [follower] = [part for part in mos.values() if part[0][1:3] == [nodes[0], "RREF"]]
        assert sized(follower[2], option.follower)

    # start-up sense bar from VDD to SUS, the pull-up's source
    [(nodes, model, parameters)] = [part for part in bars.values() if "SUS" in part[0]]
    assert (nodes, model, bar_size(parameters)) == (["VDD", "SUS", "VSS"], "rppd", (startup.sense.w, startup.sense.l))
    [pullup] = [part for part in mos.values() if "SUS" in part[0]]
    assert pullup[1] == PMOS and pullup[0][2] == "SUS" and sized(pullup[2], startup.pullup)


# HAND CALCULATION OF THE REFERENCE CURRENT

@pytest.fixture(scope="module")
def references(tmp_path_factory):
    """By kind: the reference option, its resistor chain in ohm at typical from one DC run of the bars alone, and
    the current into one IB output in A that bias.operating gives at typical."""
    folder = tmp_path_factory.mktemp("references")
    generators = {kind: bias.read(PARAMETERS, name) for kind, name in REFERENCES.items()}
    lines = ["* reference resistors alone"]
    control = [".control", ngspice.ONE_THREAD, "op"]
    chains = [(kind, chain) for kind, generator in generators.items()
              for chain in (generator.option.resistor, generator.option.ctat_resistor) if chain]
    for k, (_, segments) in enumerate(chains):
        nodes = [f"t{k}"] + [f"m{k}_{j}" for j in range(1, len(segments))] + ["0"]
        lines.append(f"Vr{k} t{k} 0 0.2")
        lines += [f"XR{k}_{j} {nodes[j]} {nodes[j + 1]} 0 {part.kind} w={part.w}u l={part.l}u b=0"
                  for j, part in enumerate(segments)]
        control += [f"let r{k} = 0.2 / (-i(vr{k}))", f"print r{k}"]
    figures = ngspice.run("\n".join(lines + control + [".endc", ".end"]) + "\n", folder / "bars")
    ohms = {kind: [figures[f"r{k}"][0] for k, (own, _) in enumerate(chains) if own == kind] for kind in generators}
    return {kind: (generator.option, ohms[kind][0] if len(ohms[kind]) == 1 else tuple(ohms[kind]),
                   bias.operating(generator, TYPICAL, folder / kind)["iref_ua"] * 1e-6)
            for kind, generator in generators.items()}


def vgs(table, device, size, current, vds, vsb=0.0):
    """VGS, or VSG of the PMOS, of a device of size carrying current, by the table's current per width at typical.
    The table's fingers are 2 um wide; 0.5 um and 1 um lengths are on its grid."""
    return table.by_current(device, "typical", size.l, vds, vsb, current / (size.w * 1e-6))["vgs_v"]


def diode_vgs(table, device, size, current):
    voltage = 0.5
    for _ in range(6):
        voltage = vgs(table, device, size, current, voltage)
    return voltage


def threshold_current(table, option, ohms):
    """I = VGS(I) / R of nmos by iteration, its drain (GA) taken at the table's 0.6 V."""
    current = 10e-6
    for _ in range(30):
        current = vgs(table, NMOS, option.nmos, current, 0.6) / ohms
    return current


def constant_gm_current(table, option, ohms):
    """The root of VGS1(I) - VGS2(I) = I R by bisection in log I. The wide device's source sits at I R (VSB = I R)
    and its drain on the PMOS diode, VDD - VSG(I); the narrow diode's VDS is its VGS. With no root the only
    equilibrium left is the off state, so the figure is zero."""
    wide = schematic.Device(option.nmos.w * option.ratio, option.nmos.l)

    def excess(current):
        drop = current * ohms
        drain = TYPICAL.vdd - diode_vgs(table, PMOS, option.pmos, current) - drop
        return diode_vgs(table, NMOS, option.nmos, current) - vgs(table, NMOS, wide, current, drain, drop) - drop

    # The top keeps VSB within the table's bulk grid
    low, high = 0.1e-6, 0.3 / ohms
    if excess(low) <= 0 or excess(high) >= 0:
        return 0.0
    for _ in range(40):
        middle = (low * high) ** 0.5
        low, high = (middle, high) if excess(middle) > 0 else (low, middle)
    return (low * high) ** 0.5


def sum_current(table, option, ohms):
    """The constant-gm core's current over its resistor plus the threshold core's over its own."""
    ptat, ctat = ohms
    return constant_gm_current(table, option, ptat) + threshold_current(table, replace(option, nmos=option.ctat_nmos), ctat)


def hand_current(table, option, ohms):
    return {"threshold": threshold_current, "constant_gm": constant_gm_current, "sum": sum_current}[option.kind](
        table, option, ohms)


def test_both_kinds_are_checked():
    assert set(REFERENCES) == {values["kind"] for values in OPTIONS.values()}


@pytest.mark.parametrize("kind", REFERENCES)
def test_hand_calculation_agrees_with_the_simulated_reference(table, references, kind):
    option, ohms, simulated = references[kind]
    assert hand_current(table, option, ohms) == pytest.approx(simulated, rel=0.1)


@pytest.mark.parametrize("fault", ["doubled resistor", "swapped devices"])
@pytest.mark.parametrize("kind", REFERENCES)
def test_hand_calculation_tells_a_fault(table, references, kind, fault):
    option, ohms, simulated = references[kind]
    if fault == "doubled resistor":
        ohms = tuple(2 * value for value in ohms) if kind == "sum" else 2 * ohms
    elif kind in ("constant_gm", "sum"):
        option = replace(option, ratio=1 / option.ratio)
    else:
        option = replace(option, nmos=option.follower, follower=option.nmos)
    assert abs(hand_current(table, option, ohms) - simulated) > 0.1 * simulated


# OPERATING POINT READER

PRINTED = next(line.split()[1:] for line in bias.operating_deck(bias.read(PARAMETERS)).splitlines()
               if line.startswith("print"))


def faked_run(monkeypatch, figures):
    """ngspice.run replaced by one that prints figures and records what it was handed."""
    seen = {}

    def run(deck, folder, **corner):
        seen.update(corner, deck=deck)
        return {name: [value] for name, value in figures.items()}

    monkeypatch.setattr(ngspice, "run", run)
    return seen


def test_operating_reads_each_figure(monkeypatch, tmp_path):
    figures = {name: (k + 1) * 1e-6 for k, name in enumerate(PRINTED)}
    seen = faked_run(monkeypatch, figures)
    corner = cascade.CORNERS["ss_cold_low"]
    found = bias.operating(bias.read(PARAMETERS), corner, tmp_path)
    assert {key: seen[key] for key in ("process", "temp", "vdd", "res", "cap")} == {
        "process": corner.process, "temp": corner.temp, "vdd": corner.vdd, "res": corner.res, "cap": corner.cap}
    assert found == pytest.approx({"iref_ua": figures["iref"] * 1e6, "vrref_v": figures["vrref"],
                                   "vwell_v": figures["vwell"], "rsense_ohm": figures["rsense"],
                                   "branch_ua": figures["ibranch"] * 1e6, "idd_ua": figures["idd"] * 1e6})


@pytest.mark.parametrize("missing", PRINTED)
def test_operating_fails_naming_a_figure_the_run_did_not_print(monkeypatch, tmp_path, missing):
    faked_run(monkeypatch, {name: 1e-6 for name in PRINTED if name != missing})
    with pytest.raises(ngspice.SimulationError, match=rf"\b{missing}\b"):
        bias.operating(bias.read(PARAMETERS), TYPICAL, tmp_path)
