import pytest

from corlex import loop_bench

NETLIST = """* two cells
.subckt other a b
XM1 a b 0 0 sg13_lv_nmos w=1u l=1u
.ends
.subckt amp vdda vssa in out
+ bias
XMF0 vdda dref ft vssa sg13_lv_nmos w=4u l=2u ng=1 m=1
XMD1 dref pcas prm vdda sg13_lv_pmos w=8u l=2u ng=1 m=1
XCD dref vssa cap_cmim w=90u l=90u m=1
XMT0 ft bias vssa vssa sg13_hv_nmos w=20u l=12u ng=1 m=1
XM9 out
+ out ft vssa sg13_lv_nmos w=1u l=1u
.ends
"""


def subckt_lines(text):
    return [line for line in text.splitlines() if line]


def test_gate_moves_to_a_new_port_and_the_drain_stays():
    text, moved = loop_bench.open_gate(NETLIST, "amp", "dref")
    lines = subckt_lines(text)
    assert moved == 1
    assert lines[0] == ".subckt amp_open vdda vssa in out bias dref dref_gate"
    assert "XMF0 vdda dref_gate ft vssa sg13_lv_nmos w=4u l=2u ng=1 m=1" in lines
    assert lines[2].startswith("XMD1 dref pcas prm")
    assert lines[3].startswith("XCD dref vssa")
    assert lines[-1] == ".ends amp_open"


def test_a_net_that_is_a_port_is_not_listed_twice():
    text, moved = loop_bench.open_gate(NETLIST, "amp", "out")
    lines = subckt_lines(text)
    assert moved == 1
    assert lines[0] == ".subckt amp_open vdda vssa in out bias out_gate"
    assert "XM9 out out_gate ft vssa sg13_lv_nmos w=1u l=1u" in lines


def test_only_the_named_cell_is_copied():
    text, _ = loop_bench.open_gate(NETLIST, "amp", "dref")
    assert "other" not in text
    assert "XM1 " not in text
    assert "XMT0 ft bias vssa vssa" in text


def test_thick_oxide_gate_moves_too():
    text, moved = loop_bench.open_gate(NETLIST, "amp", "bias")
    assert moved == 1
    assert "XMT0 ft bias_gate vssa vssa sg13_hv_nmos" in text


def test_missing_cell_fails():
    with pytest.raises(ValueError):
        loop_bench.open_gate(NETLIST, "integrator", "dref")


def test_net_without_a_gate_fails():
    with pytest.raises(ValueError):
        loop_bench.open_gate(NETLIST, "amp", "prm")


def test_cell_without_ends_fails():
    with pytest.raises(ValueError):
        loop_bench.open_gate(NETLIST.rsplit(".ends", 1)[0], "amp", "dref")


def test_two_definitions_fail():
    with pytest.raises(ValueError):
        loop_bench.open_gate(NETLIST + NETLIST.split("\n", 4)[4], "amp", "dref")


def run_main(tmp_path, monkeypatch, output, errors):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    (tmp_path / "header.spice").write_text("* corner\n")
    deck = tmp_path / "loop.sp"
    deck.write_text("Loop deck\nxamp vdda 0 in out bias dref dref_gate amp_open\n.end\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))

    def fake_run(name, text, folder):
        (tmp_path / name).mkdir()
        (tmp_path / name / "run.sp").write_text(text)
        (tmp_path / name / "run.err").write_text(errors)
        return output

    monkeypatch.setattr(loop_bench, "run_deck", fake_run)
    return loop_bench.main([str(deck), "amp", "dref"])


def test_main_prints_the_figures_and_includes_the_open_copy(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch, "Doing analysis at TEMP = 27\nphase_margin_deg = 64.4\n",
                    "Note: Starting dynamic gmin stepping\n") == 0
    printed = capsys.readouterr().out.splitlines()
    assert "phase_margin_deg = 64.4" in printed
    assert "gates_opened = 1" in printed
    deck = (tmp_path / "loop" / "run.sp").read_text().splitlines()
    assert deck[0] == "Loop deck"
    assert deck[3] == f".include {tmp_path / 'amp_open.spice'}"


def test_transient_operating_point_fails(tmp_path, monkeypatch):
    with pytest.raises(RuntimeError):
        run_main(tmp_path, monkeypatch, "phase_margin_deg = 64.4\n",
                 "Warning: source stepping failed\nNote: Transient op started\n")


def test_missing_figures_fail(tmp_path, monkeypatch):
    with pytest.raises(ValueError):
        run_main(tmp_path, monkeypatch, "phase_margin_deg = \n", "")
