import pytest

from kirb import deck

CIRCUIT = "v1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n"
CONTROL = ".control\nop\nprint v(b)\n.endc\n"


@pytest.fixture
def sign_off(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return tmp_path


@pytest.mark.parametrize("sparse", [False, True])
def test_deck_holds_title_includes_body_and_end(sign_off, sparse):
    lines = open(deck.write(sign_off, "d", "a divider", CIRCUIT, CONTROL, sparse)).read().splitlines()
    assert lines[0] == "a divider"
    assert lines[1].endswith("header.spice") and lines[2].endswith("cells.spice") and lines[3].endswith("kirb.spice")
    assert (".option sparse" in lines) is sparse
    assert lines[-1] == ".end"
    assert lines.index("r1 a b 1k") < lines.index(".control")


def test_run_returns_the_log(sign_off):
    log = deck.run(sign_off, "d", "a divider", CIRCUIT, CONTROL)
    assert "7.500000e-01" in open(log).read()


def test_run_fails_on_an_ngspice_error(sign_off):
    with pytest.raises(deck.DeckError, match="ngspice failed"):
        deck.run(sign_off, "d", "a divider", CIRCUIT + "x1 a b nosuchcell\n", CONTROL)


def test_deck_needs_the_sign_off_header(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(KeyError):
        deck.write(tmp_path, "d", "a divider", CIRCUIT)
