"""Package import tests"""

import importlib
import re
from pathlib import Path

import furlong

PACKAGE = Path(furlong.__file__).resolve().parent
IMPORT = re.compile(r"^[ \t]*(?:from[ \t]+(?:\.|furlong\.?)(\w*)[ \t]+import[ \t]+(\([^)]*\)|[\w \t,]+)"
                    r"|import[ \t]+furlong\.(\w+))", re.M)


def imported(text, modules):
    """The modules of the package that a module's text imports, at any indent."""
    found = set()
    for source, names, plain in IMPORT.findall(text):
        if plain:
            found.add(plain)
        elif source:
            found.add(source)
        else:
            found |= {name.split()[0] for name in names.replace("(", "").replace(")", "").split(",") if name.strip()}
    return found & modules


def test_the_package_has_no_import_circle():
    modules = {path.stem for path in PACKAGE.glob("*.py")} - {"__init__"}
    graph = {module: imported((PACKAGE / f"{module}.py").read_text(), modules) for module in sorted(modules)}

    # Import every module but the entry point, whose import runs the command
    for module in sorted(modules - {"__main__"}):
        importlib.import_module(f"furlong.{module}")
    print(f"imported {len(modules) - 1} modules")

    # Walk the graph depth first and stop at the first module met again on the path
    done, path = set(), []

    def visit(module):
        if module in path:
            raise AssertionError("import circle: " + " -> ".join(path[path.index(module):] + [module]))
        if module in done:
            return
        path.append(module)
        for other in sorted(graph[module]):
            visit(other)
        path.pop()
        done.add(module)

    for module in sorted(graph):
        visit(module)
    print(", ".join(f"{module} -> {' '.join(sorted(graph[module])) or 'none'}" for module in sorted(graph)))
