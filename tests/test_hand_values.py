"""Hand values for the mirror_ratio and guard_ring_c rows of signoff/cells.toml.

The mirror bench runs at TT and 27 C on the netlist that `signoff extract`
writes and on the schematic, for the 1:4 nMOS mirror of the row and for a
1:2 pMOS mirror, and its ratio is held to nf_out / nf_ref. The ring's
extracted capacitance is held to the Metal1 fringe of its edges, from the
kit's interconnect file.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from guardtile import spice
from guardtile.primitives.guard_ring import guard_ring
from guardtile.primitives.mirror import mirror

REPO = Path(__file__).resolve().parents[1]
ITF = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"
EPSILON_0_AF_UM = 8.854
NMOS = mirror(polarity="n", nf_ref=1, nf_out=4, wf=2.0)
PMOS = mirror(polarity="p", nf_ref=1, nf_out=2, wf=2.0)
RING = guard_ring(box=(0.0, 0.0, 40.0, 20.0), kind="ntap")
FIGURES = ["iref_ma", "iout_ma", "vref_v", "iout_iref_ratio"]


@pytest.fixture(scope="module")
def extracted(extract):
    return extract(*[NMOS.name, PMOS.name, RING.name])


@pytest.fixture(scope="module")
def schematic(write_schematics):
    return write_schematics(NMOS, PMOS)


def mirror_deck(cell, cell_file):
    """The bench deck with the models and the cell, adapted to a pMOS mirror where the cell is one."""
    title, body = (REPO / "benches" / "mirror.sp").read_text().split("\n", 1)
    if cell.params["polarity"] == "p":
        # S and B at VDD, and the reference current drawn out of IREF
        body = body.replace(f"Xdut iref iout 0 0 {NMOS.name}", f"Xdut iref iout vdd vdd {cell.name}\nVdd vdd 0 dc 1.2")
        body = body.replace("Iin 0 feed dc", "Iin feed 0 dc")
        assert cell.name in body and "Iin feed 0" in body
    header = [title, *spice.corner_lines("tt", 27), ".param vdd=1.2", f".include {cell_file}", ""]
    return "\n".join(header) + body


@pytest.mark.parametrize("cell", [NMOS, PMOS], ids=lambda c: c.name)
@pytest.mark.parametrize("view", ["extracted", "schematic"])
def test_mirror_ratio_is_the_finger_ratio(cell, view, request, tmp_path):
    cell_file = request.getfixturevalue(view)[cell.name]
    figures = spice.run(mirror_deck(cell, cell_file), tmp_path / "bench", FIGURES)
    sense = 1 if cell.params["polarity"] == "n" else -1
    assert figures["iref_ma"] == pytest.approx(sense * 0.2, rel=1e-6)
    hand = cell.params["nf_out"] / cell.params["nf_ref"]
    assert figures["iout_iref_ratio"] == pytest.approx(hand, rel=0.01)
    assert figures["iout_ma"] == pytest.approx(sense * 0.2 * hand, rel=0.01)
    assert 0.3 < abs(figures["vref_v"] - (0 if sense == 1 else 1.2)) < 1.0


def itf_layers(path):
    """(kind, name, fields) for every DIELECTRIC and CONDUCTOR line of the interconnect file, top first."""
    if not path.is_file():
        raise FileNotFoundError(f"no interconnect file at {path}")
    layers = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(DIELECTRIC|CONDUCTOR)\s+(\w+)\s*\{(.*)\}", line)
        if match:
            fields = dict(re.findall(r"(\w+)\s*=\s*([-+.\w]+)", match.group(3)))
            layers.append((match.group(1), match.group(2), fields))
    return layers


def metal1_fringe_af_um(layers):
    """Fringe capacitance to the substrate per um of one Metal1 edge.

    Sakurai and Tamaru's formula for a line over a plane gives the fringe of
    both edges as 2.80 eps (t/h)^0.222; h is the dielectric below Metal1 and
    eps that of the oxide around it.
    """
    names = [name for _, name, _ in layers]
    index = names.index("Metal1")
    thickness = float(layers[index][2]["THICKNESS"])
    height = sum(float(fields["THICKNESS"]) for kind, _, fields in layers[index + 1:] if kind == "DIELECTRIC")
    permittivity = float(layers[index - 1][2]["ER"])
    return 1.40 * permittivity * EPSILON_0_AF_UM * (thickness / height) ** 0.222


def test_hand_fringe_from_the_interconnect_file():
    layers = itf_layers(ITF)
    # Metal1 0.42 um thick, 1.48 um above the substrate in oxide of 4.1
    assert metal1_fringe_af_um(layers) == pytest.approx(38.4, abs=0.2)


def test_missing_interconnect_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        itf_layers(tmp_path / "none.itf")


def test_ring_capacitance_is_the_fringe_of_its_edges(extracted, tmp_path):
    environment = dict(os.environ, SIGNOFF_NETLIST=str(extracted[RING.name]), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "benches/ring_c.py", RING.name, "RING"], cwd=REPO, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figure = spice.figures(result.stdout, ["ring_c_ff"])["ring_c_ff"]

    # The ring's Metal1 lies on its own NWell, so only the fringe of its edges reaches the substrate.
    metal = kdb.Region(RING.top.begin_shapes_rec(RING.layer("Metal1"))).merged()
    edges_um = metal.perimeter() / 1000
    assert edges_um == pytest.approx(2 * (41.08 + 21.08) + 2 * (40.48 + 20.48))
    hand = edges_um * metal1_fringe_af_um(itf_layers(ITF)) / 1000
    assert math.isfinite(figure) and figure > 0
    assert spice.agree(figure, hand, 0.2), (figure, hand)
