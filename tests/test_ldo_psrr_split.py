import importlib.util

import pytest

from ankpsr.benchcalc import BenchError

SPEC = importlib.util.spec_from_file_location("ldo_psrr_split", "benches/ldo_psrr_split.py")
split = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(split)

CELLS = ("* cells\n.subckt cascode_filter VIN VBST VG VINT VSS\nXM1 VIN VG VINT VSS sg13_hv_nmos w=500u l=0.45u\n"
         "XR1 VBST VG VSS rhigh w=0.5e-6 l=70e-6 m=1 b=0\n.ends\n"
         ".subckt ldo_cascode VIN VSS VOUT VSENSE VREF IBIAS VBST VSW VDRV\nXMP VINT VPG VOUT VOUT sg13_hv_nmos w=500u l=0.45u\n.ends\n")
SUPPLIES = "Vin vin 0 dc {vdd}\nEbst bsrc vin vsw 0 1\n"


def test_four_cases_each_change_one_thing():
    cases = dict((name, (cells, supplies)) for name, cells, supplies in split.variants(CELLS, SUPPLIES))
    assert list(cases) == ["intact", "VBST free of ripple", "pass gate frozen", "RF shorted"]
    assert cases["intact"] == (CELLS, SUPPLIES)
    assert "Ebst bsrc vinq vsw 0 1" in cases["VBST free of ripple"][1]
    frozen = cases["pass gate frozen"][0]
    core = frozen[frozen.index(".subckt ldo_cascode"):]
    assert "Cfrozen VPG VSS 1\n.ends" in core
    assert "Cfrozen" not in frozen[:frozen.index(".subckt ldo_cascode")]
    shorted = cases["RF shorted"][0]
    assert "R1 VBST VG 1e-3" in shorted and "rhigh" not in shorted


def test_no_filter_resistor_fails():
    with pytest.raises(BenchError, match="RF"):
        split.variants(CELLS.replace("XR1 VBST VG VSS rhigh", "XR1 VBST VG VSS rppd"), SUPPLIES)


def test_no_vbst_pump_fails():
    with pytest.raises(BenchError, match="Ebst"):
        split.variants(CELLS, "Vin vin 0 dc {vdd}\n")


def test_unknown_corner_fails(capsys):
    assert split.main(["nocorner"]) == 1
    assert "nocorner" in capsys.readouterr().err


# VDS TARGET OF THE VSW REPLICA
def test_vds_target_replaces_the_replica_source():
    supplies = "Vin vin 0 dc {vdd}\nVrs vin vrs dc 0.1\nEbst bsrc vin vsw 0 1\n"
    assert "Vrs vin vrs dc 0.075\n" in split.with_vds(supplies, 0.075)
    assert "dc 0.1\n" not in split.with_vds(supplies, 0.075)


@pytest.mark.parametrize("vds", [0.0, 0.5, -0.1])
def test_vds_target_outside_its_range_fails(vds):
    with pytest.raises(BenchError, match="outside"):
        split.with_vds("Vrs vin vrs dc 0.1\n", vds)


@pytest.mark.parametrize("supplies", ["Vin vin 0 dc {vdd}\n", "Vrs vin vrs dc 0.1\nVrs vin vrs dc 0.1\n"])
def test_no_single_replica_source_fails(supplies):
    with pytest.raises(BenchError, match="Vrs"):
        split.with_vds(supplies, 0.085)


def test_garbled_vds_list_fails(capsys):
    assert split.main(["tt", "--vds", "0.1,x"]) == 1
    assert "error" in capsys.readouterr().err
