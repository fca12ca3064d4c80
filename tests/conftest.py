import pytest

from vaspread import shared, simulate
from vaspread.kit import read_header
from vaspread.stages.prepare import write_netlists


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
    write_netlists(context.kit, [name], shared.BUILD / "netlists")
    return context.cell(name)
