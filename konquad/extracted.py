"""Merge the parallel fingers of an extracted netlist into one device each, with m, for simulation."""

import re
from collections import defaultdict

JUNCTIONS = ("ad", "as", "pd", "ps")
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise NetlistError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SPICE_SCALE.get(match[2] or "", 1.0)


def logical_lines(text):
    """Lines with their '+' continuations joined, comments and blank lines kept apart."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines or lines[-1].startswith("*"):
                raise NetlistError(f"a continuation with nothing to continue: {line!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_transistor(line, models):
    """(name, drain, gate, source, bulk, model, {parameter: text}) for a transistor line, else None."""
    words = line.split()
    if not words or words[0][0] not in "Xx":
        return None
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) != 5 or positional[-1] not in models:
        return None
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
    missing = [key for key in ("w", "l") if key not in parameters]
    if missing:
        raise NetlistError(f"transistor without {missing[0]}: {line!r}")
    for key in ("w", "l", "m", *JUNCTIONS):
        if key in parameters:
            number(parameters[key])
    return (words[0], *positional, parameters)


def merge_parallel(text, models=("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")):
    """Join transistors of one model and size whose gate, bulk and pair of channel nets are the same. Each
    joined device carries m, the count, and the mean of its fingers' junction areas and perimeters on each
    of its two channel nets, so that the totals on every net are kept. Other lines pass unchanged."""
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("the netlist holds no .subckt")

    groups, order, kept = defaultdict(list), [], []
    for index, line in enumerate(lines):
        found = parse_transistor(line, models)
        if found is None:
            kept.append((index, line))
            continue
        name, drain, gate, source, bulk, model, parameters = found
        rest = tuple(sorted((key, value) for key, value in parameters.items() if key not in JUNCTIONS + ("m",)))
        key = (model, gate, bulk, frozenset((drain, source)), rest)
        if key not in groups:
            order.append((index, key))
        groups[key].append((name, drain, source, parameters))

    merged = {}
    for index, key in order:
        members = groups[key]
        name, drain, source, parameters = members[0]
        count = sum(number(member[3].get("m", "1")) for member in members)
        totals = {(net, side): 0.0 for net in (drain, source) for side in ("a", "p")}
        for _, member_drain, member_source, member in members:
            for net, area, perimeter in ((member_drain, "ad", "pd"), (member_source, "as", "ps")):
                weight = number(member.get("m", "1"))
                totals[net, "a"] += weight * number(member.get(area, "0"))
                totals[net, "p"] += weight * number(member.get(perimeter, "0"))
        values = {key_: value for key_, value in parameters.items() if key_ not in JUNCTIONS + ("m",)}
        junctions = {"ad": totals[drain, "a"] / count, "pd": totals[drain, "p"] / count}
        if source != drain:
            junctions |= {"as": totals[source, "a"] / count, "ps": totals[source, "p"] / count}
        else:
            junctions = {"ad": junctions["ad"] / 2, "pd": junctions["pd"] / 2, "as": junctions["ad"] / 2,
                         "ps": junctions["pd"] / 2}
        words = [name, drain, key[1], source, key[2], key[0]]
        if any(key_ in member[3] for member in members for key_ in JUNCTIONS):
            words += [f"{key_}={value:.6g}" for key_, value in junctions.items()]
        words += [f"{key_}={value}" for key_, value in values.items()]
        words.append(f"m={count:g}")
        merged[index] = " ".join(words)

    result = sorted(kept + list(merged.items()))
    return "\n".join(line for _, line in result) + "\n"
