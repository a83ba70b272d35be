import pytest

from obwire.checks import extraction
from obwire.kit import open_kit
from obwire.wires.draw import WireSpec
from obwire.wires.techlef import TechLefError, read

SMALL = """VERSION 5.7 ;
UNITS
  TIME NANOSECONDS 1 ;
  CAPACITANCE PICOFARADS 1 ;   # pF
  RESISTANCE OHMS 1 ;
  DATABASE MICRONS 1000 ;
END UNITS

LAYER met1
  TYPE ROUTING ;
  PROPERTY LEF58_TYPE "TYPE ROUTING ; # not a comment" ;
  EDGECAPACITANCE 40.567E-6 ;
  CAPACITANCE CPERSQDIST 25.7784E-6 ;
  # RESISTANCE RPERSQ 0.2 ;
  RESISTANCE RPERSQ 0.125 ;
END met1

{met2}
VIA M1M2_PR DEFAULT
  LAYER met1 ;
  RECT -0.16 -0.13 0.16 0.13 ;
END M1M2_PR

END LIBRARY
"""
MET2 = """LAYER met2
  TYPE ROUTING ;
  EDGECAPACITANCE 37.759E-6 ;
  CAPACITANCE CPERSQDIST 16.9423E-6 ;
  RESISTANCE RPERSQ 0.125 ;
END met2
"""
SMALL = SMALL.replace("{met2}", MET2)


def write(tmp_path, text):
    path = tmp_path / "small.tlef"
    path.write_text(text)
    return path


# KIT

def test_kit_nominal_met1():
    met1 = read(open_kit().tech_lef("nom")).layer("met1")
    assert met1.sheet_resistance == pytest.approx(0.125, rel=1e-12)
    assert met1.area_capacitance == pytest.approx(25.7784e-18, rel=1e-12)
    assert met1.edge_capacitance == pytest.approx(40.567e-18, rel=1e-12)


def test_hand_calculation_met1_long():
    estimate = extraction.estimate(WireSpec("met1", 0.14, 2000.0), read(open_kit().tech_lef("nom")))
    assert estimate.resistance == pytest.approx(1785.714, abs=0.001)          # 0.125 * 2000 / 0.14
    assert estimate.capacitance == pytest.approx(169.497e-15, abs=0.001e-15)  # 7.218 + 162.279 fF


def test_small_file_skips_comments_and_via_layers(tmp_path):
    tech = read(write(tmp_path, SMALL))
    assert tech.layer("met1").sheet_resistance == 0.125
    assert tech.layer("met2").edge_capacitance == pytest.approx(37.759e-18)
    assert tech.database == 1000


def test_unit_factors_set_precision_only(tmp_path):
    text = SMALL.replace("PICOFARADS 1 ", "PICOFARADS 1000 ").replace("OHMS 1 ", "OHMS 100 ")
    met1 = read(write(tmp_path, text)).layer("met1")
    assert met1.sheet_resistance == 0.125
    assert met1.area_capacitance == pytest.approx(25.7784e-18)


# BROKEN FILES

@pytest.mark.parametrize("old, new, words", [
    ("  EDGECAPACITANCE 40.567E-6 ;\n", "", ["met1", "EDGECAPACITANCE", "has no"]),
    ("  RESISTANCE RPERSQ 0.125 ;\nEND met1", "  RESISTANCE RPERSQ 0.125 ;\n  RESISTANCE RPERSQ 0.13 ;\nEND met1",
     ["met1", "RESISTANCE RPERSQ", "twice"]),
    (MET2, MET2.replace("met2", "met3"), ["no layer met2"]),
    (MET2, MET2 + MET2, ["layer met2", "defined twice"]),
    ("END met2", "END met3", ["met2", "closed by END met3"]),
    ("CPERSQDIST 25.7784E-6", "CPERSQDIST 25.77.84E-6", ["met1", "CAPACITANCE CPERSQDIST", "not a number"]),
    ("CPERSQDIST 25.7784E-6", "CPERSQDIST 25.7784E-6 0.1", ["met1", "CAPACITANCE CPERSQDIST", "one number"]),
    ("RPERSQ 0.125 ;\nEND met1", "RPERSQ -0.125 ;\nEND met1", ["met1", "RESISTANCE RPERSQ", "positive"]),
    ("  CAPACITANCE PICOFARADS 1 ;   # pF\n", "", ["UNITS", "CAPACITANCE PICOFARADS"]),
    ("  RESISTANCE OHMS 1 ;\n", "  # RESISTANCE OHMS 1 ;\n", ["UNITS", "RESISTANCE OHMS"]),
    ("CAPACITANCE PICOFARADS 1", "CAPACITANCE PICOFARADS one", ["UNITS CAPACITANCE", "not a number"]),
    ('"TYPE ROUTING ; # not a comment" ;', '"TYPE ROUTING ;', ["string is not closed"]),
])
def test_broken_file_fails(tmp_path, old, new, words):
    assert old in SMALL
    path = write(tmp_path, SMALL.replace(old, new, 1))
    with pytest.raises(TechLefError) as error:
        read(path)
    message = str(error.value)
    assert str(path) in message
    for word in words:
        assert word in message


def test_missing_file_fails(tmp_path):
    with pytest.raises(TechLefError, match="cannot read"):
        read(tmp_path / "nokit.tlef")
