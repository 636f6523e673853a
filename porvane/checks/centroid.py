import math
from itertools import combinations

from porvane.checks.caps import read_caps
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


def cap_groups(found, rails):
    """MIM units of each matched group, keyed by the nets of their top and bottom plates; a unit with a plate on a rail is a dummy."""
    grouped = {}
    for cap in found:
        names = (cap.top[0], cap.bottom[0])
        if not any(name in rails for name in names):
            grouped.setdefault("/".join(name or "unconnected" for name in names), []).append(cap)
    return grouped


def weighted_centre(members):
    area = sum(member.area for member in members)
    return (sum(member.centre[0] * member.area for member in members) / area,
            sum(member.centre[1] * member.area for member in members) / area)


def spread(cell_name, grouped, tolerance):
    """Findings on matched groups: fewer than two, or two whose weighted centroids lie further apart than the tolerance."""
    if len(grouped) < 2:
        names = ", ".join(grouped) or "none"
        return [f"{cell_name}: fewer than two matched groups ({names})"]
    centres = {name: weighted_centre(members) for name, members in sorted(grouped.items())}
    findings = []
    for (first, a), (second, b) in combinations(centres.items(), 2):
        distance = round(math.dist(a, b), 3)
        if distance > tolerance:
            findings.append(f"{cell_name}: centroids of {first} and {second} are {distance:g} nm apart, over {tolerance:g} nm")
    return findings


def centroid(path, cell_name, kit, rails, tolerance_nm=None):
    """Findings on a cell's matched groups: every two gate-area centroids within the tolerance (one grid step unless given)."""
    tolerance = kit.grid_nm if tolerance_nm is None else tolerance_nm
    reading = read_fingers(path, cell_name, kit)
    return reading.label_findings(cell_name) + spread(cell_name, groups(reading.fingers, rails), tolerance)


def caps_centroid(path, cell_name, kit, rails, tolerance_nm=None):
    """Findings on a capacitor array's matched groups: every two MIM-area centroids within the tolerance (one grid step unless given)."""
    tolerance = kit.grid_nm if tolerance_nm is None else tolerance_nm
    reading = read_caps(path, cell_name, kit)
    return reading.label_findings(cell_name) + spread(cell_name, cap_groups(reading.caps, rails), tolerance)
