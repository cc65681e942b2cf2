# Liberty reader tests

from pathlib import Path

import pytest

from kadensemux import libertyfile
from kadensemux.libertyfile import LibertyFileError

CASE = Path(__file__).parent / "cases" / "liberty" / "mux2.lib"
D0_RISE = 'values ("0.061, 0.075, 0.098", "0.065, 0.080, 0.103", "0.090, 0.106, 0.127");'
D0_INDEX = 'index_1 ("0.01, 0.03, 0.08");'

# delays at the grid point (2, 2) of each unconditional arc to Y, in ns
DELAYS = {"D0": (0.127, 0.141), "D1": (0.128, 0.144), "S": (0.163, 0.176)}


def timing_block(text, pin):
    """The first timing group of pin in text, with its closing line."""
    start = text.rindex("      timing () {\n", 0, text.index(f'related_pin : "{pin}";'))
    end = text.index("\n      }\n", start) + len("\n      }\n")
    return text[start:end]


def edited(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text, f"case line '{old}' is gone"
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new, 1))
    return libertyfile.read(path)


def d0_rise(library, row=2, column=2):
    return libertyfile.grid_value(libertyfile.timing_group(library, "MUX2_X1", "Y", "D0"), "cell_rise", row, column)


# files and cells

def test_read_filters_cells():
    print("read: the case file holds MUX2_X1, and a filter for INV_X1 leaves it out")
    assert libertyfile.has_cell(libertyfile.read(CASE), "MUX2_X1")
    assert not libertyfile.has_cell(libertyfile.read(CASE, ["INV_X1"]), "MUX2_X1")


def test_missing_file_fails(tmp_path):
    print("read: a missing Liberty file fails")
    with pytest.raises(LibertyFileError, match="Liberty file missing: .*absent.lib"):
        libertyfile.read(tmp_path / "absent.lib")


def test_garbled_file_fails(tmp_path):
    print("read: a Liberty file cut off inside a cell fails")
    path = tmp_path / "cut.lib"
    path.write_text(CASE.read_text()[:2000])
    with pytest.raises(LibertyFileError, match="cut.lib: Liberty not readable"):
        libertyfile.read(path)


def test_unknown_cell_and_pin_fail():
    print("pin: a cell NOKIT_X1 and a pin D2 that the file lacks both fail")
    library = libertyfile.read(CASE)
    with pytest.raises(LibertyFileError, match="Liberty has no cell NOKIT_X1"):
        libertyfile.pin(library, "NOKIT_X1", "Y")
    with pytest.raises(LibertyFileError, match="Liberty cell MUX2_X1 has no pin D2"):
        libertyfile.pin(library, "MUX2_X1", "D2")


# timing groups

@pytest.mark.parametrize("related", sorted(DELAYS))
def test_timing_group_of_own_pin(related):
    print(f"timing group: {related} to Y reads its own unconditional table, {DELAYS[related]} ns")
    group = libertyfile.timing_group(libertyfile.read(CASE), "MUX2_X1", "Y", related)
    rise = libertyfile.grid_value(group, "cell_rise", 2, 2)
    fall = libertyfile.grid_value(group, "cell_fall", 2, 2)
    assert (rise[0], fall[0]) == DELAYS[related]
    assert rise[1:] == fall[1:] == (0.08, 0.01)


def test_two_unconditional_groups_fail(tmp_path):
    print("timing group: a second unconditional D0 to Y group with other delays must fail")
    block = timing_block(CASE.read_text(), "D0")
    library = edited(tmp_path, block, block + block.replace("0.127", "0.131"))
    with pytest.raises(LibertyFileError,
                       match=r"arc MUX2_X1 D0->Y: found 2 unconditional combinational timing groups, expected 1"):
        libertyfile.timing_group(library, "MUX2_X1", "Y", "D0")


def test_conditional_group_alone_fails(tmp_path):
    print("timing group: a D0 arc whose only group is conditional has no unconditional group and fails")
    library = edited(tmp_path, 'related_pin : "D0";', 'related_pin : "D0";\n        when : "!S";')
    with pytest.raises(LibertyFileError, match=r"arc MUX2_X1 D0->Y: found 0 unconditional combinational timing groups"):
        libertyfile.timing_group(library, "MUX2_X1", "Y", "D0")


def test_arc_without_group_fails():
    print("timing group: an arc from the output itself has no group and fails")
    with pytest.raises(LibertyFileError, match=r"arc MUX2_X1 Y->Y: found 0"):
        libertyfile.timing_group(libertyfile.read(CASE), "MUX2_X1", "Y", "Y")


# tables

@pytest.mark.parametrize("point", [(2, 2), (0, 0), (0, 2), (2, 0)])
def test_grid_corners(point):
    print(f"grid: the point {point} of a 3x3 table is read with its index values")
    expected = {(2, 2): (0.127, 0.08, 0.01), (0, 0): (0.061, 0.01, 0.001),
                (0, 2): (0.098, 0.01, 0.01), (2, 0): (0.090, 0.08, 0.001)}
    assert d0_rise(libertyfile.read(CASE), *point) == expected[point]


@pytest.mark.parametrize("point", [(3, 0), (0, 3), (-1, 0), (0, -1)])
def test_point_past_grid_fails(point):
    print(f"grid: the point {point}, one step past a 3x3 table, must fail")
    with pytest.raises(LibertyFileError, match=rf"no grid point \({point[0]}, {point[1]}\)"):
        d0_rise(libertyfile.read(CASE), *point)


SHAPES = {
    "column more": ('values ("0.061, 0.075, 0.098, 0.2", "0.065, 0.080, 0.103, 0.2", "0.090, 0.106, 0.127, 0.2");',
                    r"\(3, 4\) values for indexes of 3 and 3"),
    "column less": ('values ("0.061, 0.075", "0.065, 0.080", "0.090, 0.106");',
                    r"\(3, 2\) values for indexes of 3 and 3"),
    "row more": ('values ("0.061, 0.075, 0.098", "0.065, 0.080, 0.103", "0.090, 0.106, 0.127", "0.1, 0.2, 0.3");',
                 r"\(4, 3\) values for indexes of 3 and 3"),
    "row less": ('values ("0.061, 0.075, 0.098", "0.065, 0.080, 0.103");',
                 r"\(2, 3\) values for indexes of 3 and 3"),
}


@pytest.mark.parametrize("shape", sorted(SHAPES))
def test_values_shape_differs_from_index(tmp_path, shape):
    values, message = SHAPES[shape]
    print(f"grid: values with one {shape} than the 3x3 index must fail, even at the point (0, 0)")
    library = edited(tmp_path, D0_RISE, values)
    with pytest.raises(LibertyFileError, match=rf"cell_rise table has {message}"):
        d0_rise(library, 0, 0)


@pytest.mark.parametrize("index", ['index_1 ("0.01, 0.03");', 'index_1 ("0.01, 0.03, 0.08, 0.2");'])
def test_index_shape_differs_from_values(tmp_path, index):
    print(f"grid: 3x3 values under the index {index} must fail, even at the point (0, 0)")
    block = timing_block(CASE.read_text(), "D0")
    library = edited(tmp_path, block, block.replace(D0_INDEX, index, 1))
    with pytest.raises(LibertyFileError, match=r"cell_rise table has \(3, 3\) values for indexes of [24] and 3"):
        d0_rise(library, 0, 0)


GARBLED = {
    "a letter in values": (D0_RISE, D0_RISE.replace("0.075", "x"), "is not a grid of numbers"),
    "a ragged row": (D0_RISE, D0_RISE.replace("0.065, 0.080, 0.103", "0.065, 0.080"), "is not a grid of numbers"),
    "a nan value": (D0_RISE, D0_RISE.replace("0.127", "nan"), r"has nan at \(2, 2\)"),
    "a word in index_1": (D0_INDEX, 'index_1 ("0.01, fast, 0.08");', "is not a grid of numbers"),
    "no values": (D0_RISE, "", "has no values"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_table_fails(tmp_path, case):
    old, new, message = GARBLED[case]
    print(f"grid: a D0 cell_rise table with {case} must fail")
    block = timing_block(CASE.read_text(), "D0")
    library = edited(tmp_path, block, block.replace(old, new, 1))
    with pytest.raises(LibertyFileError, match=rf"cell_rise table of D0 {message}"):
        d0_rise(library)


def test_table_count_fails(tmp_path):
    print("grid: a D0 group with no cell_fall table, and one with two, both fail")
    block = timing_block(CASE.read_text(), "D0")
    fall = block[block.index("        cell_fall"):block.index("\n      }\n") + 1]
    for text in (block.replace(fall, ""), block.replace(fall, fall + fall)):
        library = edited(tmp_path, block, text)
        group = libertyfile.timing_group(library, "MUX2_X1", "Y", "D0")
        with pytest.raises(LibertyFileError, match="timing group of D0 has no single cell_fall table"):
            libertyfile.grid_value(group, "cell_fall", 2, 2)


# leakage states

LEAKAGE = """\
library (tiny) {
  cell (EBUFN_X2) {
    leakage_power () { value : 919.2; }
    leakage_power () { value : 754.1; when : "!A&EN_N"; }
    leakage_power () { value : VALUE; when : "A&EN_N"; }
  }
}
"""


def leakage_library(tmp_path, value="921.9"):
    path = tmp_path / "leakage.lib"
    path.write_text(LEAKAGE.replace("VALUE", value))
    return libertyfile.read(path)


def test_leakage_groups_in_file_order(tmp_path):
    print("leakage groups: each when with its value, the default group's when as None, in file order")
    groups = libertyfile.leakage_groups(leakage_library(tmp_path), "EBUFN_X2")
    assert groups == [(None, 919.2), ("!A&EN_N", 754.1), ("A&EN_N", 921.9)]


@pytest.mark.parametrize("value", ['"many"', "nan"])
def test_leakage_group_without_number_fails(tmp_path, value):
    print(f"leakage groups: a value of {value} fails with its state")
    with pytest.raises(LibertyFileError, match="EBUFN_X2 leakage_power when A&EN_N"):
        libertyfile.leakage_groups(leakage_library(tmp_path, value), "EBUFN_X2")


def test_leakage_groups_of_missing_cell_fail(tmp_path):
    print("leakage groups: a cell the library does not hold fails")
    with pytest.raises(LibertyFileError, match="no cell INV_X1"):
        libertyfile.leakage_groups(leakage_library(tmp_path), "INV_X1")
