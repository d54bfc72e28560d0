import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from guardtile import tech
from guardtile.primitives.cascode import cascode

REPO = Path(__file__).resolve().parents[1]
FAULTS = REPO / "tests" / "faults"

# how near in plan a drain shape may come to the input gate's poly or bars ("beside")
HALO = 200
WIRING = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")


def read(path, name):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell(name)

    def region(layer):
        index = layout.find_layer(*tech.LAYERS[layer])
        return kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index)).merged()

    labels = {}
    for metal in tech.METALS:
        index = layout.find_layer(*tech.LAYERS[metal + ".pin"])
        if index is None:
            continue
        for shape in top.begin_shapes_rec(index).each():
            if shape.shape().is_text():
                point = shape.trans() * kdb.Point(shape.shape().text.trans.disp)
                labels[shape.shape().text.string] = (metal, point)
    return region, labels


def net(region, labels, port):
    """The wiring of one port: every metal and via piece joined to its label through Metal1 to Metal4."""
    metal, point = labels[port]
    shapes = {layer: kdb.Region() for layer in WIRING}
    shapes[metal] = region(metal).interacting(kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
    while True:
        count = sum(r.count() for r in shapes.values())
        for lower, via, upper in zip(WIRING[0::2], WIRING[1::2], WIRING[2::2]):
            cuts = region(via).interacting(shapes[lower]) | region(via).interacting(shapes[upper])
            shapes[via] = cuts
            shapes[lower] = shapes[lower] | region(lower).interacting(cuts)
            shapes[upper] = shapes[upper] | region(upper).interacting(cuts)
        if sum(r.count() for r in shapes.values()) == count:
            return shapes


def drain_beside_input(path, name):
    """The drain metal that lies over the input gate's poly or Metal1, or within HALO of it in plan, where no
    Metal1 of the shield G2 lies between them. Empty for a cascode that keeps its drain off its input."""
    region, labels = read(path, name)
    drain = net(region, labels, "D")
    gate = net(region, labels, "G1")["Metal1"]
    poly = region("GatPoly").interacting(region("Cont") & gate)
    shield = net(region, labels, "G2")["Metal1"]
    zone = (poly | gate).sized(HALO)
    found = drain["Metal1"] & zone
    for metal in ("Metal2", "Metal3", "Metal4"):
        found |= (drain[metal] & zone) - shield
    return found


@pytest.mark.parametrize("arguments", [dict(nf=16, wf=2.0), dict(nf=1, wf=1.0), dict(nf=3, wf=8.0)],
                         ids=lambda a: f"{a['nf']}x{a['wf']:g}")
def test_cascode_drain_keeps_off_the_input_gate(arguments, tmp_path):
    cell = cascode(**arguments)
    cell.write_gds(tmp_path / f"{cell.name}.gds")
    region, labels = read(tmp_path / f"{cell.name}.gds", cell.name)
    assert not net(region, labels, "G1")["Metal1"].is_empty() and not net(region, labels, "D")["Metal3"].is_empty()
    assert drain_beside_input(tmp_path / f"{cell.name}.gds", cell.name).is_empty()


def test_a_drain_bus_beside_the_input_gate_fails(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(REPO / "guardtile", copy / "guardtile", ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["patch", "-p1", "-i", str(FAULTS / "cascode_drain_bus_below.patch")], cwd=copy,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    script = ("import sys\nfrom guardtile.primitives.cascode import cascode\n"
              "cell = cascode(nf=16, wf=2.0)\ncell.write_gds(sys.argv[1])\n")
    gds = tmp_path / "cascode_16x2.gds"
    environment = dict(os.environ, PYTHONPATH=str(copy), PYTHONDONTWRITEBYTECODE="1")
    result = subprocess.run([sys.executable, "-c", script, str(gds)], cwd=copy, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not drain_beside_input(gds, "cascode_16x2").is_empty()


def test_the_check_reads_a_missing_port_as_an_error(tmp_path):
    cell = cascode(nf=1, wf=2.0)
    cell.top.shapes(cell.layer("Metal3.pin")).clear()
    cell.write_gds(tmp_path / "cascode.gds")
    with pytest.raises(KeyError):
        drain_beside_input(tmp_path / "cascode.gds", cell.name)
