import math
from itertools import combinations

from porvane.checks.fingers import read_fingers


def groups(found, rails):
    """Fingers of each matched group, keyed by the group's non-rail diffusion nets.

    A finger with a rail gate is a dummy, and one with rails alone beside it carries no matched current; neither joins a group."""
    grouped = {}
    for finger in found:
        if finger.gate in rails:
            continue
        nets = tuple(sorted({net or "unconnected" for net in finger.sides if net not in rails}))
        if nets:
            grouped.setdefault("+".join(nets), []).append(finger)
    return grouped


def weighted_centre(members):
    area = sum(finger.area for finger in members)
    return (sum(finger.centre[0] * finger.area for finger in members) / area,
            sum(finger.centre[1] * finger.area for finger in members) / area)


def centroid(path, cell_name, kit, rails, tolerance_nm=None):
    """Findings on a cell's matched groups: every two gate-area centroids within the tolerance (one grid step unless given)."""
    tolerance = kit.grid_nm if tolerance_nm is None else tolerance_nm
    reading = read_fingers(path, cell_name, kit)
    findings = reading.label_findings(cell_name)
    grouped = groups(reading.fingers, rails)
    if len(grouped) < 2:
        names = ", ".join(grouped) or "none"
        return findings + [f"{cell_name}: fewer than two matched groups ({names})"]
    centres = {name: weighted_centre(members) for name, members in sorted(grouped.items())}
    for (first, a), (second, b) in combinations(centres.items(), 2):
        distance = round(math.dist(a, b), 3)
        if distance > tolerance:
            findings.append(f"{cell_name}: centroids of {first} and {second} are {distance:g} nm apart, over {tolerance:g} nm")
    return findings
