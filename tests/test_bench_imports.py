"""No bench imports another bench, and no shared module imports a bench, at module level or in a function."""

import ast
import pathlib

import pytest

FOLDER = pathlib.Path(__file__).resolve().parent.parent / "benches"

# the benches of signoff/koulock.toml, the noise budget's, the parameter sets', make loop-full's and make drawn-cell's
BENCHES = {"osc", "pump", "dll", "indicator", "dividers", "loop", "step", "model", "logic", "noise", "parameters", "ring",
           "loop_full", "drawn_cell"}
SHARED = {"sim", "measure", "calibration", "settling", "settling_logic", "reference", "relock", "blocks",
          "alignment", "noise_budget", "parameter_sets"}
# the command line, the plots, which run a bench, make's merge of the drawn ring's fingers, and make lock
SCRIPTS = {"__init__", "__main__", "extraction", "lock", "plot_layout", "plot_lock", "plot_logic", "plot_noise", "plot_step", "plot_tuning"}


def imported(name):
    """Modules of benches/ that benches/NAME.py imports: import statements anywhere, and
    importlib.import_module of a constant name."""
    path = FOLDER / f"{name}.py"
    assert path.is_file(), f"no module {path}"
    tree = ast.parse(path.read_text(), filename=str(path))
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base = ["benches", node.module] if node.module else ["benches"]
            else:
                base = [node.module]
            module = ".".join(base)
            names.add(module)
            if module == "benches":
                names.update(f"benches.{alias.name}" for alias in node.names)
        elif isinstance(node, ast.Call) and getattr(node.func, "attr", getattr(node.func, "id", None)) \
                == "import_module" and node.args and isinstance(node.args[0], ast.Constant):
            names.add(str(node.args[0].value))
    return {module.split(".")[1] for module in names if module.startswith("benches.")}


def test_every_module_of_benches_is_classed():
    found = {path.stem for path in FOLDER.glob("*.py")}
    assert found == BENCHES | SHARED | SCRIPTS
    assert not BENCHES & SHARED and not (BENCHES | SHARED) & SCRIPTS


@pytest.mark.parametrize("name", sorted(BENCHES | SHARED | SCRIPTS))
def test_imports_stay_in_their_class(name):
    modules = imported(name)
    unknown = modules - BENCHES - SHARED - SCRIPTS
    assert not unknown, f"{name} imports {sorted(unknown)}, which benches/ does not hold"
    if name in BENCHES | SHARED:
        assert modules <= SHARED, f"{name} imports {sorted(modules - SHARED)}"


def test_shared_modules_import_in_no_circle():
    graph = {name: imported(name) - {name} for name in SHARED}
    done, path = set(), []

    def visit(name):
        assert name not in path, f"import circle {' -> '.join(path[path.index(name):] + [name])}"
        if name in done:
            return
        path.append(name)
        for module in graph[name]:
            visit(module)
        path.pop()
        done.add(name)

    for name in sorted(graph):
        visit(name)
