import sys
from pathlib import Path

PARAMETERS = ("ad", "pd", "as", "ps", "w", "l")


class NetlistError(ValueError):
    pass


def device(line, number):
    words = line.split()
    if len(words) != 6 + len(PARAMETERS):
        raise NetlistError(f"line {number}: a transistor needs four nets, a model and {', '.join(PARAMETERS)}: {line}")
    name, drain, gate, source, body, model = words[:6]
    values = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or key not in PARAMETERS or key in values:
            raise NetlistError(f"line {number}: unexpected parameter {word!r}")
        try:
            values[key] = float(value)
        except ValueError:
            raise NetlistError(f"line {number}: {key} is not a number: {value!r}") from None
    # drain and source are interchangeable, so each device is kept with its nets in one order
    if source < drain:
        drain, source = source, drain
        values["ad"], values["as"] = values["as"], values["ad"]
        values["pd"], values["ps"] = values["ps"], values["pd"]
    return name, (drain, gate, source, body, model, values["w"], values["l"]), values


def merge(text):
    """Magic's extracted netlist with every set of parallel transistors of one size as one
    instance with mult and m, so that ngspice evaluates it once. The junction areas and
    perimeters of the set are shared out over its devices, and the kit's mismatch takes the
    set's whole width from mult, as in the schematic."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    groups = {}
    for number, line in enumerate(lines, 1):
        if line[:1] in ("X", "x"):
            name, key, values = device(line, number)
            if key not in groups:
                groups[key] = {"name": name, "count": 0, **{parameter: 0.0 for parameter in PARAMETERS[:4]}}
            group = groups[key]
            group["count"] += 1
            for parameter in PARAMETERS[:4]:
                group[parameter] += values[parameter]
            # the set stands where its first device stood
            lines[number - 1] = key if group["count"] == 1 else None
    merged = []
    for line in lines:
        if line is None:
            continue
        if isinstance(line, tuple):
            group = groups[line]
            drain, gate, source, body, model, width, length = line
            count = group["count"]
            shares = " ".join(f"{parameter}={group[parameter] / count:.6g}" for parameter in PARAMETERS[:4])
            merged.append(f"{group['name']} {drain} {gate} {source} {body} {model} {shares} "
                          f"w={width:.6g} l={length:.6g} mult={count} m={count}")
        else:
            merged.append(line)
    return "\n".join(merged) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_parallel.py EXTRACTED MERGED")
    source, target = (Path(argument) for argument in sys.argv[1:])
    text = merge(source.read_text())
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
