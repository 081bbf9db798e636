from mocra.readers.layout import ReaderError, unit_words
from mocra.readers.trace import traced, undecided


# UNIT COUNT
def check_count(layout, place):
    name = layout.name
    trace = traced(layout, place)
    reason = undecided(trace)
    if reason:
        raise ReaderError(f"{name}: {reason}")
    failures = []
    for position, (group, asked) in enumerate(place.groups.items()):
        if group in trace.chains:
            chain, note = trace.chains[group]
            found = len(chain)
        else:
            found, note = sum(1 for unit in trace.units if unit.group == group), ""
        if found != asked or note:
            failures.append((abs(found - asked), bool(note), -position, group, found, asked, note))
    if failures:
        _, _, _, group, found, asked, note = max(failures)
        along = " along its chain" if group in trace.chains else ""
        tail = f", and {note}" if note else ""
        raise ReaderError(f"{name} has {unit_words(found)} of group {group}{along}, {asked} requested{tail}")
    if len(trace.dummies) != place.dummy_count:
        rings = f"ring{'s' if place.dummies > 1 else ''} of {place.dummy_leaf}"
        requested = f"{place.dummy_count} requested in {place.dummies} {rings}" if place.dummies else "none requested"
        raise ReaderError(f"{name} has {len(trace.dummies)} dummy units, {requested}")
    if trace.dummy_fault:
        raise ReaderError(f"{name} {trace.dummy_fault}")
    counts = " and ".join(f"{group} {count}" for group, count in place.groups.items())
    how = {"series": "along series chains", "parallel": "between their nets"}.get(place.connect, "by their nets")
    if place.paired and len(place.groups) > 1:
        how = "by mirroring"
    dummies = f"{len(trace.dummies)} dummies left out" if trace.dummies else "no dummies"
    return f"{name} has the units requested, {counts}, counted {how}, {dummies}"
