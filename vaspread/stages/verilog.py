from .. import logic, sdf, shared


def left_out(name):
    """Why a cell gets no model, or None: a model without the path of an arc that the Liberty leaves out
    would switch that path in no time."""
    arcs = shared.result("figures", name, "reduce")["left_out"]
    return f"arcs left out of the Liberty: {', '.join(sorted(arcs))}" if arcs else None


def run(context, name):
    """build/verilog/CELL.v: the catalog's function and each path's min:typ:max at the design point, or None
    and no file when the cell is left out."""
    cell = context.cell(name)
    path = shared.BUILD / "verilog" / f"{name}.v"
    if left_out(name):
        path.unlink(missing_ok=True)
        return None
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
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".part")
    temporary.write_text(text)
    temporary.replace(path)
    return path
