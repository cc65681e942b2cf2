# Liberty cross-check tests

import dataclasses

import pytest

from kadensemux.characterise import crosscheck
from kadensemux.characterise.crosscheck import CrosscheckError

INVERTER, MUX = crosscheck.CASES

TINY_LIBERTY = """\
library (tiny) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.08, 0.2");
    index_2 ("0.025, 0.05");
  }
  cell (INV_X1) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.08, 0.2");
          index_2 ("0.025, 0.05");
          values ("0.11, 0.16", "0.15, 0.23");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.08, 0.2");
          index_2 ("0.025, 0.05");
          values ("0.09, 0.14", "0.13, 0.21");
        }
      }
    }
  }
}
"""

# the inverter case moved onto the tiny table's 200 ps, 50 fF point
TINY_CASE = dataclasses.replace(INVERTER, row=1, column=1)


def tiny_folder(tmp_path, text=TINY_LIBERTY):
    (tmp_path / INVERTER.liberty).write_text(text)
    return tmp_path


def mux_values(up, down):
    values = {name: (1.08 if rail == "high" else 0.0) for name, rail in MUX.levels}
    values.update(up_delay=up, down_delay=down, up_s_slew=500e-12, down_s_slew=500e-12)
    return values


# ratio limit

@pytest.mark.parametrize("table", [105e-12, 95e-12])
def test_ratio_at_limit_passes(table):
    print(f"lib-check: table {table * 1e12:g} ps against deck 100 ps is exactly at the limit and passes")
    share, ok = crosscheck.ratio(table, 100e-12)
    assert ok and share == pytest.approx(table / 100e-12)


@pytest.mark.parametrize("table", [105.01e-12, 94.99e-12])
def test_ratio_past_limit_fails(table):
    print(f"lib-check: table {table * 1e12:g} ps against deck 100 ps is past the limit and must fail")
    _, ok = crosscheck.ratio(table, 100e-12)
    assert not ok


# Liberty reading

def test_table_value(tmp_path):
    print("lib-check: the tiny Liberty gives cell_fall 210 ps at 200 ps, 50 fF")
    assert crosscheck.table_value(TINY_CASE, tiny_folder(tmp_path)) == pytest.approx(210e-12)


def test_missing_liberty_fails(tmp_path):
    print("lib-check: a folder without the Liberty file must fail")
    with pytest.raises(CrosscheckError, match="Liberty file missing"):
        crosscheck.table_value(TINY_CASE, tmp_path)


def test_garbled_liberty_fails(tmp_path):
    print("lib-check: a Liberty file cut off in its first cell must fail")
    folder = tiny_folder(tmp_path, TINY_LIBERTY[:TINY_LIBERTY.index("pin (Y)")])
    with pytest.raises(CrosscheckError, match="Liberty not readable"):
        crosscheck.table_value(TINY_CASE, folder)


def test_stated_slew_off_index_fails(tmp_path):
    print("lib-check: a case written for 210 ps where the Liberty index says 200 ps must fail")
    case = dataclasses.replace(TINY_CASE, slew=0.21)
    with pytest.raises(CrosscheckError, match="has slew 0.2 at cell_fall"):
        crosscheck.table_value(case, tiny_folder(tmp_path))


def test_grid_within_limit_passes():
    print("lib-check: a Liberty index 0.1 % off the stated slew and load passes")
    crosscheck.check_grid(INVERTER, INVERTER.slew * 1.001, INVERTER.load * 0.999)


def test_grid_past_limit_fails():
    print("lib-check: a Liberty load index 0.11 % off the stated load must fail")
    with pytest.raises(CrosscheckError, match="has load"):
        crosscheck.check_grid(INVERTER, INVERTER.slew, INVERTER.load * 1.0011)


# deck results

@pytest.mark.parametrize("up,down", [(392e-12, 427e-12), (427e-12, 392e-12)])
def test_greatest_state_delay_taken(up, down):
    print(f"lib-check: S rising {up * 1e12:g} ps and S falling {down * 1e12:g} ps give 427 ps")
    assert crosscheck.deck_delay(MUX, mux_values(up, down)) == 427e-12


def test_negative_delay_fails():
    print("lib-check: an output that crossed 50 % before the input must fail")
    with pytest.raises(CrosscheckError, match="down_delay is -20.0 ps"):
        crosscheck.deck_delay(MUX, mux_values(392e-12, -20e-12))


def test_levels_on_rails_pass():
    print("lib-check: every start and end level exactly on its rail passes")
    crosscheck.check_levels(MUX, mux_values(392e-12, 427e-12))


def test_output_off_rail_fails():
    print("lib-check: Y of the S falling instance ending at 0.9 V of 1.08 V must fail")
    values = mux_values(392e-12, 427e-12)
    values["down_y_end"] = 0.9
    with pytest.raises(CrosscheckError, match="down_y_end is 0.900 V"):
        crosscheck.check_levels(MUX, values)


def test_missing_measure_fails():
    print("lib-check: a deck result without the S falling delay must fail")
    values = mux_values(392e-12, 427e-12)
    del values["down_delay"]
    with pytest.raises(CrosscheckError, match="measure down_delay missing"):
        crosscheck.deck_delay(MUX, values)


def test_input_slew_off_grid_fails():
    print("lib-check: an input ramp whose whole 0-100 % time is the slew (300 ps at 20-80 %) must fail")
    values = mux_values(392e-12, 427e-12)
    values["up_s_slew"] = 300e-12
    with pytest.raises(CrosscheckError, match="up_s_slew is 300.0 ps"):
        crosscheck.check_slews(MUX, values)

