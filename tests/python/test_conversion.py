import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import cdc_bench as bench  # noqa: E402
import conversion  # noqa: E402


def levels_of(code, vdd=1.2):
    return [vdd if bit else 0.0 for bit in bench.bits(code, 10)]


@pytest.mark.parametrize("code", [0, 1, 2, 137, 512, 528, 1023])
def test_code_pins_read_most_significant_first(code):
    assert bench.code_from_levels(levels_of(code), 1.2) == code


def test_code_pins_not_reversed():
    levels = levels_of(1)
    assert bench.code_from_levels(levels, 1.2) == 1
    assert bench.code_from_levels(list(reversed(levels)), 1.2) == 512


def test_code_pin_between_levels_fails():
    levels = levels_of(5)
    levels[3] = 0.6
    with pytest.raises(bench.BenchError):
        bench.code_from_levels(levels, 1.2)


def test_missing_code_pin_fails():
    with pytest.raises(bench.BenchError):
        bench.code_from_levels(levels_of(5)[:9], 1.2)


def test_cbase_at_corner():
    assert bench.cbase_pf(0, 1.0, 32) == pytest.approx(5.0 * 0.99976)
    assert bench.cbase_pf(8, 1.1, 32) == pytest.approx(27.0 * 1.1 * 0.99976)
    assert bench.cbase_pf(8, 0.9, 63) == pytest.approx(27.0 * 0.9 * 1.14484)
    assert bench.cbase_pf(8, 1.0, 0) == pytest.approx(27.0 * 0.85)
    with pytest.raises(bench.BenchError):
        bench.cbase_pf(9, 1.0)
    with pytest.raises(bench.BenchError):
        bench.cbtrim_factor(64)
    with pytest.raises(bench.BenchError):
        bench.cbtrim_factor(-1)


def test_figures_known_answer():
    codes = {0: {0.5: 72, 1.0: 136, 1.5: 200}, 8: {0.5: 70, 1.0: 140, 1.5: 196}}
    figures = conversion.figures(codes)
    by_name = {}
    for name, value in figures:
        by_name.setdefault(name, []).append(value)
    assert by_name["code_1pf"] == [136, 140]
    assert by_name["code_step"] == [128, 126]
    assert by_name["min_step"] == [64, 56]
    assert by_name["s0_n0_codes"] == [8.0]


def test_min_step_picks_the_smaller_in_both_orders():
    rising_first = conversion.figures({0: {0.5: 10, 1.0: 20, 1.5: 100}})
    rising_last = conversion.figures({0: {0.5: 10, 1.0: 90, 1.5: 100}})
    assert dict(rising_first)["min_step"] == 10
    assert dict(rising_last)["min_step"] == 10


def test_non_monotonic_step_is_negative():
    figures = dict(conversion.figures({0: {0.5: 60, 1.0: 50, 1.5: 190}}))
    assert figures["min_step"] == -10


def test_parse_figures_and_garbage():
    text = "noise\ncode_1pf = 131\n x = 1e-3 \nend_us = 1.5e3\nbad line = \n"
    figures = bench.parse_figures(text)
    assert figures == {"code_1pf": 131.0, "x": 1e-3, "end_us": 1500.0}


def test_read_conversion_needs_done():
    text = "end_us = 100\nnint_peak_v = 1.25\ndone_level = 0.0\novr_level = 0\ncode_levels " + " ".join(
        str(level) for level in levels_of(9))
    with pytest.raises(bench.BenchError):
        bench.read_conversion(text, 1.2, 100.0)
    text = text.replace("done_level = 0.0", "done_level = 1.2")
    assert bench.read_conversion(text, 1.2, 100.0) == bench.Conversion(9, False, 100.0, 1.25)
    with pytest.raises(bench.BenchError):
        bench.read_conversion(text.replace("nint_peak_v = 1.25\n", ""), 1.2, 100.0)


def test_read_conversion_without_pins_fails():
    with pytest.raises(bench.BenchError):
        bench.read_conversion("end_us = 1\ndone_level = 1.2\novr_level = 0\n", 1.2, 1.0)


class FakeNgspice:
    """Stands in for ngspice's process: writes the next canned log on each start, and waiting
    returns its exit code."""

    def __init__(self, outcomes):
        self.outcomes = list(outcomes)
        self.decks = []

    def __call__(self, command, cwd, stdout, stderr):
        deck = Path(cwd) / command[-1]
        self.decks.append(deck.read_text())
        text, code = self.outcomes.pop(0)
        stdout.write(text)

        class Done:
            returncode = code

            def wait(self):
                return code

            def terminate(self):
                pass
        return Done()


def test_run_deck_retries_a_stall_with_a_smaller_step(tmp_path, monkeypatch):
    fake = FakeNgspice([("doAnalyses: TRAN:  Timestep too small; time = 1e-4\n", 1),
                        ("x_v = 2.5\n", 0)])
    monkeypatch.setattr(bench.subprocess, "Popen", fake)
    figures = bench.run_deck("title\ntran 1u 100u uic\n.end\n", tmp_path, "deck")
    assert figures == {"x_v": 2.5, "attempts": 2, "sensor_move_ff": 0.0}
    assert "tran 1u 100u" in fake.decks[0] and "tran 0.7u 100u" in fake.decks[1]


def test_run_deck_gives_up_after_its_last_step(tmp_path, monkeypatch):
    stall = ("Timestep too small\n", 1)
    monkeypatch.setattr(bench.subprocess, "Popen", FakeNgspice([stall] * len(bench.STEP_RETRIES)))
    with pytest.raises(bench.BenchError):
        bench.run_deck("title\ntran 1u 100u uic\n.end\n", tmp_path, "deck")


def test_run_deck_failure_is_not_retried(tmp_path, monkeypatch):
    fake = FakeNgspice([("Error: unknown subckt\n", 1), ("x_v = 1\n", 0)])
    monkeypatch.setattr(bench.subprocess, "Popen", fake)
    with pytest.raises(bench.BenchError):
        bench.run_deck("title\ntran 1u 100u uic\n.end\n", tmp_path, "deck")
    assert len(fake.decks) == 1


SENSOR_DECK = "title\ncsense sensor 0 6.000000p\nrsense sensor cs_pin 1k\ntran 1u 100u uic\n.end\n"
STALL = ("doAnalyses: TRAN:  Timestep too small; time = 0.000620001, timestep = 1.25e-18\n", 1)


PHASE_DECK = SENSOR_DECK.replace(".end\n", "vphi1 phi1_source 0 pulse(0 {vdd} 0.2u 5n 5n 3.795u 8u)\n"
                                  "vphi2 phi2_source 0 pulse(0 {vdd} 4.2u 5n 5n 3.795u 8u)\n"
                                  ".options method=gear reltol=1e-3\n.end\n")


def test_conversion_retry_changes_sensor_edges_and_step(tmp_path, monkeypatch):
    fake = FakeNgspice([STALL, STALL, ("x_v = 1\n", 0)])
    monkeypatch.setattr(bench.subprocess, "Popen", fake)
    figures = bench.run_deck(PHASE_DECK, tmp_path, "deck", bench.CONVERSION_RETRIES)
    assert figures == {"x_v": 1.0, "attempts": 3, "sensor_move_ff": -1.0}
    first, second, third = fake.decks
    assert "csense sensor 0 6.000000p" in first and "tran 1u 100u" in first
    assert first.count(" 5n 5n ") == 2
    assert "csense sensor 0 6.001000p" in second and "tran 1u 100u" in second
    assert second.count(" 5n 5n ") == 2
    assert "csense sensor 0 5.999000p" in third and "tran 1u 100u" in third
    assert third.count(" 5.001n 5.001n ") == 2 and " 5n 5n " not in third
    for attempt in (1, 2):
        assert "Timestep too small" in (tmp_path / "deck" / f"deck.attempt{attempt}.log").read_text()
    assert not (tmp_path / "deck" / "deck.attempt3.log").exists()


def test_conversion_retry_gives_up(tmp_path, monkeypatch):
    fake = FakeNgspice([STALL] * len(bench.CONVERSION_RETRIES))
    monkeypatch.setattr(bench.subprocess, "Popen", fake)
    with pytest.raises(bench.BenchError):
        bench.run_deck(PHASE_DECK, tmp_path, "deck", bench.CONVERSION_RETRIES)
    assert "csense sensor 0 6.000500p" in fake.decks[3] and " 4.999n 4.999n " in fake.decks[3]
    assert "tran 0.45u 100u" in fake.decks[3]
    assert "reltol=1e-4" in fake.decks[4] and "reltol=1e-3" not in fake.decks[4]
    assert "csense sensor 0 5.999500p" in fake.decks[4]
    logs = sorted((tmp_path / "deck").glob("deck.attempt*.log"))
    assert len(logs) == len(bench.CONVERSION_RETRIES)


def test_edge_change_needs_both_phase_clocks():
    with pytest.raises(bench.BenchError):
        bench.attempt_text(SENSOR_DECK, "1u", bench.Attempt("1u", edge_ns=5.001))
    one_clock = PHASE_DECK.replace("vphi2 phi2_source 0 pulse(0 {vdd} 4.2u 5n 5n", "vphi2 phi2_source 0 "
                                   "pulse(0 {vdd} 4.2u 10n 10n")
    with pytest.raises(bench.BenchError):
        bench.attempt_text(one_clock, "1u", bench.Attempt("1u", edge_ns=5.001))


def test_reltol_change_needs_an_options_line():
    with pytest.raises(bench.BenchError):
        bench.attempt_text(SENSOR_DECK, "1u", bench.Attempt("1u", reltol="1e-4"))


def test_sensor_moves_stay_below_a_seventh_of_a_code():
    for attempt in bench.CONVERSION_RETRIES:
        assert abs(attempt.move_ff) * conversion.CODES_PER_PF / 1000 < 1 / 7


def test_sensor_move_needs_one_sensor():
    assert bench.move_sensor("title\n.end\n", 0.0) == "title\n.end\n"
    with pytest.raises(bench.BenchError):
        bench.move_sensor("title\n.end\n", 0.1)
    with pytest.raises(bench.BenchError):
        bench.move_sensor(SENSOR_DECK + "csense other 0 1p\n", 0.1)


def test_strobe_comb_covers_the_decision_window():
    text = " ".join(bench.strobe_comb())
    times = [float(token[:-1]) for token in text.replace("(", " ").replace(")", " ").split()
             if token.endswith("u")]
    corners = [time for time in times if 0.2 < time < bench.CYCLE_US]
    assert len(corners) == bench.COMB_WINDOW_NS // bench.COMB_SPACING_NS
    assert corners[1] - corners[0] == pytest.approx(bench.COMB_SPACING_NS / 1000)
    assert corners[-1] == pytest.approx(0.2 + bench.COMB_WINDOW_NS / 1000)
    assert times[-1] == pytest.approx(bench.CYCLE_US)


def test_read_conversion_takes_the_check_figures():
    text = ("end_us = 200\nnint_peak_v = 1.25\ndone_level = 1.2\novr_level = 0\n"
            "check_platea_v = 0.241\ncheck_nint_v = 0.3005\ncode_levels "
            + " ".join(str(level) for level in levels_of(0)))
    result = bench.read_conversion(text, 1.2, 200.0)
    assert (result.check_platea_v, result.check_nint_v) == (0.241, 0.3005)


def test_check_figures_plate_a_against_nint(capsys):
    result = bench.Conversion(0, False, 200.0, 1.25, check_platea_v=0.2412, check_nint_v=0.3001)
    conversion.check_figures("near_below_0p6", result)
    printed = bench.parse_figures(capsys.readouterr().out)
    assert printed["near_below_0p6_check_cint_mv"] == pytest.approx(-58.9)
    assert printed["near_below_0p6_check_platea_v"] == pytest.approx(0.2412)
    assert printed["near_below_0p6_check_nint_v"] == pytest.approx(0.3001)


def test_check_figures_missing_fails():
    result = bench.Conversion(0, False, 200.0, 1.25, check_platea_v=0.2412)
    with pytest.raises(bench.BenchError):
        conversion.check_figures("near_below_0p6", result)


def test_discharge_retry_tightens_reltol(tmp_path, monkeypatch):
    deck = "title\n.options method=gear reltol=1e-3\ncsense sensor 0 6.000000p\ntran 1u 100u uic\n.end\n"
    fake = FakeNgspice([STALL, STALL, STALL, ("x_v = 2\n", 0)])
    monkeypatch.setattr(bench.subprocess, "Popen", fake)
    figures = bench.run_deck(deck, tmp_path, "deck", bench.DISCHARGE_RETRIES)
    assert figures["attempts"] == 4 and figures["x_v"] == 2.0
    assert ".options method=gear reltol=1e-3" in fake.decks[2]
    assert ".options method=gear reltol=1e-4" in fake.decks[3]
    assert "tran 1u 100u" in fake.decks[3]
