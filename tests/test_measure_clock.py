import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import clock
from measure.wrdata import MeasureError, read_table

CASES = Path(__file__).parent / "cases"
VDD = 1.8
RAMP = 0.1e-9
NS = 1e-9

# edges of one cycle in ns after the clock rise (r) or fall (f), with cycle b worst on other orderings than cycle a;
# tests/cases/clock_two_cycles.txt is write(waveforms([CYCLE_A, CYCLE_A, CYCLE_B]), path)
CYCLE_A = {
    "p2": "p2d",
    "r": {"p1": (10.0, 10.5), "pout": (13.5, 13.0), "p2": (23.5, 23.0)},
    "f": {"pout": (2.0, 2.5), "p2": (5.0, 5.4), "p1e": (4.5, 4.4), "strobe": (12.4, 35.4), "p1": (40.0, 40.3)},
}
CYCLE_B = {
    "p2": "p2v",
    "r": {"p1": (10.0, 10.5), "pout": (14.0, 13.5), "p2": (24.0, 24.5)},
    "f": {"pout": (2.0, 2.6), "p2": (4.9, 5.3), "p1e": (4.3, 4.2), "strobe": (12.8, 35.4), "p1": (40.2, 40.5)},
}
EXPECTED = {
    "p1e_to_p1_open_ns": 4.8,
    "p1_to_pout_ns": 2.5,
    "pout_to_p2_ns": 9.5,
    "pout_to_p2_open_ns": 2.3,
    "pout_to_p1e_ns": 1.6,
    "p2_to_strobe_ns": 7.0,
    "strobe_to_p1_ns": 4.6,
    "p1e_to_p1_ns": 35.5,
    "gap_min_ns": 1.6,
    "bit0_cycles": 1,
    "bit1_cycles": 1,
}


def waveforms(cycles, stop=3.6e-6):
    """Bench columns for cycles that start at 0.5, 1.5 and 2.5 us; the first is inside the settle time."""
    edges = {name: [] for name in clock.COLUMNS[2:]}
    edges["v(en)"].append((0.2e-6, True))
    edges["v(clk)"].append((3.5e-6, True))
    for rise, cycle in zip([0.5e-6, 1.5e-6, 2.5e-6], cycles):
        fall = rise + 0.5e-6
        edges["v(clk)"] += [(rise, True), (fall, False)]
        true, complement = clock.PAIRS["p1"]
        edges[true].append((rise + cycle["r"]["p1"][0] * NS, False))
        edges[complement].append((rise + cycle["r"]["p1"][1] * NS, True))
        edges[true].append((fall + cycle["f"]["p1"][0] * NS, True))
        edges[complement].append((fall + cycle["f"]["p1"][1] * NS, False))
        for pair, key in [("pout", "pout"), (cycle["p2"], "p2")]:
            true, complement = clock.PAIRS[pair]
            edges[true] += [(rise + cycle["r"][key][0] * NS, True), (fall + cycle["f"][key][0] * NS, False)]
            edges[complement] += [(rise + cycle["r"][key][1] * NS, False), (fall + cycle["f"][key][1] * NS, True)]
        true, complement = clock.PAIRS["p1e"]
        edges[true] += [(rise + 5 * NS, False), (fall + cycle["f"]["p1e"][0] * NS, True)]
        edges[complement] += [(rise + 5.2 * NS, True), (fall + cycle["f"]["p1e"][1] * NS, False)]
        edges[clock.STROBE] += [(fall + cycle["f"]["strobe"][0] * NS, True),
                                (fall + cycle["f"]["strobe"][1] * NS, False)]
    points = {0.0, stop}
    for events in edges.values():
        for instant, _ in events:
            points.update([instant - RAMP, instant + RAMP])
    time = np.array(sorted(points))
    table = {"time": time, "v(vdda)": np.full_like(time, VDD)}
    for name, events in edges.items():
        events.sort()
        high = name.endswith("b)") and name != "v(clk)"
        start = np.full_like(time, VDD if high else 0.0)
        for instant, rising in events:
            ramp = np.clip((time - instant + RAMP) / (2 * RAMP), 0, 1) * VDD
            start = np.where(time >= instant - RAMP, ramp if rising else VDD - ramp, start)
        table[name] = start
    return table


def write(table, path):
    names = list(table)
    np.savetxt(path, np.column_stack([table[name] for name in names]), header=" ".join(names), comments="",
               fmt="%.12e")


def test_known_margins():
    figures = clock.clock_margins(waveforms([CYCLE_A, CYCLE_A, CYCLE_B]))
    for name, value in EXPECTED.items():
        assert figures[name] == pytest.approx(value, abs=1e-3), name


def test_worst_cycle_found_in_either_order():
    figures = clock.clock_margins(waveforms([CYCLE_A, CYCLE_B, CYCLE_A]))
    for name, value in EXPECTED.items():
        assert figures[name] == pytest.approx(value, abs=1e-3), name


def test_pout_closing_before_p1_opens_is_negative():
    early = {**CYCLE_B, "r": {**CYCLE_B["r"], "pout": (9.6, 9.5)}}
    figures = clock.clock_margins(waveforms([CYCLE_A, CYCLE_A, early]))
    assert figures["p1_to_pout_ns"] == pytest.approx(-1.0, abs=1e-3)
    assert figures["gap_min_ns"] == pytest.approx(-1.0, abs=1e-3)


def test_late_half_of_a_gate_sets_the_margin():
    # poutb rises 1.4 ns after pout falls, so p1e has 1.0 ns after the switch is open, not 2.4 ns
    slow = {**CYCLE_A, "f": {**CYCLE_A["f"], "pout": (2.0, 3.4)}}
    figures = clock.clock_margins(waveforms([CYCLE_A, slow, CYCLE_B]))
    assert figures["pout_to_p1e_ns"] == pytest.approx(1.0, abs=1e-3)


def test_one_decision_only_fails():
    with pytest.raises(MeasureError):
        clock.clock_margins(waveforms([CYCLE_A, CYCLE_A, CYCLE_A]))


def test_missing_strobe_fails():
    table = waveforms([CYCLE_A, CYCLE_A, CYCLE_B])
    table[clock.STROBE] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        clock.clock_margins(table)


def test_known_case_file():
    table = read_table(CASES / "clock_two_cycles.txt", clock.COLUMNS)
    figures = clock.clock_margins(table)
    for name, value in EXPECTED.items():
        assert figures[name] == pytest.approx(value, abs=1e-3), name


def run_main(tmp_path, monkeypatch, classic, ratio):
    for mode, case in [("classic", classic), ("ratio", ratio)]:
        if case is not None:
            shutil.copy(CASES / case, tmp_path / f"clock_wave_{mode}.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return clock.main()


def test_main_prints_every_ordering_of_both_modes(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch, "clock_two_cycles.txt", "clock_two_cycles.txt") == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(lines) == {"gap_min_ns"} | {f"{name}_{mode}" for name in EXPECTED for mode in clock.MODES}
    assert float(lines["gap_min_ns"]) == pytest.approx(1.6, abs=1e-3)
    assert float(lines["pout_to_p2_ns_ratio"]) == pytest.approx(9.5, abs=1e-3)


# ratio cycles whose pout_to_p1e margin is 0.7 ns, below every classic margin
TIGHT = {**CYCLE_B, "f": {**CYCLE_B["f"], "p1e": (3.4, 3.3)}}


@pytest.mark.parametrize("order", [("classic", "ratio"), ("ratio", "classic")])
def test_worst_mode_sets_the_gap_in_either_order(order):
    margins = {"classic": clock.clock_margins(waveforms([CYCLE_A, CYCLE_A, CYCLE_B])),
               "ratio": clock.clock_margins(waveforms([CYCLE_A, TIGHT, CYCLE_A]))}
    figures = clock.both_modes({mode: margins[mode] for mode in order})
    assert figures["gap_min_ns"] == pytest.approx(0.7, abs=1e-3)
    assert figures["gap_min_ns_classic"] == pytest.approx(1.6, abs=1e-3)
    assert figures["pout_to_p1e_ns_ratio"] == pytest.approx(0.7, abs=1e-3)
    swapped = clock.both_modes({"classic": margins["ratio"], "ratio": margins["classic"]})
    assert swapped["gap_min_ns"] == pytest.approx(0.7, abs=1e-3)
    assert swapped["gap_min_ns_ratio"] == pytest.approx(1.6, abs=1e-3)


def test_one_mode_only_fails():
    with pytest.raises(MeasureError):
        clock.both_modes({"classic": clock.clock_margins(waveforms([CYCLE_A, CYCLE_A, CYCLE_B]))})


@pytest.mark.parametrize("classic, ratio", [
    (None, None),
    ("clock_garbled.txt", "clock_two_cycles.txt"),
    ("clock_two_cycles.txt", None),
    ("clock_two_cycles.txt", "clock_garbled.txt"),
])
def test_missing_or_garbled_input_fails(tmp_path, monkeypatch, capsys, classic, ratio):
    assert run_main(tmp_path, monkeypatch, classic, ratio) != 0
    assert "gap_min_ns" not in capsys.readouterr().out
