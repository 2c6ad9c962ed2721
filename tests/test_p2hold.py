import re

import pytest

from conftest import ROOT

# zero-volt probe sources that break a loop in the p2-held testbench; each joins two nets of the stage
PROBES = re.compile(r"^v(main|bn|bp)[pn]$")
# the testbench's ground and the top level's vss are the same net
GROUND = {"vss": "0"}


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def block_instances(lines):
    """Subcircuit instances as name -> (cell, nets), parameters left out."""
    instances = {}
    for line in lines:
        fields = line.lower().split()
        if not fields[0].startswith("x"):
            continue
        positional = [field for field in fields[1:] if "=" not in field]
        if len(positional) < 2:
            raise ValueError(f"instance without nets or cell: {line!r}")
        instances[fields[0]] = (positional[-1], positional[:-1])
    return instances


def top_level(text, name="kirb"):
    lines = logical_lines(text)
    starts = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise ValueError(f"subcircuit {name} defined {len(starts)} times")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            return block_instances(body)
        body.append(line)
    raise ValueError(f"subcircuit {name} has no .ends")


def bench_nets(text):
    """Instances of the testbench with every probe source's two nets joined into one."""
    lines = logical_lines(text)
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            net = parent[net]
        return net

    for line in lines:
        fields = line.lower().split()
        if PROBES.match(fields[0]):
            parent[find(fields[2])] = find(fields[1])
    instances = block_instances(lines)
    return {name: (cell, [find(net) for net in nets]) for name, (cell, nets) in instances.items()}, find


def differences(top_text, bench_text):
    """Every block whose wiring in the testbench differs from the top level's, probes aside."""
    top = top_level(top_text)
    bench, find = bench_nets(bench_text)
    found = []
    for name in sorted(set(top) | set(bench)):
        if name not in bench:
            found.append(f"{name} missing from the testbench")
            continue
        if name not in top:
            found.append(f"{name} is not in the top level")
            continue
        (top_cell, top_nets), (bench_cell, nets) = top[name], bench[name]
        if top_cell != bench_cell:
            found.append(f"{name} is {bench_cell} in the testbench, {top_cell} in the top level")
            continue
        expected = [find(GROUND.get(net, net)) for net in top_nets]
        if expected != nets:
            pairs = [f"{i}: {a} -> {b}" for i, (a, b) in enumerate(zip(expected, nets)) if a != b]
            found.append(f"{name} wired differently ({', '.join(pairs) or 'node count'})")
    return found


@pytest.fixture
def sources():
    return (ROOT / "spice" / "kirb.spice").read_text(), (ROOT / "benches" / "p2hold.cir").read_text()


def test_p2hold_wired_as_top_level(sources):
    assert differences(*sources) == []


def test_swapped_nets_are_found(sources):
    top, bench = sources
    swapped = bench.replace("xcmfb voutp voutn cmc", "xcmfb voutn voutp cmc")
    assert swapped != bench
    found = differences(top, swapped)
    assert len(found) == 1 and found[0].startswith("xcmfb wired differently (0: ")


def test_probe_in_the_wrong_loop_is_found(sources):
    top, bench = sources
    moved = bench.replace("vbnp bnp gnp", "vbnp bnp gnn")
    assert moved != bench
    assert differences(top, moved) != []


def test_missing_block_is_found(sources):
    top, bench = sources
    dropped = "\n".join(line for line in bench.splitlines() if not line.startswith("xdac"))
    assert differences(top, dropped) == ["xdac missing from the testbench"]


def test_garbled_top_level_fails():
    with pytest.raises(ValueError):
        top_level(".subckt kirb a b\nxone a b cell\n")
