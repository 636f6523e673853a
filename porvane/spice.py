from dataclasses import dataclass, field


class SpiceError(Exception):
    pass


KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}


def value(number):
    """A length in um written as SPICE text, exactly on the nanometre."""
    nanometres = int(round(number * 1000))
    return f"{nanometres / 1000:g}u"


@dataclass
class Instance:
    name: str
    nodes: tuple
    master: str
    params: dict = field(default_factory=dict)

    def line(self):
        text = " ".join([self.name, *self.nodes, self.master])
        if self.params:
            text += " " + " ".join(f"{key}={val}" for key, val in self.params.items())
        return text


@dataclass
class Subckt:
    name: str
    ports: tuple
    instances: list = field(default_factory=list)
    extent: tuple = ()  # nm, width and height of the cell's layout as its generator estimated them before drawing
    taps: tuple = ()  # nets that the cell ties to the substrate through taps of its own, outside any device

    def device(self, name, nodes, model, **params):
        if model not in KIT_DEVICES:
            raise SpiceError(f"{name}: {model} is not a kit device")
        self.instances.append(Instance("X" + name, tuple(nodes), model, params))

    def child(self, name, nodes, subckt):
        """One instance of our own subcircuit; repeat it rather than give it m=."""
        if len(nodes) != len(subckt.ports):
            raise SpiceError(f"{name}: {len(nodes)} nodes for the {len(subckt.ports)} ports of {subckt.name}")
        self.instances.append(Instance("X" + name, tuple(nodes), subckt.name))

    def text(self):
        names = [instance.name for instance in self.instances]
        if len(set(names)) != len(names):
            raise SpiceError(f"{self.name}: instance names repeat")
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [instance.line() for instance in self.instances]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"
