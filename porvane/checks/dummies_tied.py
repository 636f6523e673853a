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
