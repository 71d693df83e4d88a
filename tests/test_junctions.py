"""Junction geometry on every device"""

import pytest

from sitad import junction, spice

CIRCUITS = sorted((spice.ROOT / "circuits").glob("*.sp")) \
    + sorted((spice.ROOT / "circuits" / "behavioural").glob("*.sp"))

OWN_1 = "asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08"

# A two-input NAND: the node between the stacked nmos devices is their shared diffusion
NAND = """* nand
.subckt nand vdd vss a b y
Np1 y a vdd vdd pmos_lvt l=20n nfin=2 {p1}
Np2 y b vdd vdd pmos_lvt l=20n nfin=2 {p2}
Nn1 y a mid vss nmos_lvt l=20n nfin=2 {n1}
Nn2 mid b vss vss nmos_lvt l=20n nfin=2 {n2}
Cmid mid vss {{cwire*cscale*wire_scale}}
{extra}
.ends
"""
OWN_2 = "asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07"
GOOD = {"p1": OWN_2, "p2": OWN_2,
        "n1": "asej=9.18e-16 adej=1.836e-15 psej=3.4e-08 pdej=1.22e-07",
        "n2": "asej=1.836e-15 adej=9.18e-16 psej=1.22e-07 pdej=3.4e-08"}


def nand(extra="", **changes):
    return NAND.format(extra=extra, **{**GOOD, **changes})


def test_every_circuit_device_follows_the_geometry():
    print(f"reading {len(CIRCUITS)} netlists")
    faults, count = junction.check_files(CIRCUITS)
    print(f"{count} devices, {len(faults)} faults")
    assert count > 250
    assert faults == []


def test_known_values_per_fin():
    print("geometry of one fin and of seven")
    area, perimeter = junction.junction(1)
    assert area == pytest.approx(9.18e-16, rel=1e-9)
    assert perimeter == pytest.approx(2.7e-8 + 6.8e-8, rel=1e-9)
    area, perimeter = junction.junction(1, shared=True)
    assert area == pytest.approx(4.59e-16, rel=1e-9)
    assert perimeter == pytest.approx(3.4e-8, rel=1e-9)
    assert junction.parameters(7) == "asej=6.426e-15 adej=6.426e-15 psej=2.57e-07 pdej=2.57e-07"
    assert junction.parameters(3, source_shared=True) == \
        "asej=1.377e-15 adej=2.754e-15 psej=3.4e-08 pdej=1.49e-07"


@pytest.mark.parametrize("nfin", [0, -2, 1.5, "2", True, None])
def test_bad_fin_counts_raise(nfin):
    with pytest.raises(junction.JunctionError):
        junction.junction(nfin)


def test_nand_with_its_stack_node_passes():
    print("a NAND whose stack node shares its diffusion")
    scopes = junction.read_scopes(nand())
    assert junction.stack_nodes(scopes[1]) == {"mid"}
    assert junction.problems(nand()) == ([], 4)


@pytest.mark.parametrize("name,changes,extra,found", [
    ("no parameters", {"n1": ""}, "", "no asej"),
    ("one parameter left out", {"p1": OWN_2.replace(" pdej=1.22e-07", "")}, "", "no pdej"),
    ("area twice the geometry", {"p2": OWN_2.replace("asej=1.836e-15", "asej=3.672e-15")},
     "", "asej=3.672e-15"),
    ("drain and source swapped", {"n1": GOOD["n2"]}, "", "adej"),
    ("own geometry on the stack node", {"n2": OWN_2}, "", "shared diffusion of node mid"),
    ("shared geometry on an output", {"p1": GOOD["n2"]}, "", "own diffusion of node y"),
    ("parameter from an expression", {"p1": OWN_2.replace("asej=1.836e-15", "asej={2*a}")},
     "", "literal number"),
    ("stack node reaching a gate", {}, "Nn3 vss mid vss vss nmos_lvt l=20n nfin=1 " + OWN_1,
     "own diffusion of node mid"),
    ("stack node with a designed capacitor", {}, "Cbig mid vss {1f*cscale}",
     "own diffusion of node mid"),
    ("stack node reaching a pmos", {}, "Np3 mid a vdd vdd pmos_lvt l=20n nfin=1 " + OWN_1,
     "own diffusion of node mid"),
    ("stack node into a subcircuit pin", {}, "Xload mid vss loadcell",
     "own diffusion of node mid"),
])
def test_wrong_junctions_are_refused(name, changes, extra, found):
    print(f"refusing a NAND with {name}")
    faults, _ = junction.problems(nand(extra, **changes))
    assert faults, name
    assert any(found in fault for fault in faults), faults


def test_stack_node_made_a_port_must_be_own():
    print("a stack node that is also a port")
    text = nand().replace(".subckt nand vdd vss a b y", ".subckt nand vdd vss a b y mid")
    faults, _ = junction.problems(text)
    assert any("own diffusion of node mid" in fault for fault in faults), faults


@pytest.mark.parametrize("text", [
    "* bad\n.subckt a vdd vss\nNn1 vdd vss vss vss nmos_lvt l=20n nfin=1\n",
    "* bad\n.ends\n",
    "* bad\nNn1 vdd vss vss nmos_lvt\n",
    "* bad\nNn1 vdd vss vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch\n",
    "* bad\nNn1 vdd vss vss vss nmos_lvt l=20n nfin=1 stray " + OWN_1 + "\n",
    "* bad\nNn1 vdd vss vss vss nmos_lvt l=20n nfin=1 nfin=2 " + OWN_1 + "\n",
    "+ l=20n\n",
])
def test_garbled_netlists_raise(text):
    with pytest.raises(junction.JunctionError):
        junction.problems(text)


@pytest.mark.parametrize("line", [
    "Nn1 vdd vss vss vss nmos_lvt l=20n " + OWN_1,
    "Nn1 vdd vss vss vss nmos_lvt l=20n nfin=two " + OWN_1,
    "Nn1 vdd vss vss vss nfet l=20n nfin=1 " + OWN_1,
])
def test_devices_without_a_usable_fin_count_or_model_are_refused(line):
    faults, count = junction.problems(f"* bad\n{line}\n")
    assert count == 1 and faults


def test_annotate_writes_what_the_check_wants():
    print("writing junctions into a bare NAND")
    bare = nand(**{key: "" for key in GOOD}).replace("nfin=2 \n", "nfin=2  $ reason\n")
    assert junction.problems(bare)[0]
    written = junction.annotate(bare)
    assert junction.problems(written) == ([], 4)
    assert junction.annotate(written) == written
    assert written.count("$ reason") == 4
    assert written.replace("  $ reason", "") == junction.annotate(nand())
