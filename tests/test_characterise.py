# Characteriser tests

import json
import math
import multiprocessing
from pathlib import Path

import pytest

from kadensemux import catalog, corners, libertyfile, spice
from kadensemux.characterise import liberty, measure, run, states
from kadensemux.characterise.measure import MeasureError, Waveform
from kadensemux.characterise.states import State, StateError

VDD = 1.2
TT = corners.get("tt")
NO_LEAKAGE = (0.0, 0.0)
CASES = Path(__file__).parent / "cases" / "characterise"


# synthetic waveforms

def ramp(time, start, end, first, last):
    if time <= start:
        return first
    if time >= end:
        return last
    return first + (last - first) * (time - start) / (end - start)


def wave(input_edge="rise", output_edge="fall", out_first=None, out_last=None, out_start=200e-12,
         out_end=300e-12, current=0.0, leakage=0.0, leakage_after=None, load=1e-15):
    """Input ramp 100 to 200 ps and output ramp out_start to out_end over 1 ns in 1 ps steps.

    The supply draws a pulse of current that rises over 100 to 150 ps and falls over 250 to
    300 ps, a charge of current times 150 ps, on top of leakage, which steps to leakage_after
    over 149 to 151 ps, around the input's 50 % point. The load current is that of a capacitor
    of load on the output."""
    times = [index * 1e-12 for index in range(0, 1001)]
    in_first, in_last = (0.0, VDD) if input_edge == "rise" else (VDD, 0.0)
    default_first, default_last = (0.0, VDD) if output_edge == "rise" else (VDD, 0.0)
    out_first = default_first if out_first is None else out_first
    out_last = default_last if out_last is None else out_last
    leakage_after = leakage if leakage_after is None else leakage_after
    signal_in = [ramp(time, 100e-12, 200e-12, in_first, in_last) for time in times]
    signal_out = [ramp(time, out_start, out_end, out_first, out_last) for time in times]

    # keep every corner of the supply on a sample, so the trapezoid sum is exact
    pulse = [min(ramp(time, 100e-12, 150e-12, 0.0, current), ramp(time, 250e-12, 300e-12, current, 0.0))
             for time in times]
    supply = [-(ramp(time, 149e-12, 151e-12, leakage, leakage_after) + value) for time, value in zip(times, pulse)]
    slope = (out_last - out_first) / (out_end - out_start)
    charging = [load * slope if out_start <= time < out_end else 0.0 for time in times]
    return Waveform(tuple(times), {"in": tuple(signal_in), "out": tuple(signal_out), "supply": tuple(supply),
                                   "load": tuple(charging)})


def test_known_crossings():
    print("input 50 % at 150 ps, output 50 % at 250 ps, 80 to 20 % over 60 ps")
    point = measure.measure_point(wave(), VDD, "rise", "fall", NO_LEAKAGE, "synthetic")
    assert point.delay * 1e12 == pytest.approx(100, abs=1e-3)
    assert point.slew * 1e12 == pytest.approx(60, abs=1e-3)


# The leakage of 1 uA before and 3 uA after the input edge adds 3.24 fJ, far
# more than a real cell, so that an energy that keeps it cannot pass.
def test_known_energy():
    print("10 uA for 150 ps over leakage of 1 uA, then 3 uA, gives 1.8 fJ on a falling output; "
          "50 uA on a rising output gives 9 fJ less the 7.2 fJ that 5 fF takes from the supply, also 1.8 fJ")
    leakage = (1e-6, 3e-6)
    falling = measure.measure_point(wave(current=10e-6, leakage=1e-6, leakage_after=3e-6, load=5e-15), VDD,
                                    "rise", "fall", leakage, "synthetic")
    assert falling.energy * 1e15 == pytest.approx(1.8, abs=1e-6)
    rising = measure.measure_point(wave("fall", "rise", current=50e-6, leakage=1e-6, leakage_after=3e-6,
                                        load=5e-15), VDD, "fall", "rise", leakage, "synthetic")
    assert rising.energy * 1e15 == pytest.approx(1.8, abs=1e-6)


def test_rising_output_takes_load_charge():
    print("a rising output subtracts the charge that its load current carries, 1 % less charge gives "
          "0.072 fJ more; a falling output subtracts none, whatever its load")
    rising = measure.measure_point(wave("fall", "rise", current=50e-6, load=4.95e-15), VDD, "fall", "rise",
                                   NO_LEAKAGE, "synthetic")
    assert rising.energy * 1e15 == pytest.approx(1.872, abs=1e-6)
    for load in (5e-15, 50e-15):
        falling = measure.measure_point(wave(current=10e-6, load=load), VDD, "rise", "fall", NO_LEAKAGE,
                                        "synthetic")
        assert falling.energy * 1e15 == pytest.approx(1.8, abs=1e-6)


# Trapezoidal integration left the supply current ringing by about 0.9 uA
# against 1.3 nA of leakage, and the old measure read the leakage from the
# last sample.
def test_ringing_supply_current():
    print("a supply current ringing by 0.9 uA over its last 100 samples: the settled leakage of 1.3 nA gives "
          "1.8 fJ, the last sample's current gives an energy almost 1 fJ off")
    data = wave(current=10e-6, leakage=1.3e-9)
    supply = list(data.columns["supply"])
    for index in range(len(supply) - 100, len(supply)):
        supply[index] -= 0.9e-6 * (-1) ** index
    data = Waveform(data.time, dict(data.columns, supply=tuple(supply)))

    settled = measure.measure_point(data, VDD, "rise", "fall", (1.3e-9, 1.3e-9), "synthetic")
    assert settled.energy * 1e15 == pytest.approx(1.8, abs=1e-3)
    one_sample = measure.measure_point(data, VDD, "rise", "fall", (-supply[0], -supply[-1]), "synthetic")
    print(f"settled {settled.energy * 1e15:.4f} fJ, one sample {one_sample.energy * 1e15:.4f} fJ")
    assert abs(one_sample.energy * 1e15 - 1.8) > 0.5


@pytest.mark.parametrize("leakage", [(-1e-9, 1e-9), (1e-9, -1e-9), (1e-9, math.nan), (math.inf, 1e-9),
                                     (1e-9,), None, ("1e-9", 1e-9)])
def test_leakage_not_a_current_fails(leakage):
    print(f"a leakage of {leakage!r} fails")
    with pytest.raises(MeasureError, match="leakage"):
        measure.measure_point(wave(), VDD, "rise", "fall", leakage, "synthetic")
    with pytest.raises(MeasureError, match="leakage"):
        measure.quiet_energy(wave(out_first=VDD, out_last=VDD), VDD, "rise", leakage, "synthetic")


@pytest.mark.parametrize("offset, passes", [(0.0099, True), (0.0101, False)])
def test_end_margin(offset, passes):
    print(f"an output that settles {offset:.2%} of VDD from its rail {'passes' if passes else 'fails'}")
    data = wave(out_last=offset * VDD)
    if passes:
        measure.measure_point(data, VDD, "rise", "fall", NO_LEAKAGE, "synthetic")
    else:
        with pytest.raises(MeasureError, match="output ends at"):
            measure.measure_point(data, VDD, "rise", "fall", NO_LEAKAGE, "synthetic")


@pytest.mark.parametrize("offset, passes", [(0.099, True), (0.101, False)])
def test_start_margin(offset, passes):
    print(f"an output that starts {offset:.1%} of VDD from its rail {'passes' if passes else 'fails'}")
    data = wave(out_first=VDD * (1 - offset))
    if passes:
        measure.measure_point(data, VDD, "rise", "fall", NO_LEAKAGE, "synthetic")
    else:
        with pytest.raises(MeasureError, match="output starts at"):
            measure.measure_point(data, VDD, "rise", "fall", NO_LEAKAGE, "synthetic")


@pytest.mark.parametrize("share, passes", [(0.499, True), (0.501, False), (0.199, True), (0.201, False),
                                           (0.799, True), (0.801, False)])
def test_threshold_crossing(share, passes):
    print(f"a falling input that stops at {share:.1%} of VDD {'crosses' if passes else 'misses'} its threshold")
    # the input stops just past or just short of a threshold, so only the
    # crossing matters here and the output is a clean edge
    times = [index * 1e-12 for index in range(0, 401)]
    signal = [ramp(time, 100e-12, 200e-12, VDD, share * VDD) for time in times]
    found = measure.crossings(times, signal, share * VDD + (0.001 if passes else -0.001) * VDD, "fall")
    assert bool(found) == passes


def test_output_never_crosses_fails():
    print("an output that falls only to 21 % of VDD has no 20 % crossing and fails")
    with pytest.raises(MeasureError):
        measure.measure_point(wave(out_last=0.21 * VDD), VDD, "rise", "fall", NO_LEAKAGE, "synthetic")


def test_swapped_output_edge_fails():
    print("a falling output measured as a rising edge fails")
    with pytest.raises(MeasureError, match="output starts at"):
        measure.measure_point(wave(), VDD, "rise", "rise", NO_LEAKAGE, "synthetic")


def test_swapped_input_edge_fails():
    print("a rising input measured as a falling edge fails")
    with pytest.raises(MeasureError, match="input never falls"):
        measure.measure_point(wave(), VDD, "fall", "fall", NO_LEAKAGE, "synthetic")


def test_glitch_takes_last_crossing():
    print("a glitch through 50 % before the edge is passed over")
    data = wave()
    signal_out = list(data.columns["out"])
    for index in range(120, 131):
        signal_out[index] = 0.4 * VDD
    data = Waveform(data.time, dict(data.columns, out=tuple(signal_out)))
    point = measure.measure_point(data, VDD, "rise", "fall", NO_LEAKAGE, "synthetic")
    assert point.delay * 1e12 == pytest.approx(100, abs=1e-3)


@pytest.mark.parametrize("level", ["low", "high"])
def test_quiet_energy(level):
    print(f"an input that moves no output held {level}: 10 uA for 150 ps over leakage of 1 uA, then 3 uA, "
          f"gives 1.8 fJ")
    rail = VDD if level == "high" else 0.0
    data = wave(out_first=rail, out_last=rail, current=10e-6, leakage=1e-6, leakage_after=3e-6)
    energy = measure.quiet_energy(data, VDD, "rise", (1e-6, 3e-6), "synthetic")
    assert energy * 1e15 == pytest.approx(1.8, abs=1e-6)


@pytest.mark.parametrize("offset, passes", [(0.0099, True), (0.0101, False)])
def test_quiet_output_must_return(offset, passes):
    print(f"an output held high that ends {offset:.2%} of VDD low {'passes' if passes else 'fails'}")
    data = wave(out_first=VDD, out_last=VDD * (1 - offset))
    if passes:
        measure.quiet_energy(data, VDD, "rise", NO_LEAKAGE, "synthetic")
    else:
        with pytest.raises(MeasureError, match="not back at"):
            measure.quiet_energy(data, VDD, "rise", NO_LEAKAGE, "synthetic")


def test_quiet_swapped_input_edge_fails():
    print("a rising input measured as a falling one fails")
    with pytest.raises(MeasureError, match="input never falls"):
        measure.quiet_energy(wave(out_first=VDD, out_last=VDD), VDD, "fall", NO_LEAKAGE, "synthetic")


# waveform files

HEADER = " time            v(in)           v(out)          i(vdd)          @cload[i]\n"


def write(tmp_path, text):
    path = tmp_path / "point0"
    path.write_text(text)
    return path


def test_read_wrdata(tmp_path):
    print("a wrdata file with its header reads back by the short names")
    path = write(tmp_path, HEADER + " 0 0 1.2 -1e-11 0\n 1e-12 0.1 1.1 -2e-11 1e-6\n")
    data = measure.read_wrdata(path, run.WAVE, run.VECTORS)
    assert data.time == (0.0, 1e-12)
    assert data.column("out") == (1.2, 1.1)
    assert data.column("load") == (0.0, 1e-6)


@pytest.mark.parametrize("text, message", [
    (None, "waveform missing"),
    (HEADER + " 0 0 1.2 -1e-11 0\n", "fewer than two samples"),
    (" time v(in) v(y) i(vdd) @cload[i]\n 0 0 1.2 0 0\n 1e-12 0 1.2 0 0\n", "header"),
    (" time v(in) v(out) i(vdd)\n 0 0 1.2 0\n 1e-12 0 1.2 0\n", "header"),
    (HEADER + " 0 0 1.2 -1e-11 0\n 1e-12 0.1 oops -2e-11 0\n", "not numbers"),
    (HEADER + " 0 0 1.2 -1e-11 0\n 1e-12 0.1 1.1 -2e-11\n", "finite numbers"),
    (HEADER + " 0 0 1.2 -1e-11 0\n 1e-12 0.1 nan -2e-11 0\n", "finite numbers"),
    (HEADER + " 1e-12 0 1.2 -1e-11 0\n 1e-12 0.1 1.1 -2e-11 0\n", "time does not rise"),
])
def test_garbled_wrdata_fails(tmp_path, text, message):
    print(f"a waveform file that is {message} fails")
    path = tmp_path / "point0" if text is None else write(tmp_path, text)
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(path, run.WAVE, run.VECTORS)


# side states

MUX = catalog.get("MUX2_X1")


def test_mux_states():
    print("MUX2_X1: D0 moves Y only with S=0, S moves Y in two states of opposite sense")
    d0 = states.states(MUX, "D0", "Y")
    assert [state.levels for state in d0] == [(("D1", 0), ("S", 0)), (("D1", 1), ("S", 0))]
    assert {state.sense for state in d0} == {"positive_unate"}
    select = states.states(MUX, "S", "Y")
    assert [(state.levels, state.sense) for state in select] == [
        ((("D0", 0), ("D1", 1)), "positive_unate"), ((("D0", 1), ("D1", 0)), "negative_unate")]
    assert states.combined_sense(state.sense for state in select) == "non_unate"
    assert select[1].input_edge("rise") == "fall"
    assert states.quiet_states(MUX, "S") == [(("D0", 0), ("D1", 0)), (("D0", 1), ("D1", 1))]
    assert len(states.input_states(MUX)) == 8


CORNER_POINTS = ("least slew, least load", "least slew, greatest load",
                 "greatest slew, least load", "greatest slew, greatest load")


def side(name, sense="positive_unate"):
    """A side state of a made-up arc, named by its one side pin."""
    return State("A", "Y", ((name, 1),), sense)


def screened(*rows):
    """Screen results of rows (state, delays in ps, slews in ps) at the four corner points of the rising edge;
    a slew of None is 20 ps at every point."""
    found = {}
    for state, delay_values, slew_values in rows:
        slew_values = slew_values or (20, 20, 20, 20)
        found[state] = {("rise", point): (delay * 1e-12, slew * 1e-12)
                        for point, delay, slew in zip(CORNER_POINTS, delay_values, slew_values)}
    return found


def kept(groups):
    return sorted(group.representative.levels[0][0] for group in groups)


@pytest.mark.parametrize("order", [1, -1])
def test_screen_unequal_both_orders(order):
    print(f"the slowest and fastest states are kept and the middle one dropped, states {'in' if order > 0 else 'against'} order")
    rows = [(side("a"), (30, 60, 90, 120), None), (side("b"), (20, 50, 80, 110), None),
            (side("c"), (10, 40, 70, 100), None)][::order]
    assert kept(states.screen(screened(*rows))) == ["a", "c"]


@pytest.mark.parametrize("order", [1, -1])
def test_screen_slowest_moves_with_slew(order):
    print("a state slowest at the least slew but not at the greatest is kept beside the one slowest there")
    rows = [(side("a"), (30, 60, 80, 100), None), (side("b"), (20, 50, 90, 120), None),
            (side("c"), (25, 55, 85, 110), None), (side("d"), (10, 40, 70, 90), None)][::order]
    assert kept(states.screen(screened(*rows))) == ["a", "b", "d"]


def test_screen_fastest_moves_with_load():
    print("a state fastest at the least load but not at the greatest is kept beside the one fastest there")
    rows = [(side("a"), (10, 60, 70, 100), None), (side("b"), (20, 40, 80, 90), None),
            (side("c"), (30, 70, 90, 130), None)]
    assert kept(states.screen(screened(*rows))) == ["a", "b", "c"]


@pytest.mark.parametrize("order", [1, -1])
def test_screen_slowest_at_one_point_kept(order):
    print("a state that is the slowest at only one of the four points is kept")
    rows = [(side("a"), (30, 60, 90, 125), None), (side("b"), (40, 70, 100, 120), None),
            (side("c"), (10, 40, 70, 100), None)][::order]
    assert kept(states.screen(screened(*rows))) == ["a", "b", "c"]


@pytest.mark.parametrize("order", [1, -1])
def test_screen_keeps_greatest_slew(order):
    print("of three states with equal delays, the ones with the greatest and the least slew at a point are kept")
    rows = [(side("a"), (20, 40, 60, 80), (20, 30, 40, 50)), (side("b"), (20, 40, 60, 80), (20, 30, 40, 60)),
            (side("c"), (20, 40, 60, 80), (20, 30, 40, 55))][::order]
    assert kept(states.screen(screened(*rows))) == ["a", "b"]


def test_screen_one_state():
    print("an arc with one state keeps it")
    assert kept(states.screen(screened((side("a"), (1, 2, 3, 4), None)))) == ["a"]


# 0.5 ps is the greater tolerance up to 100 ps, 0.5 % above it
MERGE_CASES = {
    "delay 0.5 ps at 20 ps": ((20, 40, 60, 80), (20.5, 40, 60, 80), None, None),
    "delay 0.5 % at 1000 ps": ((20, 40, 60, 1000), (20, 40, 60, 1005), None, None),
    "slew 0.5 ps at 20 ps": ((20, 40, 60, 80), (20, 40, 60, 80), (20, 20, 20, 20), (20, 20, 20.5, 20)),
    "slew 0.5 % at 1000 ps": ((20, 40, 60, 80), (20, 40, 60, 80), (20, 20, 20, 1000), (20, 20, 20, 1005)),
}


def just_past(values, reference):
    """values moved 0.02 ps further from reference where they differ from it."""
    if values is None:
        return None
    return tuple(value + 0.02 * (value > other) - 0.02 * (value < other) for value, other in zip(values, reference))


@pytest.mark.parametrize("case", MERGE_CASES)
@pytest.mark.parametrize("order", [1, -1])
def test_states_inside_tolerance_merge(case, order):
    print(f"two states apart by {case} merge into one group, the greater {'second' if order > 0 else 'first'}")
    first_delays, second_delays, first_slews, second_slews = MERGE_CASES[case]
    rows = [(side("a"), first_delays, first_slews), (side("b"), second_delays, second_slews)][::order]
    groups = states.screen(screened(*rows))
    assert len(groups) == 1
    assert groups[0].states == (side("a"), side("b"))
    assert groups[0].when == "a | b"


@pytest.mark.parametrize("case", MERGE_CASES)
@pytest.mark.parametrize("order", [1, -1])
def test_states_just_outside_tolerance_kept(case, order):
    print(f"two states 0.02 ps further apart than {case} stay two groups, the greater {'second' if order > 0 else 'first'}")
    first_delays, second_delays, first_slews, second_slews = MERGE_CASES[case]
    rows = [(side("a"), first_delays, first_slews),
            (side("b"), just_past(second_delays, first_delays), just_past(second_slews, first_slews))][::order]
    groups = states.screen(screened(*rows))
    assert [group.states for group in groups] == [(side("a"),), (side("b"),)]


@pytest.mark.parametrize("order", [1, -1])
def test_group_simulated_by_its_slowest(order):
    print("a merged group is simulated by the member that is the slowest at most points")
    rows = [(side("a"), (20.1, 40.1, 60.1, 80), None), (side("b"), (20, 40, 60, 80.1), None)][::order]
    (group,) = states.screen(screened(*rows))
    assert group.representative == side("a")


def test_opposite_senses_stay_apart():
    print("two states of opposite sense with equal delays and slews stay two groups")
    rows = [(side("a"), (20, 40, 60, 80), None), (side("b", "negative_unate"), (20, 40, 60, 80), None)]
    groups = states.merge(screened(*rows))
    assert [group.states for group in groups] == [(side("a"),), (side("b", "negative_unate"),)]


def test_chain_is_not_one_group():
    print("three states 0.4 ps apart in a row: the first two merge, the third is 0.8 ps from the first and stays apart")
    rows = [(side("a"), (20, 40, 60, 80), None), (side("b"), (20.4, 40, 60, 80), None),
            (side("c"), (20.8, 40, 60, 80), None)]
    groups = states.merge(screened(*rows))
    assert [group.states for group in groups] == [(side("a"), side("b")), (side("c"),)]


def test_screen_bad_input_fails():
    print("an empty screen and states screened at other points fail")
    with pytest.raises(StateError):
        states.screen({})
    with pytest.raises(StateError, match="other points"):
        states.screen({side("a"): {"p": (1, 1), "q": (2, 2)}, side("b"): {"p": (1, 1)}})


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_point_by_point(order):
    print("the unconditional table takes the greater value at each point, tables in either order")
    tables = [[[1, 5], [7, 2]], [[3, 4], [6, 8]]][::order]
    assert states.slowest(tables) == [[3, 5], [7, 8]]


def test_slowest_shape_mismatch_fails():
    print("tables of different sizes fail")
    with pytest.raises(StateError):
        states.slowest([[[1, 2]], [[1, 2, 3]]])


# Liberty writer

def table(value, rows=2, columns=2):
    return [[value * (1 + row + column) for column in range(columns)] for row in range(rows)]


def record(**changes):
    rise = {"delay": table(20e-12), "slew": table(15e-12), "energy": table(1e-15)}
    fall = {"delay": table(30e-12), "slew": table(25e-12), "energy": table(2e-15)}
    data = {"cell": "INV_X1", "corner": "tt", "area": 4.8384,
            "slews": [10e-12, 100e-12], "loads": [1e-15, 10e-15],
            "inputs": {"A": {"rise": 3e-15, "fall": 3.2e-15}},
            "outputs": {"Y": {"function": "!A", "arcs": [
                {"pin": "A", "output": "Y", "when": "", "sense": "negative_unate",
                 "rise": rise, "fall": fall}]}},
            "leakage": [{"when": "!A", "power": 40e-12}, {"when": "A", "power": 80e-12}]}
    data.update(changes)
    return data


def arc_power(library, cell, output, related):
    groups = [group for group in libertyfile.pin(library, cell, output).get_groups("internal_power")
              if libertyfile.unwrap(group.get("related_pin")) == related and group.get("when") is None]
    assert len(groups) == 1
    return groups[0]


def test_liberty_round_trip(tmp_path):
    print("a written library reads back through liberty-parser with each table, capacitance and unit "
          "on its own edge")
    path = tmp_path / "tiny.lib"
    path.write_text(liberty.library_text(TT, [record()], "test library"))
    library = libertyfile.read(path)

    # read the far corner of each table in ns, pF and pJ
    group = libertyfile.timing_group(library, "INV_X1", "Y", "A")
    power = arc_power(library, "INV_X1", "Y", "A")
    found = {name: libertyfile.grid_value(source, name, 1, 1)
             for source, names in ((group, ("cell_rise", "rise_transition", "cell_fall", "fall_transition")),
                                   (power, ("rise_power", "fall_power")))
             for name in names}
    expected = {"cell_rise": 0.06, "rise_transition": 0.045, "cell_fall": 0.09, "fall_transition": 0.075,
                "rise_power": 0.003, "fall_power": 0.006}
    for name, value in expected.items():
        assert found[name] == (pytest.approx(value, rel=1e-9, abs=0), pytest.approx(0.1, rel=1e-9, abs=0),
                               pytest.approx(0.01, rel=1e-9, abs=0)), name

    # read the input pin in pF
    pin = libertyfile.pin(library, "INV_X1", "A")
    assert pin.get("rise_capacitance") == pytest.approx(0.003, rel=1e-9, abs=0)
    assert pin.get("fall_capacitance") == pytest.approx(0.0032, rel=1e-9, abs=0)
    assert pin.get("capacitance") == pytest.approx(0.0031, rel=1e-9, abs=0)
    cell = library.get_groups("cell", "INV_X1")[0]
    assert cell.get("cell_leakage_power") == pytest.approx(60, rel=1e-9, abs=0)


@pytest.mark.parametrize("name", [corner.name for corner in corners.TABLE])
def test_liberty_corner_round_trip(tmp_path, name):
    corner = corners.get(name)
    print(f"a library written at {name} reads back with {corner.temp} C and {corner.vdd:g} V as its nominal "
          f"and operating conditions")
    path = tmp_path / corner.liberty
    path.write_text(liberty.library_text(corner, [record(corner=name)], "test library"))
    library = libertyfile.read(path)
    assert library.get("nom_temperature") == corner.temp
    assert library.get("nom_voltage") == pytest.approx(corner.vdd, rel=1e-9, abs=0)
    conditions = library.get_groups("operating_conditions")
    assert len(conditions) == 1
    assert conditions[0].get("temperature") == corner.temp
    assert conditions[0].get("voltage") == pytest.approx(corner.vdd, rel=1e-9, abs=0)
    assert conditions[0].args == [libertyfile.unwrap(library.get("default_operating_conditions"))]


def test_pin_power_round_trip(tmp_path):
    print("an input's own energy table is written over the slew index and reads back")
    data = record()
    data["inputs"]["A"]["power"] = [{"when": "B", "rise": [1e-15, 2e-15], "fall": [3e-15, 4e-15]}]
    path = tmp_path / "tiny.lib"
    path.write_text(liberty.library_text(TT, [data], "test library"))
    assert "power_lut_template (passive_2_1) {" in path.read_text()
    library = libertyfile.read(path)
    power = libertyfile.pin(library, "INV_X1", "A").get_groups("internal_power")
    assert len(power) == 1 and libertyfile.unwrap(power[0].get("when")) == "B"
    for name, values in (("rise_power", [0.001, 0.002]), ("fall_power", [0.003, 0.004])):
        tables = power[0].get_groups(name)
        assert len(tables) == 1 and tables[0].args == ["passive_2_1"]
        assert list(tables[0].get_array("values").flatten()) == pytest.approx(values, rel=1e-9, abs=0)


def garbled(kind):
    data = record()
    arc = data["outputs"]["Y"]["arcs"][0]
    if kind == "short row":
        arc["rise"] = dict(arc["rise"], delay=[[1e-12, 2e-12], [3e-12]])
    elif kind == "missing row":
        arc["rise"] = dict(arc["rise"], delay=[[1e-12, 2e-12]])
    elif kind == "not a number":
        arc["fall"] = dict(arc["fall"], slew=[[1e-12, "x"], [3e-12, 4e-12]])
    elif kind == "nan":
        arc["fall"] = dict(arc["fall"], energy=[[1e-15, math.nan], [3e-15, 4e-15]])
    elif kind == "negative slew":
        arc["fall"] = dict(arc["fall"], slew=[[1e-12, -2e-12], [3e-12, 4e-12]])
    elif kind == "falling index":
        data["loads"] = [10e-15, 1e-15]
    elif kind == "no leakage":
        data["leakage"] = []
    elif kind == "zero capacitance":
        data["inputs"] = {"A": {"rise": 0.0, "fall": 3e-15}}
    elif kind == "no arc":
        data["outputs"]["Y"]["arcs"] = []
    elif kind == "short pin power":
        data["inputs"]["A"]["power"] = [{"when": "B", "rise": [1e-15], "fall": [1e-15, 2e-15]}]
    return data


@pytest.mark.parametrize("kind", ["short row", "missing row", "not a number", "nan", "negative slew",
                                  "falling index", "no leakage", "zero capacitance", "no arc",
                                  "short pin power"])
def test_garbled_table_fails(kind):
    print(f"a record with {kind} is not written")
    with pytest.raises(liberty.LibertyError):
        liberty.library_text(TT, [garbled(kind)], "test library")


# netlists and records

def test_missing_netlist_fails(tmp_path):
    print("a missing extracted netlist fails with its path and the command that writes it")
    with pytest.raises(run.CharacteriseError, match="extracted netlist missing: .*INV_X1.spice"):
        run.read_netlist("INV_X1", tmp_path)


def test_missing_netlist_writes_nothing(tmp_path, capsys):
    print("a cell without a netlist fails the run and leaves no record")
    work = tmp_path / "work"
    stale = run.record_path(work, "tt", "INV_X1")
    stale.parent.mkdir(parents=True)
    stale.write_text("{}")
    result = run.characterise(["INV_X1"], ["tt"], work, 1, extracted=tmp_path / "none")
    assert ("tt", "INV_X1") in result.failures
    assert not stale.exists()


def test_missing_record_fails(tmp_path):
    print("writing a library without a record of one of its cells fails")
    with pytest.raises(run.CharacteriseError, match="no characterisation at tt"):
        run.write_library("tt", ["INV_X1"], tmp_path, tmp_path / "lib", extracted=CASES)


def write_record(work, data):
    path = run.record_path(work, data["corner"], data["cell"])
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(data))
    return path


def test_stale_record_fails(tmp_path):
    print("a record made from another netlist fails")
    write_record(tmp_path, record(netlist_sha256="0" * 64))
    with pytest.raises(run.CharacteriseError, match="another netlist"):
        run.write_library("tt", ["INV_X1"], tmp_path, tmp_path / "lib", extracted=CASES)
    assert not (tmp_path / "lib").exists()


def test_garbled_record_fails(tmp_path):
    print("a record that is not JSON fails with its path")
    path = run.record_path(tmp_path, "tt", "INV_X1")
    path.parent.mkdir(parents=True)
    path.write_text('{"cell": "INV_X1",')
    with pytest.raises(run.CharacteriseError, match=r"INV_X1\.json: "):
        run.write_library("tt", ["INV_X1"], tmp_path, tmp_path / "lib", extracted=CASES)


def test_current_record_writes_library(tmp_path):
    print("a record made from the netlist it is checked against writes a library that reads back")
    text = (CASES / "INV_X1.spice").read_text()
    write_record(tmp_path, record(corner="ss", netlist_sha256=run.digest(text)))
    written = run.write_library("ss", ["INV_X1"], tmp_path, tmp_path / "lib", extracted=CASES)
    assert written == tmp_path / "lib" / corners.get("ss").liberty
    assert libertyfile.has_cell(libertyfile.read(written), "INV_X1")


BROKEN_INVERTER = """\
* an inverter whose output is tied low through 1 ohm
.subckt INV_X1 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
R0 Y VSS 1
.ends
"""


def test_failed_measure_names_deck(tmp_path, monkeypatch):
    print("an output that never rises stops the table with a message naming its deck")
    monkeypatch.setattr(run, "FOLDER", tmp_path)
    netlist = spice.Netlist("INV_X1", BROKEN_INVERTER, ("A", "Y", "VDD", "VSS"))
    state = State("A", "Y", (), "negative_unate")
    job = run.Table(netlist, TT, state, "rise", ((10e-12, 1e-15),), "screen")
    with pytest.raises(run.CharacteriseError, match=r"table\.sp point 0 .*output ends at"):
        run.run_job(job, run.spice.kit_files())


def test_deck_ports_in_netlist_order():
    print("the deck connects the ports in the netlist's order, and an open port fails")
    netlist = spice.Netlist("MUX2_X1", "", ("D0", "D1", "S", "Y", "VDD", "VSS"))
    nodes = spice.port_nodes(netlist, {"VDD": "vdd", "VSS": "vss", "S": "in", "Y": "out", "D0": "vss", "D1": "vdd"})
    assert nodes == ["vss", "vdd", "in", "out", "vdd", "vss"]
    with pytest.raises(spice.SpiceError, match="left open"):
        spice.port_nodes(netlist, {"VDD": "vdd", "VSS": "vss", "S": "in", "Y": "out"})


MUX_NETLIST = spice.Netlist("MUX2_X1", "* text", ("D0", "D1", "S", "Y", "VDD", "VSS"))


def test_screen_at_four_corner_points():
    print("every side state is screened on both output edges at the four corners of the grid")
    assert run.corner_points((1, 2, 3), (10, 20, 30, 40)) == ((1, 10), (1, 40), (3, 10), (3, 40))
    slews, loads = run.grid(MUX)
    expected = {(slew, load) for slew in (slews[0], slews[-1]) for load in (loads[0], loads[-1])}
    jobs = run.screen_jobs(MUX, MUX_NETLIST, TT)
    assert {(job.state, job.output_edge) for job in jobs} == {
        (state, edge) for pin in states.input_names(MUX) for state in states.states(MUX, pin, "Y")
        for edge in states.EDGES}
    for job in jobs:
        assert len(job.points) == 4 and set(job.points) == expected, job.label


@pytest.mark.parametrize("edge", states.EDGES)
def test_chosen_states_take_both_edges(edge):
    print(f"side states that tie on one output edge and differ on the {edge} edge are all kept")
    screens = {}
    for job in run.screen_jobs(MUX, MUX_NETLIST, TT):
        rank = states.states(MUX, job.state.pin, job.state.output).index(job.state)
        delay = (rank + 1) * 1e-12 if job.output_edge == edge else 1e-12
        screens[job] = [measure.Point(delay, 10e-12, 1e-15)] * len(job.points)
    chosen = run.chosen_states(MUX, TT, screens)
    assert chosen == {("Y", pin): [states.Group((state,), state) for state in states.states(MUX, pin, "Y")]
                      for pin in states.input_names(MUX)}


def mux_pins():
    return {pin: {"rise": [3e-15], "fall": [3e-15]} for pin in states.input_names(MUX)}


def mux_quiet():
    return {(pin, levels, edge): [1e-15] * len(run.SLEWS) for pin in states.input_names(MUX)
            for levels in states.quiet_states(MUX, pin) for edge in states.EDGES}


QUANTITIES = ("delay", "slew", "energy")


def turn_value(edge, quantity, index, rank):
    """Value at grid point index of the state of rank in its arc: 5 % higher at every other point,
    so that the two states of a MUX2_X1 arc take turns as the greater. A rank of None is the greater everywhere."""
    scale = {"delay": 1e-12, "slew": 2e-12, "energy": 1e-15}[quantity] * (1 if edge == "rise" else 3)
    greater = rank is None or (index + rank) % 2 == 1
    return scale * (10 + index) * (1.05 if greater else 1)


def turns_full(cell):
    slews, loads = run.grid(cell)
    full = {}
    for output in cell.function:
        for pin in states.input_names(cell):
            for rank, state in enumerate(states.states(cell, pin, output)):
                full[state] = {
                    edge: [measure.Point(*(turn_value(edge, quantity, index, rank) for quantity in QUANTITIES))
                           for index in range(len(slews) * len(loads))]
                    for edge in states.EDGES}
    return full


def test_unconditional_table_is_pointwise_greatest():
    print("the unconditional arc takes the greatest delay, slew and energy of its side states at each point, "
          "and each when arc its own state's tables")
    slews, loads = run.grid(MUX)
    made = run.cell_record(MUX, TT, MUX_NETLIST, turns_full(MUX), mux_pins(), [1e-10] * 8, mux_quiet())
    for arc in made["outputs"]["Y"]["arcs"]:
        whens = [states.liberty_condition(state.levels) for state in states.states(MUX, arc["pin"], "Y")]
        rank = whens.index(arc["when"]) if arc["when"] else None
        for edge in states.EDGES:
            for quantity in QUANTITIES:
                expected = [[turn_value(edge, quantity, row * len(loads) + column, rank)
                             for column in range(len(loads))] for row in range(len(slews))]
                assert arc[edge][quantity] == expected, (arc["pin"], arc["when"], edge, quantity)


def test_merged_group_writes_one_arc():
    print("a D0 arc whose two states were merged writes one unconditional arc with the representative's tables "
          "and no when arcs; the other arcs keep theirs")
    slews, loads = run.grid(MUX)
    found = states.states(MUX, "D0", "Y")
    chosen = {("Y", pin): [states.Group((state,), state) for state in states.states(MUX, pin, "Y")]
              for pin in states.input_names(MUX)}
    chosen["Y", "D0"] = [states.Group(tuple(found), found[1])]
    made = run.cell_record(MUX, TT, MUX_NETLIST, turns_full(MUX), mux_pins(), [1e-10] * 8, mux_quiet(), chosen)
    arcs = made["outputs"]["Y"]["arcs"]
    assert [(arc["pin"], arc["when"]) for arc in arcs] == [
        ("D0", ""), ("D1", ""), ("D1", "!D0&S"), ("D1", "D0&S"), ("S", ""), ("S", "!D0&D1"), ("S", "D0&!D1")]
    assert arcs[0]["sense"] == "positive_unate"
    for edge in states.EDGES:
        for quantity in QUANTITIES:
            expected = [[turn_value(edge, quantity, row * len(loads) + column, 1) for column in range(len(loads))]
                        for row in range(len(slews))]
            assert arcs[0][edge][quantity] == expected, (edge, quantity)


def test_group_when_reads_back(tmp_path):
    print("a when arc of a merged group is written as the disjunction of its states and reads back")
    data = record()
    arc = dict(data["outputs"]["Y"]["arcs"][0], when="A | !A")
    data["outputs"]["Y"]["arcs"].append(arc)
    path = tmp_path / "tiny.lib"
    path.write_text(liberty.library_text(TT, [data], "test library"))
    groups = libertyfile.pin(libertyfile.read(path), "INV_X1", "Y").get_groups("timing")
    assert [libertyfile.unwrap(group.get("when")) for group in groups if group.get("when") is not None] == ["A | !A"]
    group = states.Group((State("S", "Y", (("D0", 0), ("D1", 1)), "positive_unate"),
                          State("S", "Y", (("D0", 1), ("D1", 1)), "positive_unate")),
                         State("S", "Y", (("D0", 0), ("D1", 1)), "positive_unate"))
    assert group.when == "!D0&D1 | D0&D1"


@pytest.mark.parametrize("order", [1, -1])
def test_pin_capacitance_greatest_over_states(order):
    print(f"an input's rise and fall capacitance are the greatest over its edges, values "
          f"{'in' if order > 0 else 'against'} order")
    pins = {pin: {"rise": [3e-15, 4e-15, 3.5e-15][::order], "fall": [5e-15, 2e-15, 4.5e-15][::order]}
            for pin in states.input_names(MUX)}
    made = run.cell_record(MUX, TT, MUX_NETLIST, turns_full(MUX), pins, [1e-10] * 8, mux_quiet())
    for pin in states.input_names(MUX):
        assert (made["inputs"][pin]["rise"], made["inputs"][pin]["fall"]) == (4e-15, 5e-15), pin


# Each input of the resistor netlist draws its own power when held high, so
# every input state draws a different total.
LEAKAGE_MICROWATTS = {"!D0&!D1&!S": 0.18, "!D0&!D1&S": 0.54, "!D0&D1&!S": 0.9, "!D0&D1&S": 1.26,
                      "D0&!D1&!S": 1.62, "D0&!D1&S": 1.98, "D0&D1&!S": 2.34, "D0&D1&S": 2.7}


def test_leakage_pairs_when_with_state(tmp_path, monkeypatch):
    print("MUX2_X1 on resistors: each input state's leakage is simulated and written under its own when")
    monkeypatch.setattr(run, "FOLDER", tmp_path)
    path = CASES / "MUX2_X1_resistors.spice"
    text = path.read_text()
    netlist = spice.Netlist("MUX2_X1", text, spice.subckt_ports(text, "MUX2_X1", path))
    job = run.LeakageTable(netlist, TT, tuple(states.input_states(MUX)))
    powers, _, _ = run.run_job(job, spice.kit_files())
    made = run.cell_record(MUX, TT, netlist, turns_full(MUX), mux_pins(), powers, mux_quiet())
    found = {entry["when"]: entry["power"] * 1e6 for entry in made["leakage"]}
    assert found == pytest.approx(LEAKAGE_MICROWATTS, rel=1e-5, abs=0)


def worker_folder(barrier):
    barrier.wait(timeout=60)
    return run.FOLDER


def test_workers_have_own_folders(tmp_path):
    print("two workers that run at once each have a run folder of their own")
    with multiprocessing.Manager() as manager, run.worker_pool(manager, 2, tmp_path) as pool:
        barrier = manager.Barrier(2)
        futures = [pool.submit(worker_folder, barrier) for _ in range(2)]
        folders = [future.result(timeout=120) for future in futures]
    assert sorted(folders) == [tmp_path / "worker0", tmp_path / "worker1"]


def fake_full(cell, order):
    """Full tables of every state of cell, each point's delay set by the state's rank, inserted in order."""
    slews, loads = run.grid(cell)
    full = {}
    found = [state for output in cell.function for pin in states.input_names(cell)
             for state in states.states(cell, pin, output)]
    for rank, state in list(enumerate(found))[::order]:
        point = measure.Point((rank + 1) * 1e-12, 10e-12, 1e-15)
        full[state] = {edge: [point] * (len(slews) * len(loads)) for edge in states.EDGES}
    return full


@pytest.mark.parametrize("order", [1, -1])
def test_record_order_does_not_follow_completion(order):
    print("the arcs of a record come in side-state order, whatever order the tables finished in")
    cell = MUX
    pins, quiet = mux_pins(), mux_quiet()
    made = run.cell_record(cell, TT, MUX_NETLIST, fake_full(cell, order), pins, [1e-10] * 8, quiet)
    reference = run.cell_record(cell, TT, MUX_NETLIST, fake_full(cell, 1), pins, [1e-10] * 8, quiet)
    assert made == reference
    arcs = made["outputs"]["Y"]["arcs"]
    assert [(arc["pin"], arc["when"]) for arc in arcs] == [
        ("D0", ""), ("D0", "!D1&!S"), ("D0", "D1&!S"), ("D1", ""), ("D1", "!D0&S"), ("D1", "D0&S"),
        ("S", ""), ("S", "!D0&D1"), ("S", "D0&!D1")]
    assert arcs[6]["sense"] == "non_unate"


@pytest.mark.parametrize("arguments, message", [
    (["--cells", "NOCELL"], "no cell 'NOCELL'"),
    (["--cells", "TAP"], "no logic"),
    (["--corners", "xx"], "no corner 'xx'"),
])
def test_command_line_refuses(tmp_path, capsys, arguments, message):
    print(f"the command line with {' '.join(arguments)} fails and writes no Liberty")
    status = run.main(arguments + ["--out", str(tmp_path / "lib"), "--work", str(tmp_path / "work")])
    assert status == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


def test_summary_divides_cpu_by_kind():
    print("the run's summary gives the CPU time of each kind of table and the mean full table of each cell")
    screen = run.Table(MUX_NETLIST, TT, states.states(MUX, "S", "Y")[0], "rise", (), "screen")
    full = run.Table(MUX_NETLIST, TT, states.states(MUX, "S", "Y")[0], "rise", (), "full")
    other = run.Table(MUX_NETLIST, TT, states.states(MUX, "S", "Y")[1], "fall", (), "full")
    pins = run.PinTable(MUX_NETLIST, TT, (), 1e-15)
    three = states.three_states(catalog.get("EBUFN_X2"), "EN_N", "Z")[0]
    enable = run.ThreeStateTable(MUX_NETLIST, TT, three, "enable", ())
    disable = run.ThreeStateTable(MUX_NETLIST, TT, three, "disable", ())
    off = run.OffTable(MUX_NETLIST, TT, "Z", ())
    result = run.Run(None, None)
    result.times = [(screen, 1.0, 1.0), (full, 4.0, 4.0), (other, 6.0, 6.0), (pins, 0.5, 0.5), (enable, 3.0, 3.0),
                    (disable, 0.25, 0.25), (off, 0.125, 0.125)]
    lines = run.summary(result)
    print("\n".join(lines))
    assert "char: 7 tables: 1 screens, 2 full tables, 1 enable tables, 1 disable tables" in lines[0]
    assert ("screen 1.0 s, full 10.0 s, enable 3.0 s, disable 0.2 s, quiet 0.0 s, capacitance 0.6 s, "
            "leakage 0.0 s") in lines[2]
    assert "ngspice cpu 14.9 s" in lines[2]
    assert lines[3] == "char: MUX2_X1 full table cpu 5.00 s on average (4.00 to 6.00 s, 2 tables)"
