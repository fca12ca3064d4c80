import pytest

from vaspread import shared, simulate
from vaspread.kit import read_header, subcircuit
from vaspread.stages.prepare import prepare_netlist


@pytest.fixture
def fresh_flow(tmp_path, monkeypatch):
    """A run context whose build folder is a fresh folder under tmp_path, holding the kit's header; add_netlist adds cells."""
    build = tmp_path / "build"
    monkeypatch.setattr(shared, "BUILD", build)
    monkeypatch.setattr(simulate, "BUILD", build)
    monkeypatch.setattr(simulate, "CACHE", build / "cache")
    result = shared.Context(workers=1, progress=False)
    shared.write_json(build / "kit" / "header.json", read_header(result.kit.liberty(result.catalog["header"])))
    return result


@pytest.fixture
def context(fresh_flow):
    for name in ("sg13g2_nand4_1", "sg13g2_nand2_1"):
        add_netlist(fresh_flow, name)
    return fresh_flow


@pytest.fixture
def a221oi(context):
    return add_netlist(context, "sg13g2_a221oi_1")


def add_netlist(context, name):
    path = shared.BUILD / "netlists" / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(prepare_netlist(subcircuit(context.kit.spice, name)))
    return context.cell(name)
