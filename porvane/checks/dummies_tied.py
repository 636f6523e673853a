from porvane.checks.bars import read_bars
from porvane.checks.caps import read_caps
from porvane.checks.fingers import read_fingers


def dummies_tied(path, cell_name, kit, rails):
    """Findings on the fingers of a cell: every label on one net, every gate named, and a dummy (gate on a rail) has a rail on both sides."""
    reading = read_fingers(path, cell_name, kit)
    findings = reading.label_findings(cell_name)
    for finger in reading.fingers:
        where = f"{cell_name}: finger at {finger.place}"
        if finger.gate is None:
            findings.append(f"{where}: floating gate")
            continue
        if finger.gate not in rails:
            continue
        for net in finger.sides:
            if net is None:
                findings.append(f"{where}: dummy diffusion unconnected")
            elif net not in rails:
                findings.append(f"{where}: dummy diffusion on {net}, not a rail")
    return findings


def bars_tied(path, cell_name, kit, rails):
    """Findings on the resistor bars of a cell: a dummy (a head on a rail) has both heads on rails, and no chain of bars floats.

    Bars joined head to head form a chain; a chain that reaches no labelled net is floating, so every bar in it fails."""
    reading = read_bars(path, cell_name, kit)
    findings = reading.label_findings(cell_name)
    parent = {}

    def root(key):
        while parent.setdefault(key, key) != key:
            key = parent[key]
        return key

    named = set()
    for index, bar in enumerate(reading.bars):
        where = f"{cell_name}: bar at {bar.place}"
        keys = [cluster if cluster is not None else ("head", index, end) for end, (_, cluster) in enumerate(bar.ends)]
        for (name, _), key in zip(bar.ends, keys):
            if name is not None:
                named.add(root(key))
        if len(keys) == 2:
            parent[root(keys[0])] = root(keys[1])
        else:
            findings.append(f"{where}: {len(bar.ends)} heads touch it, not two")
        names = [name for name, _ in bar.ends]
        if any(name in rails for name in names):
            for name in names:
                if name is None:
                    findings.append(f"{where}: dummy head unconnected")
                elif name not in rails:
                    findings.append(f"{where}: dummy head on {name}, not a rail")
    named = {root(key) for key in named}
    for index, bar in enumerate(reading.bars):
        keys = [cluster if cluster is not None else ("head", index, end) for end, (_, cluster) in enumerate(bar.ends)]
        if keys and root(keys[0]) not in named:
            findings.append(f"{cell_name}: bar at {bar.place}: floating, its chain reaches no labelled net")
    return findings


def caps_tied(path, cell_name, kit, rails):
    """Findings on the MIM units of a cell: every label on one net, every plate named, and every dummy tied.

    A unit with a plate on a rail is a dummy and must have both plates on rails; any other unit with both plates on one net is shorted."""
    reading = read_caps(path, cell_name, kit)
    findings = reading.label_findings(cell_name)
    for cap in reading.caps:
        where = f"{cell_name}: unit at {cap.place}"
        plates = {"top": cap.top, "bottom": cap.bottom}
        for side, (name, _) in plates.items():
            if name is None:
                findings.append(f"{where}: floating {side} plate")
        if any(name in rails for name, _ in plates.values()):
            for side, (name, _) in plates.items():
                if name is not None and name not in rails:
                    findings.append(f"{where}: dummy {side} plate on {name}, not a rail")
        elif cap.top[1] is not None and cap.top[1] == cap.bottom[1]:
            findings.append(f"{where}: plates shorted on {cap.top[0] or 'one unnamed net'}")
    return findings
