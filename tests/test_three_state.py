# Three-state characterisation tests

import math
from pathlib import Path

import pytest

from kadensemux import catalog, corners, kitcells, libertyfile, spice, verilog
from kadensemux.characterise import decks, liberty, measure, run, states
from kadensemux.characterise.measure import MeasureError, Waveform
from kadensemux.characterise.states import ThreeState

VDD = 1.08
SS = corners.get("ss")
EBUFN = catalog.get("EBUFN_X2")
REVIEW = Path(__file__).resolve().parents[1] / "benches" / "review"


# states

def test_ebufn_states():
    print("A moves Z only while EN_N is low; EN_N turns Z on and off for each level of A")
    assert states.states(EBUFN, "A", "Z") == [states.State("A", "Z", (("EN_N", 0),), "positive_unate")]
    assert states.states(EBUFN, "EN_N", "Z") == []
    assert states.quiet_states(EBUFN, "A") == [(("EN_N", 1),)]
    assert states.quiet_states(EBUFN, "EN_N") == []
    assert states.three_states(EBUFN, "EN_N", "Z") == [ThreeState("EN_N", "Z", (("A", 0),), 0, "fall"),
                                                        ThreeState("EN_N", "Z", (("A", 1),), 1, "fall")]
    assert states.three_states(EBUFN, "A", "Z") == []
    assert states.high_impedance(EBUFN, "Z") == "EN_N"


def test_three_state_edges():
    print("enable rise is Z rising to 1; disable rise is Z leaving 0, as Liberty's cell_rise of a disable")
    low, high = states.three_states(EBUFN, "EN_N", "Z")
    assert (low.enable_output_edge, low.disable_output_edge, low.disable_edge) == ("fall", "rise", "rise")
    assert (high.enable_output_edge, high.disable_output_edge) == ("rise", "fall")


def test_three_state_cell_taken():
    print("EBUFN_X2 is characterised and goes into the Liberty files")
    assert run.check_cell("EBUFN_X2") == EBUFN
    assert "EBUFN_X2" in run.library_cells()


def test_off_cases_hold_the_driver_off():
    print("Z's capacitance is taken only in states with EN_N high, on both edges")
    cases = run.off_cases(EBUFN, "Z")
    assert [dict(levels)["EN_N"] for levels, _ in cases] == [1, 1, 1, 1]
    assert sorted((dict(levels)["A"], edge) for levels, edge in cases) == [(0, "fall"), (0, "rise"),
                                                                          (1, "fall"), (1, "rise")]


# synthetic disables

def held_wave(settled, shape, input_edge="rise"):
    """Input ramp 100 to 200 ps over 1 ns in 1 ps steps, and a holding current of settled times
    shape(time)."""
    times = [index * 1e-12 for index in range(0, 1001)]
    first, last = (0.0, VDD) if input_edge == "rise" else (VDD, 0.0)
    signal_in = [first + (last - first) * min(max((time - 100e-12) / 100e-12, 0.0), 1.0) for time in times]
    return Waveform(tuple(times), {"in": tuple(signal_in), "out": tuple(0.8 for _ in times),
                                   "held": tuple(settled * shape(time) for time in times)})


def falling(start, end):
    return lambda time: min(max((end - time) / (end - start), 0.0), 1.0)


@pytest.mark.parametrize("settled", [81e-6, -65e-6])
def test_disable_known(settled):
    print(f"current of {settled * 1e6:g} uA falls straight over 200 to 300 ps: 10 % at 290 ps, "
          "140 ps after the input's 50 %, 80 to 20 % over 60 ps")
    found = measure.disable_delay(held_wave(settled, falling(200e-12, 300e-12)), VDD, "rise", settled, "synthetic")
    assert found.delay * 1e12 == pytest.approx(140.0, abs=1e-6)
    assert found.slew * 1e12 == pytest.approx(60.0, abs=1e-6)


@pytest.mark.parametrize("rest", [0.5, 0.2, 0.11])
def test_current_that_never_falls_to_ten_percent_fails(rest):
    print(f"a current that settles at {rest:.0%} of its value fails, and never gives a delay of zero")
    shape = lambda time: max(falling(200e-12, 300e-12)(time), rest)
    with pytest.raises(MeasureError, match="never falls to 10%"):
        measure.disable_delay(held_wave(81e-6, shape), VDD, "rise", 81e-6, "synthetic")


def test_current_just_under_ten_percent_passes():
    print("a current that settles at 9.9 % of its value has fallen through 10 %")
    shape = lambda time: max(falling(200e-12, 300e-12)(time), 0.099)
    found = measure.disable_delay(held_wave(81e-6, shape), VDD, "rise", 81e-6, "synthetic")
    assert found.delay * 1e12 == pytest.approx(140.0, abs=1e-6)


def test_disable_takes_the_last_fall():
    print("a current that dips under 10 % at 250 ps, comes back to half and falls again at 400 ps "
          "ends the disable on its last fall")
    def shape(time):
        if time < 400e-12:
            return max(falling(200e-12, 250e-12)(time), 0.5 if time > 300e-12 else 0.0)
        return falling(400e-12, 500e-12)(time) * 0.5
    found = measure.disable_delay(held_wave(81e-6, shape), VDD, "rise", 81e-6, "synthetic")
    assert found.delay * 1e12 == pytest.approx(480.0 - 150.0, abs=1e-6)


@pytest.mark.parametrize("settled", [0.0, math.nan, math.inf, True, "81u", None])
def test_garbled_settled_current_fails(settled):
    print(f"a settled current of {settled!r} is refused")
    with pytest.raises(MeasureError, match="no driver current"):
        measure.disable_delay(held_wave(81e-6, falling(200e-12, 300e-12)), VDD, "rise", settled, "synthetic")


@pytest.mark.parametrize("factor", [0.85, -1.0])
def test_current_not_settled_at_start_fails(factor):
    print(f"a wave whose current starts at {factor:g} of the settled value fails")
    with pytest.raises(MeasureError, match="starts at"):
        measure.disable_delay(held_wave(81e-6 * factor, falling(200e-12, 300e-12)), VDD, "rise", 81e-6,
                              "synthetic")


def test_swapped_input_edge_fails():
    print("a disable timed on the wrong input edge finds no input crossing")
    with pytest.raises(MeasureError, match="input never falls"):
        measure.disable_delay(held_wave(81e-6, falling(200e-12, 300e-12)), VDD, "fall", 81e-6, "synthetic")


# decks and circuits

def test_enable_deck_starts_at_the_opposite_rail():
    print("the enable deck sets Z by .ic to the rail it leaves, and has no pull")
    netlist = spice.Netlist("EBUFN_X2", "", ("A", "EN_N", "Z", "VDD", "VSS"))
    text = decks.table_deck(netlist, SS, "models.lib", "EN_N", "Z", (("A", 1),), "fall", [(10e-12, 2e-15)],
                            "point", start=0.0)
    assert ".ic v(out)=0" in text
    assert "rpull" not in text
    assert ".ic" not in decks.table_deck(netlist, SS, "models.lib", "A", "Z", (("EN_N", 0),), "rise",
                                         [(10e-12, 2e-15)], "point")


def disable_run(tmp_path, netlist, three, slews):
    """rest level, settled current and disables of one disable deck, run here."""
    kit = spice.kit_files()
    deck = decks.disable_deck(netlist, SS, kit.models, three.pin, three.output, three.levels, three.level,
                              three.disable_edge, slews, "point")
    values = spice.run(tmp_path, "disable.sp", deck, ("rest", "held_settled"),
                       {f"{netlist.cell}.spice": netlist.text}, kit)
    disables = [measure.disable_delay(measure.read_wrdata(tmp_path / f"point{index}", run.HELD, run.HELD_VECTORS),
                                      SS.vdd, three.disable_edge, values["held_settled"], f"slew {slew}")
                for index, slew in enumerate(slews)]
    return values["rest"], values["held_settled"], disables


def test_weak_driver_far_from_its_rail_is_timed_by_its_current(tmp_path):
    print("a TINV_X1 stage analogue with A = 0 rests far below VDD against 10 kohm at ss, and its disable "
          "is still timed by the driver's current, at a fast and a slow EN_N")
    path = REVIEW / "tinv_x1_analogue.spice"
    text = path.read_text()
    netlist = spice.Netlist("tinv_x1_analogue", text, spice.subckt_ports(text, "tinv_x1_analogue", path))
    three = ThreeState("EN_N", "Z", (("A", 0),), 1, "fall")
    rest, settled, disables = disable_run(tmp_path, netlist, three, [20e-12, 2.5e-9])
    print(f"rest {rest:.3f} V, settled {settled * 1e6:.1f} uA, disables "
          + ", ".join(f"{found.delay * 1e12:.1f} ps" for found in disables))
    assert SS.vdd - rest > 0.1 * SS.vdd
    assert settled == pytest.approx(rest / decks.PULL, rel=0.01)
    for found in disables:
        assert 0 < found.delay < 1e-9
        assert found.slew > 0


def kit_ebufn(load):
    """The kit's extracted ebufn_2 inside a wrapper with load on Z, in our pin order."""
    path = kitcells.extract(("sg13g2_ebufn_2",))["sg13g2_ebufn_2"]
    text = Path(path).read_text()
    ports = spice.subckt_ports(text, "sg13g2_ebufn_2", path)
    nodes = {"Z": "Z", "A": "A", "TE_B": "EN_N", "VDD": "VDD", "VSS": "VSS"}
    wrapper = (f"{text}\n.subckt kit_ebufn A EN_N Z VDD VSS\n"
               f"x1 {' '.join(nodes[port] for port in ports)} sg13g2_ebufn_2\n"
               f"cload Z 0 {load:g}\n.ends kit_ebufn\n")
    return spice.Netlist("kit_ebufn", wrapper, ("A", "EN_N", "Z", "VDD", "VSS"))


def test_kit_like_disable_at_5ff_is_the_drivers(tmp_path):
    print("the kit's ebufn_2 at ss 125 C with A = 1 and 5 fF on Z: the driver lets go in a few tens of ps, "
          "as without the load, and not in the 132.9 ps that a series source on a pulled and loaded Z gives")
    three = ThreeState("EN_N", "Z", (("A", 1),), 1, "fall")
    _, _, loaded = disable_run(tmp_path / "loaded", kit_ebufn(5e-15), three, [20e-12])
    _, _, bare = disable_run(tmp_path / "bare", kit_ebufn(0), three, [20e-12])
    print(f"disable {loaded[0].delay * 1e12:.1f} ps with 5 fF, {bare[0].delay * 1e12:.1f} ps without")
    assert 0 < loaded[0].delay < 60e-12
    assert loaded[0].delay * 1e12 == pytest.approx(bare[0].delay * 1e12, abs=0.05)


# records and Liberty

def three_state_record():
    """A record of EBUFN_X2 from made-up tables: A's arc from its state, and for EN_N a different
    figure in each side state and kind, so a swapped edge shows."""
    slews, loads = run.grid(EBUFN)
    size = len(slews) * len(loads)
    (a_state,) = states.states(EBUFN, "A", "Z")
    full = {a_state: {edge: [measure.Point(100e-12 + offset, 50e-12, 5e-15)] * size
                      for edge, offset in (("rise", 1e-12), ("fall", 2e-12))}}
    low, high = states.three_states(EBUFN, "EN_N", "Z")
    three = {(low, "enable"): [measure.Point(80e-12, 30e-12, 12e-15)] * size,
             (high, "enable"): [measure.Point(40e-12, 35e-12, 13e-15)] * size,
             (low, "disable"): [measure.Disable(54e-12, 20e-12)] * len(slews),
             (high, "disable"): [measure.Disable(25e-12, 11e-12)] * len(slews)}
    capacitances = {pin: {edge: [3e-15] for edge in states.EDGES} for pin in ("A", "EN_N")}
    quiet = {("A", (("EN_N", 1),), edge): [2e-15] * len(slews) for edge in states.EDGES}
    quiet.update({("EN_N", (("A", level),), "rise"): [-2e-15 - level * 1e-16] * len(slews) for level in (0, 1)})
    off = {"Z": {"rise": [5.7e-15, 5.6e-15], "fall": [5.4e-15, 5.5e-15]}}
    netlist = spice.Netlist("EBUFN_X2", "* made up\n", ("A", "EN_N", "Z", "VDD", "VSS"))
    return run.cell_record(EBUFN, SS, netlist, full, capacitances, [1e-9, 0.75e-9, 0.8e-9, 0.9e-9], quiet,
                           three=three, off=off)


def test_three_state_arcs_take_their_edges():
    print("enable rise from A = 1, enable fall from A = 0; disable rise from A = 0, disable fall from A = 1")
    arcs = {arc["type"]: arc for arc in three_state_record()["outputs"]["Z"]["arcs"]}
    enable, disable = arcs["three_state_enable"], arcs["three_state_disable"]
    assert (enable["rise"]["delay"][0][0], enable["fall"]["delay"][0][0]) == (40e-12, 80e-12)
    assert (disable["rise"]["delay"][0][0], disable["fall"]["delay"][0][0]) == (54e-12, 25e-12)
    assert (disable["rise"]["slew"][3][6], disable["fall"]["slew"][6][0]) == (20e-12, 11e-12)
    assert (enable["sense"], disable["sense"]) == ("negative_unate", "positive_unate")
    assert "energy" not in disable["rise"]


def test_disable_fills_every_load():
    print("the disable does not depend on the load, so each row holds one value")
    (disable,) = [arc for arc in three_state_record()["outputs"]["Z"]["arcs"] if arc["type"] == "three_state_disable"]
    for edge in states.EDGES:
        for quantity in ("delay", "slew"):
            assert all(len(set(row)) == 1 for row in disable[edge][quantity])


def test_missing_disable_table_fails():
    print("a record with no disable for A = 1 fails")
    _, high = states.three_states(EBUFN, "EN_N", "Z")
    slews, loads = run.grid(EBUFN)
    three = {(state, kind): [measure.Disable(1e-12, 1e-12)] * len(slews) if kind == "disable"
             else [measure.Point(1e-12, 1e-12, 1e-15)] * len(slews) * len(loads)
             for state in states.three_states(EBUFN, "EN_N", "Z") for kind in ("enable", "disable")}
    del three[high, "disable"]
    with pytest.raises(run.CharacteriseError, match="no disable table for A"):
        run.three_state_arcs(EBUFN, "Z", "EN_N", three, slews, loads)


def test_three_state_liberty_round_trip(tmp_path):
    print("Z reads back with three_state EN_N, its off capacitance, an enable and a disable group, "
          "and EN_N's disable energy on the pin itself")
    path = tmp_path / "tri.lib"
    path.write_text(liberty.library_text(SS, [three_state_record()], "test"))
    library = libertyfile.read(path)
    pin = libertyfile.pin(library, "EBUFN_X2", "Z")
    assert libertyfile.unwrap(pin.get("three_state")) == "EN_N"
    assert float(pin["rise_capacitance"]) * 1e3 == pytest.approx(5.7, abs=1e-9)
    assert float(pin["fall_capacitance"]) * 1e3 == pytest.approx(5.5, abs=1e-9)
    enable = libertyfile.timing_group(library, "EBUFN_X2", "Z", "EN_N", "three_state_enable")
    disable = libertyfile.timing_group(library, "EBUFN_X2", "Z", "EN_N", "three_state_disable")
    assert libertyfile.grid_value(enable, "cell_rise", 0, 0)[0] == pytest.approx(0.04, abs=1e-12)
    assert libertyfile.grid_value(disable, "cell_fall", 6, 6)[0] == pytest.approx(0.025, abs=1e-12)
    assert libertyfile.grid_value(disable, "fall_transition", 0, 0)[0] == pytest.approx(0.011, abs=1e-12)
    related = [libertyfile.unwrap(group.get("related_pin")) for group in pin.get_groups("internal_power")]
    assert related == ["A", "EN_N"]
    powers = libertyfile.pin(library, "EBUFN_X2", "EN_N").get_groups("internal_power")
    assert [libertyfile.unwrap(group.get("when")) for group in powers] == ["!A", "A"]
    assert all(not group.get_groups("fall_power") and len(group.get_groups("rise_power")) == 1 for group in powers)
    whens = [libertyfile.unwrap(group.get("when")) for group in library.get_groups("cell")[0].get_groups("leakage_power")]
    assert whens == ["!A&!EN_N", "!A&EN_N", "A&!EN_N", "A&EN_N"]


def test_missing_off_capacitance_fails(monkeypatch):
    print("a three-state output without its capacitance while off is refused")
    original = run.cell_record
    monkeypatch.setattr(run, "cell_record", lambda *args, **keywords: original(*args, **dict(keywords, off={})))
    with pytest.raises(run.CharacteriseError, match="no capacitance with the driver off"):
        three_state_record()


def test_unknown_timing_type_fails(tmp_path):
    print("an arc of an unknown timing type is refused by the writer")
    record = three_state_record()
    record["outputs"]["Z"]["arcs"][0]["type"] = "three_state"
    with pytest.raises(liberty.LibertyError, match="unknown timing type"):
        liberty.library_text(SS, [record], "test")


def test_verilog_three_state_path(tmp_path):
    print("EBUFN_X2's EN_N path takes six delays, 01 10 0z z1 1z z0, from the enable and disable groups")
    path = tmp_path / "tri.lib"
    path.write_text(liberty.library_text(SS, [three_state_record()], "test"))
    verilog.write([EBUFN], tmp_path / "out", path)
    text = (tmp_path / "out" / "EBUFN_X2.v").read_text()
    assert "    (A => Z) = (0.101, 0.102);\n" in text
    assert "    (EN_N => Z) = (0.040, 0.080, 0.054, 0.040, 0.025, 0.080);\n" in text


def test_verilog_three_state_path_needs_both_groups(tmp_path):
    print("a Liberty file without the disable group fails the Verilog writer")
    path = tmp_path / "tri.lib"
    text = liberty.library_text(SS, [three_state_record()], "test")
    path.write_text(text.replace("three_state_disable", "combinational"))
    with pytest.raises(verilog.VerilogError, match="0 unconditional three_state_disable timing groups"):
        verilog.write([EBUFN], tmp_path / "out", path)


def floating_wave(end):
    """A falls over 100 to 200 ps while Z, off, drifts from 0 V to end by charge sharing."""
    times = [index * 1e-12 for index in range(0, 1001)]
    signal_in = [VDD * min(max((200e-12 - time) / 100e-12, 0.0), 1.0) for time in times]
    signal_out = [end * min(max((time - 150e-12) / 100e-12, 0.0), 1.0) for time in times]
    return Waveform(tuple(times), {"in": tuple(signal_in), "out": tuple(signal_out),
                                   "supply": tuple(-1e-9 for _ in times), "load": tuple(0.0 for _ in times)})


def test_floating_output_may_move():
    print("an output that is off may end 0.34 V from where it started; one that is driven may not")
    wave = floating_wave(0.34)
    energy = measure.quiet_energy(wave, VDD, "fall", (1e-9, 1e-9), "synthetic", floating=True)
    assert energy * 1e15 == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(MeasureError, match="not back at 0 V"):
        measure.quiet_energy(wave, VDD, "fall", (1e-9, 1e-9), "synthetic")


def test_floating_output_still_starts_at_a_rail():
    print("an output that is off but starts at mid-rail fails, as .ic should have set it")
    times = [index * 1e-12 for index in range(0, 1001)]
    wave = floating_wave(0.0)
    wave = Waveform(wave.time, dict(wave.columns, out=tuple(0.5 for _ in times)))
    with pytest.raises(MeasureError, match="not near a rail"):
        measure.quiet_energy(wave, VDD, "fall", (1e-9, 1e-9), "synthetic", floating=True)


def test_off_quiet_tables_start_low_and_float():
    print("A's tables with EN_N high start Z at 0 V and let it float; EN_N's disable tables float after the edge")
    netlist = spice.Netlist("EBUFN_X2", "", ("A", "EN_N", "Z", "VDD", "VSS"))
    jobs = run.quiet_jobs(EBUFN, netlist, SS)
    a_jobs = [job for job in jobs if job.pin == "A"]
    en_jobs = [job for job in jobs if job.pin == "EN_N"]
    assert sorted(job.input_edge for job in a_jobs) == ["fall", "rise"]
    assert all(job.start == 0.0 and job.floating for job in a_jobs)
    assert sorted(job.levels for job in en_jobs) == [(("A", 0),), (("A", 1),)]
    assert all(job.input_edge == "rise" and job.start is None and job.floating for job in en_jobs)
