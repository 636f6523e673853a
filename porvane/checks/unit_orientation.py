from collections import Counter

from porvane.checks.bars import read_bars


def unit_orientation(path, cell_name, kit):
    """Findings on the resistor bars of a cell: every body runs in one direction.

    A bar that runs against the majority fails; with no majority, every bar does."""
    bars = read_bars(path, cell_name, kit).bars
    findings = []
    for bar in bars:
        if bar.direction is None:
            findings.append(f"{cell_name}: bar at {bar.place}: its {len(bar.ends)} heads give it no one direction")
    counts = Counter(bar.direction for bar in bars if bar.direction is not None)
    if len(counts) < 2:
        return findings
    most = max(counts.values())
    leading = [direction for direction, count in counts.items() if count == most]
    total = sum(counts.values())
    for bar in bars:
        if bar.direction is not None and (len(leading) > 1 or bar.direction not in leading):
            findings.append(f"{cell_name}: bar at {bar.place} runs {bar.direction}, one of {counts[bar.direction]} of {total} bars")
    return findings
