"""The imports of every module of a package, read with ast, and the rules of its layout.

    python3 tests/import_graph.py soleak

prints each breach and exits with status 1 where there is one. Every import statement counts,
at module level or inside a function. `from P import N` is an import of the module P.N where
there is one, else of P, and an import of a module is also one of each package above it that
is not a package of the importer's own.
"""

import ast
import sys
from pathlib import Path

# measurement takes its folders and runners as arguments and judges nothing of the build
MEASUREMENT = ("characterise", "devices", "spice")
BUILD_LAYER = ("steps", "reports", "verdicts", "gates", "cli", "edit", "records")
# the one module that makes an ngspice runner
RUNNER_MAKER = "steps.runs"


class LayoutError(Exception):
    pass


def modules(root):
    """The modules of the package folder ROOT by dotted name, each as (path, is a package)."""
    root = Path(root)
    if not (root / "__init__.py").is_file():
        raise LayoutError(f"{root}: no package folder (no __init__.py)")
    found = {}
    for path in sorted(root.rglob("*.py")):
        parts = path.relative_to(root.parent).with_suffix("").parts
        package = parts[-1] == "__init__"
        if package:
            parts = parts[:-1]
        found[".".join(parts)] = (path, package)
    return found


def trees(root):
    """The syntax tree of every module of ROOT; a module that cannot be read fails."""
    found = {}
    for name, (path, _) in modules(root).items():
        try:
            found[name] = ast.parse(path.read_text(), filename=str(path))
        except (SyntaxError, UnicodeDecodeError, ValueError) as error:
            raise LayoutError(f"{path}: cannot be read ({error})") from error
    return found


def _absolute(name, package, node):
    """The module that an ImportFrom NODE in the module NAME names, relative imports resolved."""
    if not node.level:
        return node.module
    parts = name.split(".") if package else name.split(".")[:-1]
    if node.level - 1 > len(parts) - 1:
        raise LayoutError(f"{name}: a relative import reaches above the package")
    base = parts[:len(parts) - (node.level - 1)]
    return ".".join(base + ([node.module] if node.module else []))


def imports(root, packages_above=True):
    """The imports of each module of ROOT as {module: {imported module: first line}}, of modules
    of the package only, with the packages above each imported module unless PACKAGES_ABOVE is
    false. An import of a name of the package that is no module of it fails."""
    found_modules = modules(root)
    top = Path(root).name
    graph = {}
    for name, tree in trees(root).items():
        package = found_modules[name][1]
        own = {".".join(name.split(".")[:n]) for n in range(1, len(name.split(".")) + 1)}
        edges = {}

        def add(target, line):
            if target != top and not target.startswith(top + "."):
                return
            if target not in found_modules:
                raise LayoutError(f"{name}:{line}: imports {target}, which is no module of {top}")
            parts = target.split(".")
            for size in range(1, len(parts) + 1):
                step = ".".join(parts[:size])
                # an import of a module runs the package above it, unless it is the importer's own
                if step == target or (packages_above and step not in own and step in found_modules
                                      and found_modules[step][1]):
                    edges.setdefault(step, line)

        for node in ast.walk(tree):
            if isinstance(node, ast.Import):
                for alias in node.names:
                    add(alias.name, node.lineno)
            elif isinstance(node, ast.ImportFrom):
                base = _absolute(name, package, node)
                for alias in node.names:
                    child = f"{base}.{alias.name}"
                    add(child if child in found_modules else base, node.lineno)
        edges.pop(name, None)
        graph[name] = edges
    return graph


def loops(graph):
    """Each loop of imports as a list of modules that ends where it starts, one a strongly
    connected group, in the order of the modules' names."""
    index, low, stack, on_stack, groups = {}, {}, [], set(), []
    counter = [0]

    def visit(node):
        index[node] = low[node] = counter[0]
        counter[0] += 1
        stack.append(node)
        on_stack.add(node)
        for target in sorted(graph[node]):
            if target not in index:
                visit(target)
                low[node] = min(low[node], low[target])
            elif target in on_stack:
                low[node] = min(low[node], index[target])
        if low[node] == index[node]:
            group = []
            while True:
                member = stack.pop()
                on_stack.discard(member)
                group.append(member)
                if member == node:
                    break
            if len(group) > 1:
                groups.append(sorted(group))

    limit = sys.getrecursionlimit()
    sys.setrecursionlimit(max(limit, 10 * len(graph) + 100))
    try:
        for node in sorted(graph):
            if node not in index:
                visit(node)
    finally:
        sys.setrecursionlimit(limit)
    return [_cycle(graph, group) for group in sorted(groups)]


def _cycle(graph, group):
    """A path through GROUP from its first module back to it."""
    members, start = set(group), group[0]
    paths, seen = [[start]], {start}
    while paths:
        path = paths.pop(0)
        for target in sorted(graph[path[-1]]):
            if target == start:
                return path + [start]
            if target in members and target not in seen:
                seen.add(target)
                paths.append(path + [target])
    raise LayoutError(f"no path through {', '.join(group)}")


def reach(graph, name):
    """Every module that NAME imports directly or through others."""
    found, pending = set(), [name]
    while pending:
        for target in graph[pending.pop()]:
            if target not in found:
                found.add(target)
                pending.append(target)
    found.discard(name)
    return found


def _under(name, top, part):
    return name == f"{top}.{part}" or name.startswith(f"{top}.{part}.")


def breaches(root):
    """Every breach of the layout rules in the package folder ROOT, as lines."""
    graph = imports(root)
    named = imports(root, packages_above=False)
    top = Path(root).name
    found = [f"a loop of imports: {' -> '.join(loop)}" for loop in loops(graph)]
    packages = {name for name, (_, package) in modules(root).items() if package}
    for name in sorted(graph):
        direct = sorted(named[name])
        if _under(name, top, "reports"):
            found += [f"{name} imports {target}: a report runs no ngspice" for target in direct
                      if _under(target, top, "spice")]
            found += [f"{name} reaches {target}: a report only reads and formats built results"
                      for target in sorted(reach(graph, name)) if _under(target, top, "steps")]
        if _under(name, top, "liberty"):
            found += [f"{name} imports {target}: the Liberty package imports nothing of {top} outside it"
                      for target in direct if target != top and not _under(target, top, "liberty")]
        if any(_under(name, top, part) for part in MEASUREMENT):
            found += [f"{name} imports {target}: measurement imports nothing of the build" for target in direct
                      if any(_under(target, top, part) for part in BUILD_LAYER)]
        # the package's own __init__ runs before any module of it, so it may import only those below it
        if name == top:
            found += [f"{name} imports {target}: the package's __init__ imports nothing of it" for target in direct]
        elif name in packages:
            found += [f"{name} imports {target}: a package's __init__ imports nothing outside its package"
                      for target in direct if not target.startswith(name + ".")]
    found += runner_breaches(root)
    return found


def runner_breaches(root):
    """Modules other than the runner's maker that make a Runner, and modules that bind the build
    folder BUILD by name, which a changed BUILD would then not reach."""
    top = Path(root).name
    found = []
    for name, tree in trees(root).items():
        for node in ast.walk(tree):
            if isinstance(node, ast.Call):
                function = node.func
                called = function.id if isinstance(function, ast.Name) else getattr(function, "attr", None)
                if called == "Runner" and name != f"{top}.{RUNNER_MAKER}":
                    found.append(f"{name}:{node.lineno} makes a Runner: only {top}.{RUNNER_MAKER} does")
            if isinstance(node, ast.ImportFrom) and any(alias.name == "BUILD" for alias in node.names):
                found.append(f"{name}:{node.lineno} imports BUILD by name: a changed build folder would not reach it")
    return found


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 tests/import_graph.py PACKAGE_FOLDER", file=sys.stderr)
        return 2
    try:
        found = breaches(arguments[0])
    except LayoutError as error:
        print(f"layout of {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for line in found:
        print(line)
    print(f"layout of {arguments[0]}: {len(found)} breaches" if found else f"layout of {arguments[0]}: no breach")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
