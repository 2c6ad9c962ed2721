import os

import pytest

from kirb.netlist import NetlistError, break_at_gates, drop_couplings, main, merge_parallel

CASES = os.path.join(os.path.dirname(__file__), "cases")


def devices(lines):
    found = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("X"):
            parameters = dict(field.split("=") for field in fields[6:] if "=" in field)
            found[tuple(fields[1:5])] = parameters
    return found


@pytest.fixture
def merged():
    with open(os.path.join(CASES, "fingers.spice")) as stream:
        return merge_parallel(stream.read().splitlines())


def test_flipped_fingers_join_with_their_totals(merged):
    pair = devices(merged)[("outp", "inp", "tail", "vdd")]
    assert pair["m"] == pair["mult"] == "3"
    assert 3 * float(pair["ad"]) == pytest.approx(0.9 + 0.9 + 0.5)
    assert 3 * float(pair["as"]) == pytest.approx(0.5 + 0.5 + 1.3)
    assert 3 * float(pair["ps"]) == pytest.approx(3.3 + 3.3 + 8.1)
    assert pair["w"] == "6.25"


def test_other_widths_and_dummies_stay_apart(merged):
    inn = sorted((line.split()[-4], line.split()[-2]) for line in merged if line.startswith("X") and " inn " in line)
    assert inn == [("w=3", "m=1"), ("w=6.25", "m=1")]
    assert devices(merged)[("tail", "tail", "tail", "tail")]["m"] == "1"


def test_everything_else_is_kept_in_order(merged):
    others = [line for line in merged if not line.startswith("X") or "cap_mim" in line]
    assert others[0].startswith("*")
    assert others[1] == ".subckt pair inp inn outp outn tail vdd vss"
    assert others[2:] == ["X6 outp outn sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8",
                          "C0 outp outn 1.2e-15", "C1 inp vss 3.4e-15", ".ends pair"]
    assert sum(line.startswith("X") for line in merged) == 5


@pytest.mark.parametrize("line, message", [
    ("X0 a b c d sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1 m=2", "multiplied"),
    ("X0 a b c d sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 l=1", "no w"),
    ("X0 a b c d sky130_fd_pr__nfet_01v8 ad=x pd=1 as=1 ps=1 w=1 l=1", "number"),
    ("X0 a b c d sky130_fd_pr__nfet_01v8 ad pd=1 as=1 ps=1 w=1 l=1", "parameter"),
])
def test_refuses(line, message):
    with pytest.raises(NetlistError, match=message):
        merge_parallel([line])


def test_refuses_continuation_lines(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(".subckt a x y\nX0 x y x y sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1\n+ ps=1 w=1 l=1\n.ends\n")
    with pytest.raises(NetlistError, match="continuation"):
        main([str(source), str(tmp_path / "out.spice")])


def cm_loop():
    with open(os.path.join(CASES, "cm_loop.spice")) as stream:
        return stream.read().splitlines()


def test_probe_moves_the_gates_and_keeps_the_diode():
    lines = break_at_gates(cm_loop(), "amp", "cmy", "tian")
    gates = {line.split()[0]: line.split()[2] for line in lines if line.startswith("X")}
    assert gates == {"X1": "cmy_gate", "X2": "cmy_gate", "X3": "cmy", "X4": "vcn", "X5": "cmy"}
    assert "C1 cmy outp 1f" in lines


def test_probe_sits_inside_its_subcircuit():
    lines = break_at_gates(cm_loop(), "amp", "cmy", "tian")
    ends = lines.index(".ends amp")
    assert lines[ends - 2:ends] == ["vtian cmy cmy_gate dc 0 ac 0", "itian 0 cmy dc 0 ac 0"]
    assert sum(line.startswith("vtian") for line in lines) == 1


@pytest.mark.parametrize("subckt, net", [("nothere", "cmy"), ("amp", "cmx")])
def test_probe_refuses_a_missing_subcircuit_or_loop(subckt, net):
    with pytest.raises(NetlistError):
        break_at_gates(cm_loop(), subckt, net, "tian")


PLATES = """.subckt kirb_sampler topp botp topn botn voutp vss
X1 topp botp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
C0 topp botp 2.3e-14
C1 botp topp 1e-15
C2 topn botn 2.4e-14
C3 topp vss 5e-14
C4 topp voutp 2.2e-14
.ends kirb_sampler
.subckt other topp botp
C9 topp botp 7e-15
.ends other""".splitlines()


def test_plate_couplings_leave_only_their_subcircuit():
    lines, removed = drop_couplings(PLATES, "kirb_sampler", [("topp", "botp"), ("topp", "voutp")])
    assert removed == pytest.approx(4.6e-14)
    assert [line.split()[0] for line in lines if line.startswith("C")] == ["C2", "C3", "C9"]
    assert "X1 topp botp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66" in lines


def test_plate_couplings_refuse_a_missing_subcircuit_or_value():
    with pytest.raises(NetlistError):
        drop_couplings(PLATES, "nothere", [("topp", "botp")])
    with pytest.raises(NetlistError):
        drop_couplings(PLATES[:2] + ["C0 topp botp 23f"] + PLATES[3:], "kirb_sampler", [("topp", "botp")])
