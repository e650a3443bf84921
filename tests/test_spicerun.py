"""Netlist assembly, figure parsing and the code search."""

from pathlib import Path

import pytest

import search
import spicerun


def test_figures_reads_numbers_and_skips_other_lines():
    text = "eff = 52.5\nnoise line\nvx1 = -1.5e-3\nbad = abc\n  f_khz = 450\n"
    assert spicerun.figures(text) == {"eff": 52.5, "vx1": -1.5e-3, "f_khz": 450.0}


def test_flatten_reads_includes_and_leaves_out_known_cells(tmp_path):
    (tmp_path / "cell.sp").write_text(".subckt cell a b\nr1 a b 1\n.ends cell\n")
    (tmp_path / "top.sp").write_text(
        "* top\n.include cell.sp\n.subckt wrap a b\nx1 a b cell\n.ends wrap\n.subckt cell a b\nr9 a b 9\n.ends\nr2 a 0 $ROOT\n")
    kept = spicerun.flatten(tmp_path / "top.sp", known=frozenset({"cell"}))
    assert ".subckt wrap" in kept
    assert "r1 a b" not in kept and "r9 a b" not in kept
    assert str(spicerun.ROOT) in kept
    whole = spicerun.flatten(tmp_path / "top.sp")
    assert "r1 a b" in whole and "r9 a b" in whole


def test_flatten_fails_on_missing_include(tmp_path):
    (tmp_path / "top.sp").write_text("* top\n.include nowhere.sp\n")
    with pytest.raises(spicerun.SimulationError):
        spicerun.flatten(tmp_path / "top.sp")


def test_run_fails_when_a_figure_is_missing(tmp_path):
    deck = "missing figure\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho \"present = 1\"\n.endc\n.end\n"
    assert spicerun.run(deck, tmp_path, "one", ["present"]) == {"present": 1.0}
    with pytest.raises(spicerun.SimulationError):
        spicerun.run(deck, tmp_path, "two", ["present", "absent"])


def test_run_fails_on_a_garbled_deck(tmp_path):
    with pytest.raises(spicerun.SimulationError):
        spicerun.run("garbled\nq1 a b\n.control\nop\n.endc\n.end\n", tmp_path, "bad", ["x"])


@pytest.mark.parametrize("results, expected", [
    ({9: 50.0}, 10),
    ({9: 50.0, 10: 52.0}, 11),
    ({9: 52.0, 10: 50.0}, 8),
    ({8: 49.0, 9: 52.0, 10: 50.0}, None),
    ({15: 40.0}, 14),
    ({0: 40.0, 1: 30.0}, None),
])
def test_next_code_walks_uphill_in_both_orders(results, expected):
    assert search.next_code(results) == expected


@pytest.mark.parametrize("results, expected", [
    ({9: search.WORST}, 10),
    ({9: search.WORST, 10: search.WORST}, 8),
    ({9: search.WORST, 10: 55.0}, 11),
    ({10: 55.0, 11: search.WORST, 9: 57.0}, 8),
])
def test_next_code_walks_past_a_code_without_clock(results, expected):
    assert search.next_code(results) == expected


def test_search_scores_a_code_without_clock_as_worst_and_goes_on(monkeypatch, tmp_path, capsys):
    scores = {9: None, 10: 55.0, 11: 54.0, 8: 53.0}

    def fake_evaluate(kind, code, vdd, folder):
        if scores[code] is None:
            raise spicerun.MissingFigure("no clock")
        return {"efficiency_pct": scores[code], "f_khz": 100.0 * code, "vx1_mean_v": 0.6}

    monkeypatch.setattr(search, "evaluate", fake_evaluate)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "4.0")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setitem(search.BENCHES["eff"]["start"], "tt", 9)
    assert search.main("eff") == 0
    printed = capsys.readouterr().out
    assert "efficiency_pct = 55" in printed
    assert "best_code = 10" in printed
    assert "codes without a figure 1 (9)" in printed


def test_search_fails_when_every_code_fails(monkeypatch, tmp_path):
    def fake_evaluate(kind, code, vdd, folder):
        raise spicerun.MissingFigure("no clock")

    monkeypatch.setattr(search, "evaluate", fake_evaluate)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "4.0")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(spicerun.SimulationError):
        search.main("eff")


def test_run_fails_when_the_cosimulator_is_missing(tmp_path):
    deck = ("cosimulator missing\n.model ctrl d_cosim simulation=\"ivlng\" sim_args=[\"nowhere.vvp\"]\n"
            "aad [a] [da] bridge\n.model bridge adc_bridge\na1 [da] [db] ctrl\nva a 0 0\n"
            ".control\nop\necho \"present = 1\"\n.endc\n.end\n")
    with pytest.raises(spicerun.SimulationError):
        spicerun.run(deck, tmp_path, "cosim", ["present"])


def test_deck_settings_override_the_body_defaults(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.sp", tmp_path / "cells.sp"
    header.write_text(".param vdd = 4.1\n")
    netlist.write_text(".subckt cell a\n.ends cell\n")
    body = tmp_path / "body.sp"
    body.write_text("body\n.param pattern = 0\nv1 a 0 {pattern + vdd}\nr1 a 0 1k\n"
                    ".control\nop\nlet va = v(a)\necho \"va = $&va\"\n.endc\n.end\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    deck = spicerun.signoff_deck(body, {"pattern": 2, "vdd": 3.1})
    assert spicerun.run(deck, tmp_path, "settings", ["va"])["va"] == pytest.approx(5.1)


def test_a_failed_measure_is_a_missing_figure_not_a_void_run(tmp_path):
    deck = ("failed measure\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 a 0 1k\n.control\ntran 1n 20n\n"
            "meas tran t_late when v(a)=0.5 rise=9\necho \"present = 1\"\n.endc\n.end\n")
    with pytest.raises(spicerun.MissingFigure):
        spicerun.run(deck, tmp_path, "measure", ["present", "t_late"])


def test_flatten_keeps_what_a_known_cell_file_includes(tmp_path):
    (tmp_path / "inner.sp").write_text(".subckt inner a b\nr1 a b 1\n.ends inner\n")
    (tmp_path / "cell.sp").write_text(".include inner.sp\n.subckt cell a b\nx1 a b inner\n.ends cell\n")
    (tmp_path / "top.sp").write_text("* top\n.include cell.sp\nx2 a 0 inner\n")
    kept = spicerun.flatten(tmp_path / "top.sp", known=frozenset({"cell"}))
    assert ".subckt inner" in kept
    assert ".subckt cell" not in kept


def test_signoff_deck_puts_extra_files_ahead_of_the_body(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(".temp 27\n")
    (tmp_path / "cells.spice").write_text(".subckt cell a b\nr1 a b 1\n.ends cell\n")
    (tmp_path / "options.sp").write_text(".option reltol=3e-3\n")
    (tmp_path / "body.sp").write_text("body title\nr2 a 0 1k\n.end\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    plain = spicerun.signoff_deck(tmp_path / "body.sp", {"vdd": 4.0})
    assert "reltol" not in plain
    deck = spicerun.signoff_deck(tmp_path / "body.sp", {"vdd": 4.0}, [tmp_path / "options.sp"])
    assert deck.index(".option reltol=3e-3") < deck.index("r2 a 0 1k") < deck.index(".param vdd = 4.0")
    assert "body title" not in deck and deck.rstrip().endswith(".end")
