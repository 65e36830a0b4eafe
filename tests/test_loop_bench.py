import pytest

from kapwell.loop_bench import (CASCODE_LOOP, INPUT_LOOP, NetlistError, flatten, open_gate,
                                read_subcircuits, write_deck)

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# Drawn as the extraction leaves it: fingers, some with drain and source swapped, and wire capacitors.
FLAT = f"""* made-up extracted block
.subckt conveyor WELL IOUT ICONV VREP PD HOLD BIAS_OK VDDA VSSA
X0 WELL gate VSSA VSSA {NFET} w=1.5 l=0.25
X1 VSSA gate WELL VSSA {NFET} w=1.5 l=0.25
X2 copy gate VSSA VSSA {NFET} w=1.5 l=0.25
X3 VSSA gate copy VSSA {NFET}
+ w=1.5 l=0.25
X4 gate gate VSSA VSSA {NFET} w=1.25 l=1
X5 WELL clamp VSSA VSSA {NFET} w=2 l=0.15
X6 copy casc IOUT VSSA {NFET} w=2 l=0.5
X7 IOUT casc copy VSSA {NFET} w=2 l=0.5
X8 casc tail VDDA VDDA {PFET} w=4 l=0.5
X9 IOUT VREP rsrc VDDA {PFET} w=1 l=1
Cw0 gate VSSA 6.6e-15
.ends conveyor
"""

# The same block as stage subcircuits.
HIERARCHICAL = f"""
.subckt stage_booster WELL GATE VSSA
XDIODE GATE GATE VSSA VSSA {NFET} w=1.25 l=1
XPAIR MIRB WELL VSSA VSSA {NFET} w=1 l=0.5
.ends stage_booster
.subckt stage_mirror WELL GATE CASC COPY IOUT VSSA
XSINK WELL GATE VSSA VSSA {NFET} w=6 l=0.25
XCOPY COPY GATE VSSA VSSA {NFET} w=6 l=0.25
XCASCODE IOUT CASC COPY VSSA {NFET} w=4 l=0.5
.ends stage_mirror
.subckt conveyor WELL IOUT ICONV VREP PD HOLD BIAS_OK VDDA VSSA
Xbooster WELL GATE VSSA stage_booster
Xmirror WELL GATE CASC COPY IOUT VSSA stage_mirror
.ends conveyor
"""


def elements_of(text):
    return flatten(read_subcircuits(text), "conveyor")


def lines_of(elements):
    return [element.line() for element in elements]


# FLAT NETLIST

def test_every_sink_and_copy_finger_moves():
    elements = elements_of(FLAT)
    opened, fingers = open_gate(elements, *INPUT_LOOP)
    assert fingers == {"sink": ["X0", "X1"], "copy": ["X2", "X3"]}
    moved = [element.name for element in opened if "GATE_LOAD" in element.nodes]
    assert moved == ["X0", "X1", "X2", "X3"]
    assert all(element.nodes[1] == "GATE_LOAD" for element in opened[:4])


def test_other_devices_are_untouched():
    elements = elements_of(FLAT)
    opened, _ = open_gate(elements, *INPUT_LOOP)
    assert lines_of(opened[4:]) == lines_of(elements[4:])
    assert opened[4].line() == f"X4 gate gate VSSA VSSA {NFET} w=1.25 l=1"
    assert opened[-1].line() == "Cw0 gate VSSA 6.6e-15"


def test_input_elements_are_not_changed_in_place():
    elements = elements_of(FLAT)
    before = lines_of(elements)
    open_gate(elements, *INPUT_LOOP)
    assert lines_of(elements) == before


def test_cascode_fingers_move_and_pfet_on_casc_stays():
    elements = elements_of(FLAT)
    opened, fingers = open_gate(elements, *CASCODE_LOOP)
    assert fingers == {"cascode": ["X6", "X7"]}
    assert [element.name for element in opened if "CASC_LOAD" in element.nodes] == ["X6", "X7"]
    assert opened[8].line() == f"X8 casc tail VDDA VDDA {PFET} w=4 l=0.5"


# HIERARCHICAL NETLIST

def test_stage_subcircuits_are_flattened():
    elements = elements_of(HIERARCHICAL)
    assert lines_of(elements) == [
        f"Xbooster_DIODE GATE GATE VSSA VSSA {NFET} w=1.25 l=1",
        f"Xbooster_PAIR xbooster_MIRB WELL VSSA VSSA {NFET} w=1 l=0.5",
        f"Xmirror_SINK WELL GATE VSSA VSSA {NFET} w=6 l=0.25",
        f"Xmirror_COPY COPY GATE VSSA VSSA {NFET} w=6 l=0.25",
        f"Xmirror_CASCODE IOUT CASC COPY VSSA {NFET} w=4 l=0.5",
    ]


def test_hierarchical_loops_open_at_the_same_devices():
    elements = elements_of(HIERARCHICAL)
    _, input_fingers = open_gate(elements, *INPUT_LOOP)
    _, cascode_fingers = open_gate(elements, *CASCODE_LOOP)
    assert input_fingers == {"sink": ["Xmirror_SINK"], "copy": ["Xmirror_COPY"]}
    assert cascode_fingers == {"cascode": ["Xmirror_CASCODE"]}


# DECK

def test_each_copy_takes_its_own_bias_ok(tmp_path):
    deck = write_deck(tmp_path, "header.spice", "netlist.spice", FLAT, 0.0).read_text()
    assert "Xconveyor_ref well_ref iout_ref iconv_ref vrep_ref pd hold bias_ok_ref vdda 0 conveyor" in deck
    assert "Xbias_ref pd iconv_ref icmp_ref bias_ok_ref vdda 0 bias" in deck


def test_closed_copies_join_vrep_and_stay_armed(tmp_path):
    deck = write_deck(tmp_path, "header.spice", "netlist.spice", FLAT, 0.0).read_text()
    assert "Xcomparator_ref iout_ref icmp_ref iconv_ref vrep_ref fire clr pd trip_ref vdda 0 comparator" in deck
    assert "VFIRE fire 0 {vdd}" in deck
    assert "VCLR clr 0 0" in deck


def test_restorer_copies_break_the_vrep_wire(tmp_path):
    deck = write_deck(tmp_path, "header.spice", "netlist.spice", FLAT, 0.0).read_text()
    for side, clr in (("slow", "clr"), ("fast", "clr_fast")):
        assert (f"Xconveyor_{side} well_{side} iout_{side} iconv_{side} vrep_load_{side} pd hold bias_ok_{side} "
                "vdda 0 conveyor") in deck
        assert (f"Xcomparator_{side} iout_{side} icmp_{side} iconv_{side} vrep_drive_{side} fire {clr} pd "
                f"trip_{side} vdda 0 comparator") in deck
        assert f"Vprobe_{side} vrep_load_{side} vrep_drive_{side} dc 0 ac 1" in deck
    assert "VCLR_FAST clr_fast 0 {vdd}" in deck


def test_port_list_without_bias_ok_fails(tmp_path):
    with pytest.raises(NetlistError, match="expected .*BIAS_OK"):
        write_deck(tmp_path, "header.spice", "netlist.spice", FLAT.replace(" BIAS_OK", ""), 0.0)


def test_port_list_without_vrep_fails(tmp_path):
    with pytest.raises(NetlistError, match="has ports WELL IOUT ICONV PD"):
        write_deck(tmp_path, "header.spice", "netlist.spice", FLAT.replace(" VREP PD", " PD"), 0.0)


# GARBLED INPUT

def test_missing_sink_fails():
    text = FLAT.replace(f"X0 WELL gate VSSA VSSA {NFET} w=1.5 l=0.25\n", "")
    text = text.replace(f"X1 VSSA gate WELL VSSA {NFET} w=1.5 l=0.25\n", "")
    with pytest.raises(NetlistError, match="no sink"):
        open_gate(elements_of(text), *INPUT_LOOP)


def test_sink_on_another_source_fails():
    text = FLAT.replace("X1 VSSA gate WELL", "X1 HOLD gate WELL")
    with pytest.raises(NetlistError, match="X1"):
        open_gate(elements_of(text), *INPUT_LOOP)


def test_missing_cascode_fails():
    text = FLAT.replace("copy casc IOUT", "copy bias IOUT").replace("IOUT casc copy", "IOUT bias copy")
    with pytest.raises(NetlistError, match="no cascode"):
        open_gate(elements_of(text), *CASCODE_LOOP)


def test_taken_port_name_fails():
    text = FLAT.replace("X5 WELL clamp", "X5 WELL gate_load")
    with pytest.raises(NetlistError, match="GATE_LOAD"):
        open_gate(elements_of(text), *INPUT_LOOP)


@pytest.mark.parametrize("text", [
    "",
    FLAT.replace(".subckt conveyor ", ".subckt comparator ").replace(".ends conveyor", ".ends comparator"),
    FLAT.replace(".ends conveyor\n", ""),
    HIERARCHICAL.replace(".ends stage_mirror\n", ""),
    "+ w=1\n" + FLAT,
    FLAT.replace("Cw0 gate VSSA 6.6e-15", "Vbad gate VSSA 0"),
    HIERARCHICAL.replace("Xmirror WELL GATE CASC COPY IOUT VSSA", "Xmirror WELL GATE CASC COPY IOUT"),
])
def test_garbled_netlist_fails(text):
    with pytest.raises(NetlistError):
        open_gate(elements_of(text), *INPUT_LOOP)
