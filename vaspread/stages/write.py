from .. import liberty, shared


def run(context, cells):
    """The Liberty of the reduced cells, and every arc left out with its cause."""
    reduced = [shared.read_json(shared.BUILD / "reduced" / f"{name}.json", "reduce") for name in cells]
    name = context.library_name()
    path = shared.BUILD / "lib" / f"{name}.lib"
    liberty.write(context.header, reduced, path, name)
    left = {}
    for cell in cells:
        figures = shared.read_json(shared.BUILD / "figures" / f"{cell}.json", "reduce")
        for arc, cause in figures["left_out"].items():
            left[f"{cell} {arc}"] = cause
    return path, left
