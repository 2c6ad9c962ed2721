import argparse
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
GEOMETRY = ("ad", "pd", "as", "ps")


class NetlistError(ValueError):
    pass


def _parameters(fields, line):
    parameters = OrderedDict()
    for field in fields:
        name, equals, value = field.partition("=")
        if not equals or not value:
            raise NetlistError(f"not a parameter: {field!r} in {line!r}")
        parameters[name.lower()] = value
    return parameters


def _number(text, line):
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"not a number: {text!r} in {line!r}") from None


def merge_parallel(lines):
    """Join the fingers of each transistor into one instance with m and mult.

    Fingers join when model, gate, bulk, w, l and the pair of source/drain
    nets agree. A finger drawn with source and drain the other way round has its
    areas and perimeters swapped first. The joined instance carries the mean
    areas and perimeters, so m restores their totals, and mult = m gives the
    kit's mismatch the total gate area.
    """
    groups = OrderedDict()
    merged = []
    for line in lines:
        fields = line.split()
        if not fields or not fields[0][0] in "xX" or len(fields) < 6 or not MOS.match(fields[5]):
            merged.append(line.rstrip("\n"))
            continue

        name, drain, gate, source, bulk, model = fields[:6]
        parameters = _parameters(fields[6:], line)
        if "m" in parameters or "mult" in parameters or "nf" in parameters:
            raise NetlistError(f"already multiplied: {line!r}")
        for key in ("w", "l") + GEOMETRY:
            if key not in parameters:
                raise NetlistError(f"no {key} in {line!r}")
        if drain > source:
            drain, source = source, drain
            parameters["ad"], parameters["as"] = parameters["as"], parameters["ad"]
            parameters["pd"], parameters["ps"] = parameters["ps"], parameters["pd"]

        key = (model, gate, bulk, drain, source, parameters["w"], parameters["l"])
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "sums": dict.fromkeys(GEOMETRY, 0.0)}
            merged.append(key)
        group = groups[key]
        group["count"] += 1
        for part in GEOMETRY:
            group["sums"][part] += _number(parameters[part], line)

    out = []
    for entry in merged:
        if isinstance(entry, str):
            out.append(entry)
            continue
        model, gate, bulk, drain, source, width, length = entry
        group = groups[entry]
        count = group["count"]
        geometry = " ".join(f"{part}={group['sums'][part] / count:.6g}" for part in GEOMETRY)
        out.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} {geometry} "
                   f"w={width} l={length} m={count} mult={count}")
    return out


def subckt_body(lines, subckt):
    """Each line with its fields and where it stands: "body" inside subckt, "ends" at its end, else "".

    Refuses a netlist without subckt.
    """
    inside = False
    found = False
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        place = ""
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == subckt
            found = found or inside
        elif keyword == ".ends" and inside:
            inside = False
            place = "ends"
        elif inside:
            place = "body"
        yield line, fields, place
    if not found:
        raise NetlistError(f"no subcircuit {subckt}")


def break_at_gates(lines, subckt, net, probe):
    """Insert a Tian probe into subckt where net drives transistor gates.

    Every transistor whose gate is on net, and whose drain and source are not, has its gate moved to
    net_gate, so a diode on net stays on the driven side. The probe is a voltage source named
    probe from net to net_gate and a current source iprobe into net, both zero until a run drives them.
    """
    out = []
    moved = 0
    for line, fields, place in subckt_body(lines, subckt):
        if place == "ends":
            out.append(f"v{probe} {net} {net}_gate dc 0 ac 0")
            out.append(f"i{probe} 0 {net} dc 0 ac 0")
        elif place == "body" and fields[0].lower().startswith("x") and len(fields) >= 6 and MOS.match(fields[5]):
            drain, gate, source = fields[1:4]
            if gate == net and net not in (drain, source):
                fields[2] = f"{net}_gate"
                line = " ".join(fields)
                moved += 1
        out.append(line)
    if not moved:
        raise NetlistError(f"no transistor gate on {net} in {subckt} apart from diodes")
    return out


def drop_couplings(lines, subckt, pairs):
    """Remove from subckt every capacitor that joins one of the net pairs, and return the lines and the farads removed.

    Magic's extraction counts the met4 over a MIM unit's top plate as overlap to the met3 bottom plate, which the top
    plate shields in silicon, so a sampling unit's extracted plate-to-plate wiring is dropped to bound the kT/C term
    from above.
    """
    wanted = {frozenset(pair) for pair in pairs}
    out = []
    removed = 0.0
    for line, fields, place in subckt_body(lines, subckt):
        if place == "body" and fields[0].lower().startswith("c") and len(fields) >= 4 \
                and frozenset(fields[1:3]) in wanted:
            removed += _number(fields[3], line)
            continue
        out.append(line)
    return out, removed


def main(argv=None):
    parser = argparse.ArgumentParser(description="join parallel transistor fingers of an extracted netlist")
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    with open(args.source) as stream:
        lines = stream.read().splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not read")
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError(f"no subcircuit in {args.source}")
    with open(args.target, "w") as stream:
        stream.write("\n".join(merge_parallel(lines)) + "\n")


if __name__ == "__main__":
    sys.exit(main())
