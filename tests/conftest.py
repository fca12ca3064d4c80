import pytest

from vaspread import flow, simulate
from vaspread.kit import read_header, subcircuit


@pytest.fixture
def fresh_flow(tmp_path, monkeypatch):
    """A flow whose build folder is a fresh folder under tmp_path, holding the kit's header; add_netlist adds cells."""
    build = tmp_path / "build"
    monkeypatch.setattr(flow, "BUILD", build)
    monkeypatch.setattr(simulate, "BUILD", build)
    monkeypatch.setattr(simulate, "CACHE", build / "cache")
    result = flow.Flow(workers=1, progress=False)
    flow.write_json(build / "kit" / "header.json", read_header(result.kit.liberty(result.catalog["header"])))
    return result


def add_netlist(runner, name):
    path = flow.BUILD / "netlists" / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(flow.prepare_netlist(subcircuit(runner.kit.spice, name)))
    return runner.cell(name)
