import pytest

from corlex import model_bench

DECK = "Title line\n.param input_na = 2\n.include $ROOT/benches/include/sources.spice\n.end\n"


def test_compose_puts_header_and_cells_after_the_title():
    lines = model_bench.compose(DECK, "/run/header.spice", "/run/cells.spice", "/project").splitlines()
    assert lines[0] == "Title line"
    assert lines[1] == ".include /run/header.spice"
    assert lines[2] == ".include /run/cells.spice"
    assert ".include /project/benches/include/sources.spice" in lines


def test_compose_replaces_the_input_level_once():
    text = model_bench.compose(DECK, "h", "c", "/p", (model_bench.KICK_LINE, ".param input_na = 632"))
    assert ".param input_na = 632" in text
    assert model_bench.KICK_LINE not in text


def test_compose_fails_when_the_line_to_replace_is_missing():
    with pytest.raises(ValueError):
        model_bench.compose(DECK.replace("= 2", "= 3"), "h", "c", "/p",
                            (model_bench.KICK_LINE, ".param input_na = 20"))


def test_failed_run_raises(tmp_path, monkeypatch):
    class Done:
        returncode = 0

    def fake_run(command, cwd, stdout, stderr):
        stdout.write("x = 1\n")
        stderr.write("Error: no such vector\n")
        return Done()

    monkeypatch.setattr(model_bench.subprocess, "run", fake_run)
    with pytest.raises(RuntimeError):
        model_bench.run_deck("block", "deck", str(tmp_path / "block"))
