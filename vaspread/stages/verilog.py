from .. import logic, sdf, shared


def run(context, name):
    """build/verilog/CELL.v: the catalog's function and each path's min:typ:max at the design point."""
    cell = context.cell(name)
    reduced = shared.result("reduced", name, "reduce")
    nominal = shared.result("nominal", name)
    written = {pin: data["function"] for pin, data in reduced["outputs"].items()}
    if written != cell.outputs:
        raise shared.FlowError(f"{name}: the reduced results hold the functions {written}, the catalog {cell.outputs}")
    if sdf.three_state_of(reduced) != cell.three_state:
        raise shared.FlowError(f"{name}: the reduced results hold the three-state conditions "
                               f"{sdf.three_state_of(reduced)}, the catalog {cell.three_state}")
    try:
        text = sdf.model(reduced, sdf.design_point(nominal), cell.outputs, cell.three_state)
    except (sdf.SdfError, logic.LogicError) as error:
        raise shared.FlowError(f"{name}: {error}") from error
    path = shared.BUILD / "verilog" / f"{name}.v"
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".part")
    temporary.write_text(text)
    temporary.replace(path)
    return path
