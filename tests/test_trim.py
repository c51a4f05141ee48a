import pytest

from sprig import trim

HEADER = """.lib something
.option seed=3
.temp -30
.param vdd=1.62
.param vddio=3.0
"""


@pytest.mark.parametrize("error, code", [(0, 8), (13, 8), (15, 7), (28, 7), (56, 6), (-28, 9), (-84, 11), (400, 0), (-400, 15)])
def test_code_moves_against_the_error_by_its_step(error, code):
    # one code is 0.4 % of 7 V, 28 mV
    assert trim.code_for(error) == code


def test_header_takes_the_trim_conditions():
    text = trim.header_at(HEADER, temperature=27, supplies=trim.NOMINAL)
    assert ".temp 27\n" in text and ".param vdd=1.8\n" in text and ".param vddio=3.3\n" in text
    assert ".option seed=3" in text and "-30" not in text


def test_header_without_a_temperature_fails():
    with pytest.raises(trim.TrimError):
        trim.header_at(HEADER.replace(".temp -30\n", ""), temperature=27)


def test_deck_sets_the_code_and_the_input():
    text = trim.deck(HEADER, "/tmp/cells.spice", 0.9, 6)
    assert ".param code=6 vin0=0.9" in text and "vvin vinsrc 0 0.9" in text
    assert text.splitlines()[0].startswith("trim run") and text.rstrip().endswith(".end")
