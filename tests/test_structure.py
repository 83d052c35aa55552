"""The package's structure, read from its source (no tool, no kit):

  1. no import circles: the graph of every module under src/alevel, built with `ast`; circles among
     module-level imports fail, and so does a function-level import that closes a circle, unless
     it is one of FUNCTION_LEVEL_CIRCLES below (each with its reason and a comment at the import);
  2. shared code knows no block by name: nothing outside alevel/blocks/<name>/ imports that
     package, and no shared .py/.tcl/.sp names a block of BLOCKS as a word (only BLOCKS itself may);
  3. a block's folder holds all it reads, holds nothing unused, and has every part the shared
     machinery expects (layout.GENERATOR, flow.BLOCK, spec.toml and its pin, its planted faults);
  4. a primitive's own bench sits beside its generator, and no primitive imports a block.

Every check names the module or file at fault; each has a planted case below showing that it bites.
"""
from __future__ import annotations

import ast
import importlib
import importlib.util
import io
import re
import tokenize
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SRC = ROOT / "src"
TOP = "alevel"
PKG = SRC / TOP
FAULTS = ROOT / "tests" / "faults"

# --------------------------------------------------------------------------- the deliberate ones
# Function-level imports that close a circle on purpose: (importer, imported) -> why. The import
# itself must carry a comment (on its line or the line above) saying so; an entry that no longer
# closes a circle, or whose import is gone, fails too, so that the list stays the list of today.
FUNCTION_LEVEL_CIRCLES = {
    ("alevel.primitives.moscap", "alevel.primitives.moscap_cv"):
        "a generator defers its characterization to its bench, which builds on the generator; the "
        "bench imports the primitive, not back (its comment says so)",
    ("alevel.primitives.latch", "alevel.primitives.latch_caps"):
        "as moscap: latch.characterize defers to its bench latch_caps, which imports latch's PORTS and "
        "cell_name at module level",
    ("alevel.primitives.pair", "alevel.primitives.pair_checks"):
        "as moscap: pair.characterize defers to its checks pair_checks, which import pair's params, "
        "ports and cell_name at module level",
}

# A shared .py/.tcl/.sp line that may name a block, (file relative to src/alevel, the line's text
# stripped) -> why. Empty: prose that names a block by way of example is to be reworded, not listed.
ALLOWED_MENTIONS: dict[tuple[str, str], str] = {}

# The files of a block's folder the shared machinery loads by name, not by an import or a path in
# the block's own code: the package, flow.py (alevel.blocks.block), layout.py (alevel.library),
# spec.toml (Block.table, read by alevel.spec) and its pin (alevel.spec.pin_beside). Check 3 holds
# the machinery to each of these.
LOADED_BY_NAME = ("__init__.py", "flow.py", "layout.py", "spec.toml", "spec.pin.toml")

# Each primitive's own bench (its characterization), module beside the generator's.
PRIMITIVE_BENCHES = {"moscap": "moscap_cv", "latch": "latch_caps", "pair": "pair_checks"}

SHARED_SUFFIXES = (".py", ".tcl", ".sp")  # the shared sources that must name no block
_FILE_NAME = re.compile(r"[\w./-]+\.(?:sp|toml)")  # a whole string that names such a file
_INCLUDE = re.compile(r"\s*\.(?:include|inc|lib)\s+[\"']?([^\"'\s]+)", re.IGNORECASE)  # a deck's includes
_PLACEHOLDER = re.compile(r"\$\{\w+\}")
_NAME_TAIL = re.compile(r"[\w./-]*\.(?:sp|toml)")  # an f-string's end that makes one (f"{x}.sp"), not prose


# --------------------------------------------------------------------------- the import graph
@dataclass(frozen=True)
class Edge:
    src: str
    dst: str
    line: int
    level: str  # "module" or "function"
    via: str = ""  # "": the import names dst; else the module whose import runs package dst first

    def where(self, g: "Graph") -> str:
        loc = g.mods[self.src].relative_to(g.root)
        how = f" (running package {self.dst} first, to import {self.via})" if self.via else ""
        return f"{loc}:{self.line} ({self.level}-level) {self.src} -> {self.dst}{how}"


@dataclass
class Graph:
    root: Path
    mods: dict[str, Path]
    edges: list[Edge] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)  # imports of the package that resolve to nothing

    def adjacency(self, levels=("module",)) -> dict[str, set[str]]:
        adj: dict[str, set[str]] = {m: set() for m in self.mods}
        for e in self.edges:
            if e.level in levels:
                adj[e.src].add(e.dst)
        return adj


def discover(root: Path, top: str) -> dict[str, Path]:
    """Module name -> file for every .py under root/top; a package is its __init__.py."""
    mods = {}
    for f in sorted((root / top).rglob("*.py")):
        if "__pycache__" in f.parts:
            continue
        parts = f.relative_to(root).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        mods[".".join(parts)] = f
    return mods


def _is_package(path: Path) -> bool:
    return path.name == "__init__.py"


def import_nodes(tree: ast.AST) -> list[tuple[ast.Import | ast.ImportFrom, bool]]:
    """Every import statement with whether it sits inside a function (a lambda counts; a class
    body and an `if`/`try` at module level run on import, so they count as module level)."""
    out = []

    def walk(node: ast.AST, in_function: bool) -> None:
        for child in ast.iter_child_nodes(node):
            if isinstance(child, (ast.Import, ast.ImportFrom)):
                out.append((child, in_function))
            walk(child, in_function or isinstance(child, (ast.FunctionDef, ast.AsyncFunctionDef, ast.Lambda)))

    walk(tree, False)
    return out


def top_level_names(tree: ast.Module) -> set[str] | None:
    """The names a module binds when it runs (None: it star-imports, so any name may be there)."""
    names: set[str] = set()

    def targets(t: ast.AST) -> None:
        if isinstance(t, ast.Name):
            names.add(t.id)
        elif isinstance(t, (ast.Tuple, ast.List)):
            for e in t.elts:
                targets(e)
        elif isinstance(t, ast.Starred):
            targets(t.value)

    def block(stmts) -> bool:
        for s in stmts:
            if isinstance(s, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
                names.add(s.name)
            elif isinstance(s, ast.Assign):
                for t in s.targets:
                    targets(t)
            elif isinstance(s, (ast.AnnAssign, ast.AugAssign)):
                targets(s.target)
            elif isinstance(s, (ast.Import, ast.ImportFrom)):
                for a in s.names:
                    if a.name == "*":
                        return False
                    names.add(a.asname or a.name.split(".")[0])
            elif isinstance(s, (ast.For, ast.AsyncFor)):
                targets(s.target)
                if not (block(s.body) and block(s.orelse)):
                    return False
            elif isinstance(s, (ast.With, ast.AsyncWith)):
                for item in s.items:
                    if item.optional_vars is not None:
                        targets(item.optional_vars)
                if not block(s.body):
                    return False
            elif isinstance(s, (ast.If, ast.While)):
                if not (block(s.body) and block(s.orelse)):
                    return False
            elif isinstance(s, ast.Try):
                for part in (s.body, s.orelse, s.finalbody, *[h.body for h in s.handlers]):
                    if not block(part):
                        return False
        return True

    return names if block(tree.body) else None


def _parse(path: Path) -> ast.Module:
    return ast.parse(path.read_text(), filename=str(path))


def build_graph(root: Path, top: str) -> Graph:
    """The import graph of the package `top` under `root`, from its source. An import of the
    package names a module (an edge to it) or, in `from X import b`, an attribute of module X (an
    edge to X). Importing X.Y.z runs each package above z first; those that do not already hold
    the importer get an edge of their own (`via`)."""
    g = Graph(root, discover(root, top))
    trees = {m: _parse(f) for m, f in g.mods.items()}
    bound: dict[str, set[str] | None] = {}
    seen: set[Edge] = set()

    def binds(mod: str) -> set[str] | None:
        if mod not in bound:
            bound[mod] = top_level_names(trees[mod])
        return bound[mod]

    for name, path in g.mods.items():
        own = {".".join(name.split(".")[:i]) for i in range(1, name.count(".") + 2)}  # itself and its packages
        rel = path.relative_to(root)

        def add(dst: str, node: ast.stmt, in_function: bool) -> None:
            level = "function" if in_function else "module"
            parts = dst.split(".")
            new = [Edge(name, dst, node.lineno, level)] + [
                Edge(name, ".".join(parts[:i]), node.lineno, level, via=dst) for i in range(1, len(parts))
                if ".".join(parts[:i]) in g.mods and ".".join(parts[:i]) not in own]
            for e in new:
                if e not in seen:  # `from X import a, b`: one edge
                    seen.add(e)
                    g.edges.append(e)

        for node, in_function in import_nodes(trees[name]):
            if isinstance(node, ast.Import):
                for a in node.names:
                    if a.name == top or a.name.startswith(top + "."):
                        if a.name in g.mods:
                            add(a.name, node, in_function)
                        else:
                            g.problems.append(f"{rel}:{node.lineno}: `import {a.name}` names no module of {top}")
                continue
            if node.level:
                base = name if _is_package(path) else name.rpartition(".")[0]
                for _ in range(node.level - 1):
                    base = base.rpartition(".")[0]
                if not base:
                    g.problems.append(f"{rel}:{node.lineno}: a relative import climbs above {top}")
                    continue
                target = f"{base}.{node.module}" if node.module else base
            else:
                target = node.module or ""
                if not (target == top or target.startswith(top + ".")):
                    continue  # not the package's
            for a in node.names:
                cand = f"{target}.{a.name}"
                if a.name != "*" and cand in g.mods:
                    add(cand, node, in_function)
                elif target in g.mods:
                    names = binds(target)
                    if a.name != "*" and names is not None and a.name not in names:
                        g.problems.append(f"{rel}:{node.lineno}: `from {'.' * node.level}{node.module or ''} import "
                                          f"{a.name}`: {target} has no module or name {a.name}")
                    add(target, node, in_function)
                else:
                    g.problems.append(f"{rel}:{node.lineno}: `from {'.' * node.level}{node.module or ''} import "
                                      f"{a.name}`: {target} is no module of {top} and {cand} is none either")
    return g


# --------------------------------------------------------------------------- circles
def strongly_connected(adj: dict[str, set[str]]) -> list[list[str]]:
    """Tarjan's strongly connected components (iterative), each sorted."""
    index: dict[str, int] = {}
    low: dict[str, int] = {}
    on_stack: set[str] = set()
    stack: list[str] = []
    out: list[list[str]] = []
    nodes = sorted(set(adj) | {d for ds in adj.values() for d in ds})
    for start in nodes:
        if start in index:
            continue
        work = [(start, iter(sorted(adj.get(start, ()))))]
        index[start] = low[start] = len(index)
        stack.append(start)
        on_stack.add(start)
        while work:
            v, it = work[-1]
            for w in it:
                if w not in index:
                    index[w] = low[w] = len(index)
                    stack.append(w)
                    on_stack.add(w)
                    work.append((w, iter(sorted(adj.get(w, ())))))
                    break
                if w in on_stack:
                    low[v] = min(low[v], index[w])
            else:
                work.pop()
                if work:
                    low[work[-1][0]] = min(low[work[-1][0]], low[v])
                if low[v] == index[v]:
                    comp = []
                    while True:
                        w = stack.pop()
                        on_stack.discard(w)
                        comp.append(w)
                        if w == v:
                            break
                    out.append(sorted(comp))
    return out


def path_between(adj: dict[str, set[str]], a: str, b: str, within: set[str] | None = None) -> list[str] | None:
    """A shortest path a -> ... -> b of at least one step (a == b: a circle), inside `within` if given."""
    prev: dict[str, str] = {}
    todo = deque([a])
    seen = {a}
    while todo:
        v = todo.popleft()
        for w in sorted(adj.get(v, ())):
            if within is not None and w not in within:
                continue
            if w == b:
                path = [v]
                while path[-1] != a:
                    path.append(prev[path[-1]])
                return path[::-1] + [b]
            if w not in seen:
                seen.add(w)
                prev[w] = v
                todo.append(w)
    return None


def find_cycles(adj: dict[str, set[str]]) -> list[list[str]]:
    """One circle per strongly connected part that has one: [m, ..., m], from its first module."""
    cycles = []
    for comp in strongly_connected(adj):
        first = comp[0]
        if len(comp) > 1 or first in adj.get(first, ()):
            cycles.append(path_between(adj, first, first, set(comp)))
    return cycles


def _edge_at(g: Graph, src: str, dst: str, levels: tuple[str, ...]) -> Edge:
    return min((e for e in g.edges if e.src == src and e.dst == dst and e.level in levels), key=lambda e: e.line)


def module_level_circles(g: Graph) -> list[str]:
    adj = g.adjacency(("module",))
    out = []
    for cyc in find_cycles(adj):
        steps = [_edge_at(g, a, b, ("module",)).where(g) for a, b in zip(cyc, cyc[1:])]
        out.append(" -> ".join(cyc) + "\n      " + "\n      ".join(steps))
    return out


def comments_by_line(path: Path) -> dict[int, str]:
    out = {}
    for tok in tokenize.generate_tokens(io.StringIO(path.read_text()).readline):
        if tok.type == tokenize.COMMENT:
            out[tok.start[0]] = tok.string
    return out


def function_level_circles(g: Graph, allowed: dict[tuple[str, str], str]) -> list[str]:
    """Function-level imports that close a circle (their target reaches back to the importer over
    imports of either level) and are not `allowed`; allowed ones that close none, or whose import
    carries no comment, are problems too."""
    adj = g.adjacency(("module", "function"))
    comp_of = {m: i for i, comp in enumerate(strongly_connected(adj)) for m in comp}
    problems = []
    closing = {}
    for e in g.edges:
        if e.level == "function" and comp_of.get(e.src) == comp_of.get(e.dst) and (e.src, e.dst) not in closing:
            closing[(e.src, e.dst)] = e
    for (src, dst), e in sorted(closing.items()):
        back = path_between(adj, dst, src)
        if (src, dst) not in allowed:
            problems.append(f"{e.where(g)} closes the circle {' -> '.join([src] + back)}; "
                            "no comment at the import says it breaks a circle on purpose, nor is it in "
                            "FUNCTION_LEVEL_CIRCLES")
            continue
        comments = comments_by_line(g.mods[src])
        node_lines = [x.line for x in g.edges if (x.src, x.dst, x.level) == (src, dst, "function")]
        if not any(comments.get(n) or comments.get(n - 1) for n in node_lines):
            problems.append(f"{e.where(g)} is in FUNCTION_LEVEL_CIRCLES but carries no comment saying "
                            "why it is imported there")
    for (src, dst), why in allowed.items():
        if (src, dst) not in closing:
            problems.append(f"FUNCTION_LEVEL_CIRCLES lists {src} -> {dst}, which closes no circle today "
                            f"(or is no function-level import): drop it ({why})")
    return problems


# --------------------------------------------------------------------------- names in source
def name_pattern(names) -> re.Pattern:
    """A block's name as a word of its own: not inside a longer name, but caught inside a
    snake_case identifier too (`run_ssls`, `ssls_layout`); any case."""
    alts = "|".join(re.escape(n) for n in sorted(names, key=len, reverse=True))
    return re.compile(rf"(?<![A-Za-z0-9])(?:{alts})(?![A-Za-z0-9])", re.IGNORECASE)


def registry_lines(text: str, registry: str = "BLOCKS") -> set[int]:
    """The lines of the module-level assignment `BLOCKS = {...}`, where the names stand as strings."""
    for node in ast.parse(text).body:
        if isinstance(node, (ast.Assign, ast.AnnAssign)):
            tgts = node.targets if isinstance(node, ast.Assign) else [node.target]
            if any(isinstance(t, ast.Name) and t.id == registry for t in tgts):
                return set(range(node.lineno, node.end_lineno + 1))
    return set()


def block_mentions(rel: str, text: str, names, allowed_lines: set[int] = frozenset(),
                   allowed: dict[tuple[str, str], str] = None) -> list[str]:
    allowed = ALLOWED_MENTIONS if allowed is None else allowed
    pat = name_pattern(names)
    out = []
    for n, line in enumerate(text.splitlines(), 1):
        m = pat.search(line)
        if m and n not in allowed_lines and (rel, line.strip()) not in allowed:
            out.append(f"{rel}:{n}: names the block {m.group(0)!r}: {line.strip()}")
    return out


def shared_files(pkg: Path, names) -> list[Path]:
    """The package's .py/.tcl/.sp files outside every block's folder."""
    folders = [pkg / "blocks" / n for n in names]
    return [f for f in sorted(pkg.rglob("*")) if f.suffix in SHARED_SUFFIXES and f.is_file()
            and "__pycache__" not in f.parts and not any(f.is_relative_to(d) for d in folders)]


def foreign_block_imports(g: Graph, names, top: str = TOP) -> list[str]:
    """Imports of alevel.blocks.<name> (or anything in it) from outside that folder."""
    out = []
    for e in g.edges:
        if e.via:
            continue
        for n in names:
            pkg = f"{top}.blocks.{n}"
            if (e.dst == pkg or e.dst.startswith(pkg + ".")) and not (e.src == pkg or e.src.startswith(pkg + ".")):
                out.append(f"{e.where(g)}: shared code imports the block {n}")
    return out


# --------------------------------------------------------------------------- a block's folder
def _docstring_nodes(tree: ast.AST) -> set[int]:
    """ids of bare string statements (docstrings and the like): prose, not code."""
    return {id(n.value) for n in ast.walk(tree)
            if isinstance(n, ast.Expr) and isinstance(n.value, ast.Constant) and isinstance(n.value.value, str)}


def file_references(path: Path) -> tuple[list[tuple[int, str]], list[int]]:
    """The .sp/.toml names a module's code holds as whole strings, and the lines of f-strings that
    make such a name (which no reading of the source can follow)."""
    tree = _parse(path)
    prose = _docstring_nodes(tree)
    in_fstring = {id(v) for n in ast.walk(tree) if isinstance(n, ast.JoinedStr) for v in n.values}
    refs, dynamic = [], []
    for n in ast.walk(tree):
        if isinstance(n, ast.JoinedStr):
            tail = n.values[-1] if n.values else None
            if isinstance(tail, ast.Constant) and _NAME_TAIL.fullmatch(str(tail.value)):
                dynamic.append(n.lineno)
        elif (isinstance(n, ast.Constant) and isinstance(n.value, str) and id(n) not in prose
              and id(n) not in in_fstring and _FILE_NAME.fullmatch(n.value)):
            refs.append((n.lineno, n.value))
    return refs, dynamic


def folder_read_problems(folder: Path, label: str) -> tuple[list[str], set[Path]]:
    """Every .sp/.toml a module in `folder` names must be a file in `folder` (taken beside the
    module naming it); returns the problems and the files named."""
    problems, named = [], set()
    for f in sorted(folder.rglob("*.py")):
        if "__pycache__" in f.parts:
            continue
        refs, dynamic = file_references(f)
        for line, ref in refs:
            p = (f.parent / ref).resolve()
            if not p.is_relative_to(folder.resolve()):
                problems.append(f"{f.relative_to(folder.parent)}:{line}: reads {ref!r}, outside {label}'s folder")
            elif not p.is_file():
                problems.append(f"{f.relative_to(folder.parent)}:{line}: reads {ref!r}, which is not in "
                                f"{label}'s folder beside it")
            else:
                named.add(p)
        for line in dynamic:
            problems.append(f"{f.relative_to(folder.parent)}:{line}: makes a .sp/.toml name in an f-string; "
                            "name the file whole so that it can be checked to sit in the folder")
    # a deck reads what it includes: a path the module fills in (${...}) or a file of the folder
    for f in sorted(folder.rglob("*.sp")):
        for n, line in enumerate(f.read_text().splitlines(), 1):
            m = _INCLUDE.match(line)
            if not m or _PLACEHOLDER.fullmatch(m.group(1)):
                continue
            p = (f.parent / m.group(1)).resolve()
            if not p.is_relative_to(folder.resolve()) or not p.is_file():
                problems.append(f"{f.relative_to(folder.parent)}:{n}: includes {m.group(1)!r}, not a file of "
                                f"{label}'s folder (a path from outside is the module's to fill in: ${{name}})")
            else:
                named.add(p)
    return problems, named


def orphans(folder: Path, pkg_name: str, g: Graph, named: set[Path]) -> list[str]:
    """Files of a block's folder that nothing imports or reads."""
    imported = {e.dst for e in g.edges}
    # a module imported runs its packages: they are used too
    imported |= {".".join(m.split(".")[:i]) for m in imported for i in range(1, m.count(".") + 1)}
    out = []
    for f in sorted(folder.rglob("*")):
        if not f.is_file() or "__pycache__" in f.parts:
            continue
        rel = f.relative_to(folder)
        if len(rel.parts) == 1 and rel.name in LOADED_BY_NAME:
            continue
        if f.suffix == ".py":
            parts = rel.with_suffix("").parts
            mod = ".".join((pkg_name,) + (parts[:-1] if parts[-1] == "__init__" else parts))
            if mod not in imported:
                out.append(f"{folder.name}/{rel}: no module of the package imports {mod}")
        elif f.resolve() not in named:
            out.append(f"{folder.name}/{rel}: no module in the folder reads it")
    return out


def block_problems(faults: Path = FAULTS) -> list[str]:
    """Every block in alevel.blocks.BLOCKS (read when called): its package is alevel.blocks.<name>
    in src, with layout.py (GENERATOR, a Generator named as the block, the module alevel.library
    loads), flow.py (BLOCK, an alevel.blockflow.Block named as the block, the one alevel.blocks.block
    returns, its table spec.toml in the folder), spec.toml and spec.pin.toml (where alevel.spec looks
    for the pin), and planted faults in tests/faults/<name>/."""
    import alevel.blocks as blocks_mod
    from alevel import library, spec as specmod
    from alevel.blockflow import Block
    from alevel.primitives.base import Generator

    out = []
    for name, (pkg, _what) in blocks_mod.BLOCKS.items():
        want = f"{TOP}.blocks.{name}"
        if pkg != want:
            out.append(f"block {name}: its package is {pkg}, not {want} (alevel/blocks/{name}/)")
        try:
            found = importlib.util.find_spec(pkg)
        except ModuleNotFoundError:
            found = None
        if found is None or not found.submodule_search_locations:
            out.append(f"block {name}: no package {pkg} to import")
            continue
        folder = Path(list(found.submodule_search_locations)[0]).resolve()
        if folder != (PKG / "blocks" / name).resolve():
            out.append(f"block {name}: its folder is {folder}, not src/alevel/blocks/{name}")
        for part in LOADED_BY_NAME:
            if not (folder / part).is_file():
                out.append(f"block {name}: no {part} in {folder}")
        if (folder / "layout.py").is_file():
            try:
                gen = getattr(importlib.import_module(f"{pkg}.layout"), "GENERATOR", None)
            except Exception as e:  # noqa: BLE001 -- a block that does not import is the finding
                out.append(f"block {name}: {pkg}.layout does not import: {type(e).__name__}: {e}")
            else:
                if not isinstance(gen, Generator):
                    out.append(f"block {name}: {pkg}.layout has no GENERATOR (an alevel.primitives.base.Generator)")
                elif gen.name != name:
                    out.append(f"block {name}: {pkg}.layout.GENERATOR makes the cell {gen.name!r}, not {name!r}")
            if library.CELLS.get(name, ("",))[0] != f"{pkg}.layout":
                out.append(f"block {name}: alevel.library does not load it from {pkg}.layout "
                           f"({library.CELLS.get(name, ('nothing',))[0]})")
        if (folder / "flow.py").is_file():
            try:
                blk = getattr(importlib.import_module(f"{pkg}.flow"), "BLOCK", None)
            except Exception as e:  # noqa: BLE001
                out.append(f"block {name}: {pkg}.flow does not import: {type(e).__name__}: {e}")
            else:
                if not isinstance(blk, Block):
                    out.append(f"block {name}: {pkg}.flow has no BLOCK (an alevel.blockflow.Block)")
                else:
                    if blk.name != name:
                        out.append(f"block {name}: {pkg}.flow.BLOCK is named {blk.name!r}")
                    if blocks_mod.block(name) is not blk:
                        out.append(f"block {name}: alevel.blocks.block({name!r}) is not {pkg}.flow.BLOCK")
                    table = Path(getattr(blk, "table", "")).resolve()
                    if table != folder / "spec.toml":
                        out.append(f"block {name}: BLOCK.table is {table}, not spec.toml in its folder")
                    elif specmod.pin_beside(table) != folder / "spec.pin.toml":
                        out.append(f"block {name}: alevel.spec looks for its pin at {specmod.pin_beside(table)}")
        fd = faults / name
        if not fd.is_dir() or not any(fd.glob("*.patch")):
            out.append(f"block {name}: no planted faults in tests/faults/{name}/ (*.patch)")
    return out


# --------------------------------------------------------------------------- primitives
def primitive_problems(g: Graph, cells: dict[str, tuple[str, str]], benches: dict[str, str],
                       top: str = TOP) -> list[str]:
    """Each primitive's bench is a module beside its generator that the generator imports; any
    module a primitive imports that reads a .sp deck sits beside it too; no module under
    <top>/primitives imports from <top>.blocks."""
    out = []
    for prim, bench in benches.items():
        gen_mod = cells.get(prim, (None,))[0]
        if gen_mod not in g.mods:
            out.append(f"primitive {prim}: no generator module {gen_mod}")
            continue
        gen_file = g.mods[gen_mod]
        bench_mods = [m for m, f in g.mods.items() if m.rpartition(".")[2] == bench]
        beside = f"{gen_mod.rpartition('.')[0]}.{bench}"
        if beside not in g.mods:
            where = ", ".join(str(g.mods[m].relative_to(g.root)) for m in bench_mods)
            out.append(f"primitive {prim}: its bench {bench}.py is not beside {gen_file.name} in "
                       f"{gen_file.parent.name}/" + (f" (it is at {where})" if where else " (there is none)"))
            continue
        if not any(e.src == gen_mod and e.dst == beside for e in g.edges):
            out.append(f"primitive {prim}: {gen_mod} does not import its bench {beside}")
    prim_pkg = f"{top}.primitives"
    gens = {cells[p][0] for p in cells if cells[p][0] in g.mods}
    for e in g.edges:
        if e.src in gens and not e.via and not e.dst.startswith(prim_pkg + "."):
            refs, _ = file_references(g.mods[e.dst])
            if any(r.endswith(".sp") for _, r in refs):
                out.append(f"{e.where(g)}: the primitive's bench {e.dst} reads a deck but does not sit "
                           f"beside its generator in {prim_pkg}")
        if not e.via and (e.src == prim_pkg or e.src.startswith(prim_pkg + ".")) and \
                (e.dst == f"{top}.blocks" or e.dst.startswith(f"{top}.blocks.")):
            out.append(f"{e.where(g)}: a primitive imports from {top}.blocks")
    return out


# =========================================================================== the checks on the source
@pytest.fixture(scope="module")
def graph() -> Graph:
    return build_graph(SRC, TOP)


@pytest.fixture(scope="module")
def block_names() -> tuple[str, ...]:
    from alevel.blocks import BLOCKS

    return tuple(BLOCKS)


def test_every_import_of_the_package_resolves(graph):
    assert graph.mods, f"no modules found under {PKG}"
    assert not graph.problems, "imports that name nothing:\n  " + "\n  ".join(graph.problems)


def test_no_module_level_import_circles(graph):
    circles = module_level_circles(graph)
    assert not circles, "module-level import circles:\n  " + "\n  ".join(circles)


def test_no_function_level_import_closes_a_circle(graph):
    problems = function_level_circles(graph, FUNCTION_LEVEL_CIRCLES)
    assert not problems, "function-level imports closing circles:\n  " + "\n  ".join(problems)


def test_shared_code_imports_no_block(graph, block_names):
    bad = foreign_block_imports(graph, block_names)
    assert not bad, "imports of a block from outside its folder:\n  " + "\n  ".join(bad)


def test_shared_sources_name_no_block(block_names):
    bad = []
    for f in shared_files(PKG, block_names):
        rel = str(f.relative_to(PKG))
        text = f.read_text()
        lines = registry_lines(text) if rel == "blocks/__init__.py" else set()
        bad += block_mentions(rel, text, block_names, lines)
    assert not bad, ("shared sources naming a block (reword, or list the line in ALLOWED_MENTIONS with why):\n  "
                     + "\n  ".join(bad))


def test_block_folders_read_only_their_own_files(block_names):
    bad = []
    for n in block_names:
        problems, _ = folder_read_problems(PKG / "blocks" / n, n)
        bad += problems
    assert not bad, "reads outside a block's folder:\n  " + "\n  ".join(bad)


def test_block_folders_hold_no_orphans(graph, block_names):
    bad = []
    for n in block_names:
        folder = PKG / "blocks" / n
        _, named = folder_read_problems(folder, n)
        bad += orphans(folder, f"{TOP}.blocks.{n}", graph, named)
    assert not bad, "files of a block's folder nothing uses:\n  " + "\n  ".join(bad)


def test_every_block_is_complete():
    bad = block_problems()
    assert not bad, "blocks missing a part:\n  " + "\n  ".join(bad)


def test_primitive_benches_sit_beside_their_generators(graph):
    from alevel.library import PRIMITIVE_CELLS

    bad = primitive_problems(graph, PRIMITIVE_CELLS, PRIMITIVE_BENCHES)
    problems, _ = folder_read_problems(PKG / "primitives", "the primitives")
    bad += problems
    assert not bad, "primitives:\n  " + "\n  ".join(bad)


# =========================================================================== planted cases
def _tree(root: Path, files: dict[str, str]) -> Path:
    for rel, text in files.items():
        p = root / rel
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(text)
    return root


@pytest.mark.parametrize("adj, want", [
    ({"a": {"b"}, "b": {"a"}}, [["a", "b", "a"]]),
    ({"a": {"b"}, "b": {"c"}, "c": {"a"}}, [["a", "b", "c", "a"]]),
    ({"a": {"a"}}, [["a", "a"]]),
    ({"a": {"b", "c"}, "b": {"d"}, "c": {"d"}, "d": set()}, []),
    ({"x": {"y"}, "y": {"x", "z"}, "z": {"w"}, "w": {"z"}}, [["x", "y", "x"], ["w", "z", "w"]]),
])
def test_cycle_finder_on_small_graphs(adj, want):
    assert sorted(find_cycles(adj)) == sorted(want)


def test_relative_imports_resolve(tmp_path):
    root = _tree(tmp_path, {
        "pk/__init__.py": "from . import a\n",
        "pk/a.py": "from .sub import thing\nfrom . import b as bb\nimport pk.sub.mod\n",
        "pk/b.py": "def f():\n    from .sub.mod import g\n",
        "pk/sub/__init__.py": "thing = 1\nfrom .. import b\n",
        "pk/sub/mod.py": "from .. import b\nfrom ..a import thing\nfrom ..sub import mod2\nfrom . import thing\n"
                         "def g():\n    from ... import nowhere\n",
        "pk/sub/mod2.py": "from ..b import f\nfrom ..a import gone\nimport os\nfrom json import dumps\n",
    })
    g = build_graph(root, "pk")
    got = {(e.src, e.dst, e.level, e.via) for e in g.edges}
    assert got == {
        ("pk", "pk.a", "module", ""),
        ("pk.a", "pk.sub", "module", ""),  # thing: an attribute of the package pk.sub
        ("pk.a", "pk.b", "module", ""),
        ("pk.a", "pk.sub.mod", "module", ""),
        ("pk.a", "pk.sub", "module", "pk.sub.mod"),  # importing pk.sub.mod runs pk.sub first
        ("pk.b", "pk.sub.mod", "function", ""),
        ("pk.b", "pk.sub", "function", "pk.sub.mod"),
        ("pk.sub", "pk.b", "module", ""),  # `..` of a package's __init__ is the package above it
        ("pk.sub.mod", "pk.b", "module", ""),
        ("pk.sub.mod", "pk.a", "module", ""),  # thing: an attribute of module pk.a
        ("pk.sub.mod", "pk.sub.mod2", "module", ""),
        ("pk.sub.mod", "pk.sub", "module", ""),  # `.` of a module is its package
        ("pk.sub.mod2", "pk.b", "module", ""),
        ("pk.sub.mod2", "pk.a", "module", ""),
    }
    assert len(g.problems) == 2, g.problems
    assert any("pk/sub/mod.py:6" in p and "climbs above pk" in p for p in g.problems), g.problems
    assert any("pk/sub/mod2.py:2" in p and "no module or name gone" in p for p in g.problems), g.problems


def test_planted_module_level_circle_is_caught(tmp_path):
    root = _tree(tmp_path, {
        "pk/__init__.py": "",
        "pk/a.py": "from . import b\n",
        "pk/b.py": "from .c import x\n",
        "pk/c.py": "x = 1\nfrom .a import *\n",
        "pk/d.py": "from . import a\n",
    })
    circles = module_level_circles(build_graph(root, "pk"))
    assert len(circles) == 1, circles
    assert circles[0].startswith("pk.a -> pk.b -> pk.c -> pk.a"), circles
    assert "pk/c.py:2" in circles[0], circles


def test_planted_function_level_circle_is_caught(tmp_path):
    root = _tree(tmp_path, {
        "pk/__init__.py": "",
        "pk/gen.py": "def run():\n    from .bench import go\n",  # no comment, not allowed
        "pk/bench.py": "from .gen import run\ndef go():\n    pass\n",
        "pk/gen2.py": "def run():\n    from .bench2 import go  # bench2 imports this module\n",
        "pk/bench2.py": "from . import gen2\ndef go():\n    pass\n",
        "pk/quiet.py": "def run():\n    from .bench2 import go\n",  # no circle: bench2 does not import quiet
    })
    g = build_graph(root, "pk")
    assert not module_level_circles(g)
    allowed = {("pk.gen2", "pk.bench2"): "the bench imports its generator", ("pk.quiet", "pk.bench2"): "stale"}
    problems = function_level_circles(g, allowed)
    assert len(problems) == 2, problems
    assert any(p.startswith("pk/gen.py:2 (function-level) pk.gen -> pk.bench") and "pk.gen -> pk.bench -> pk.gen" in p
               for p in problems), problems
    assert any("lists pk.quiet -> pk.bench2, which closes no circle" in p for p in problems), problems
    # an allowed one whose import lost its comment
    (root / "pk/gen2.py").write_text("def run():\n    from .bench2 import go\n")
    problems = function_level_circles(build_graph(root, "pk"), {("pk.gen2", "pk.bench2"): "why"})
    assert len(problems) == 2, problems
    assert any(p.startswith("pk/gen2.py:2") and "carries no comment" in p for p in problems), problems


def test_planted_block_names_are_caught(block_names):
    name = block_names[0]
    text = ("import os\n"
            f"CELL = {name!r}  # a block named in shared code\n"
            f"def run_{name}(): pass\n"
            "def classless(): pass  # a longer word holding no block name\n"
            f"# the {name.upper()} flow, by way of example\n")
    got = block_mentions("flow.py", text, [name], allowed={})
    assert [g.split(":")[1] for g in got] == ["2", "3", "5"], got
    assert all(g.startswith("flow.py:") for g in got)
    # the registry alone may hold the names, as strings
    reg = (f'"""the blocks"""\nBLOCKS = {{\n    {name!r}: ("alevel.blocks.{name}", "a block"),\n}}\n'
           f"DEFAULT = {name!r}\n")
    got = block_mentions("blocks/__init__.py", reg, [name], registry_lines(reg), allowed={})
    assert len(got) == 1 and got[0].startswith("blocks/__init__.py:5:"), got


def test_planted_shared_files_are_all_read(tmp_path, block_names):
    name = block_names[0]
    root = _tree(tmp_path, {
        "alevel/__init__.py": "", "alevel/signoff/drc.tcl": "", "alevel/sim/deck.sp": "", "alevel/spec/t.toml": "",
        "alevel/blocks/__init__.py": "", f"alevel/blocks/{name}/flow.py": "", f"alevel/blocks/{name}/a.sp": "",
        f"alevel/blocks/{name}x/b.py": "",  # a folder whose name only begins with the block's: shared
    })
    got = [str(f.relative_to(root / "alevel")) for f in shared_files(root / "alevel", [name])]
    assert got == ["__init__.py", "blocks/__init__.py", f"blocks/{name}x/b.py", "signoff/drc.tcl", "sim/deck.sp"], got


def test_planted_block_import_is_caught(tmp_path, block_names):
    name = block_names[0]
    root = _tree(tmp_path, {
        "alevel/__init__.py": "",
        "alevel/flow.py": "def main():\n    from .blocks import BLOCKS\n"
                          f"    from alevel.blocks.{name}.flow import BLOCK\n",
        "alevel/blocks/__init__.py": f"BLOCKS = {{{name!r}: ('alevel.blocks.{name}', 'x')}}\n",
        f"alevel/blocks/{name}/__init__.py": "",
        f"alevel/blocks/{name}/flow.py": f"from alevel.blocks.{name} import layout\nBLOCK = 1\n",
        f"alevel/blocks/{name}/layout.py": "",
        "alevel/blocks/other/__init__.py": f"from ..{name} import flow\n",
    })
    bad = foreign_block_imports(build_graph(root, "alevel"), [name])
    assert len(bad) == 2, bad
    assert any(b.startswith(f"alevel/flow.py:3 (function-level) alevel.flow -> alevel.blocks.{name}.flow") for b in bad), bad
    assert any(b.startswith("alevel/blocks/other/__init__.py:1") for b in bad), bad


def test_planted_stray_reads_and_orphans_are_caught(tmp_path):
    root = _tree(tmp_path, {
        "alevel/__init__.py": "",
        "alevel/spec/table.toml": "",
        "alevel/blocks/__init__.py": "",
        "alevel/blocks/fake/__init__.py": 'from pathlib import Path\nTABLE = Path(__file__).parent / "spec.toml"\n',
        "alevel/blocks/fake/spec.toml": "",
        "alevel/blocks/fake/spec.pin.toml": "",
        "alevel/blocks/fake/flow.py": "from .benches import a\n",
        "alevel/blocks/fake/layout.py": "",
        "alevel/blocks/fake/benches/a.py": (
            '"""reads a.sp (prose, not a read)"""\nfrom pathlib import Path\n'
            'DECK = Path(__file__).with_name("a.sp")\n'
            'SHARED = Path(__file__).with_name("../../../spec/table.toml")\n'
            'UP = Path(__file__).parents[3] / "spec/table.toml"\n'  # no reading follows parents[3]: not beside
            'INSIDE = Path(__file__).with_name("../spec.toml")\n'
            'GONE = Path(__file__).with_name("b.sp")\n'
            'def deck(n):\n    return Path(__file__).with_name(f"{n}.sp")\n'
            'MSG = f"{1} is not on the grid: add it to spec.toml"\n'),
        "alevel/blocks/fake/benches/a.sp": '* a deck\n.lib "${lib}" tt\n.include "sub.sp"\n.include "/elsewhere/models.sp"\n',
        "alevel/blocks/fake/benches/sub.sp": "",
        "alevel/blocks/fake/benches/unused.sp": "",
        "alevel/blocks/fake/benches/unused.py": "",
        "alevel/blocks/fake/notes.txt": "",
    })
    folder = root / "alevel/blocks/fake"
    problems, named = folder_read_problems(folder, "fake")
    assert any(p.startswith("fake/benches/a.py:4:") and "outside fake's folder" in p for p in problems), problems
    assert any(p.startswith("fake/benches/a.py:5:") and "not in fake's folder" in p for p in problems), problems
    assert any(p.startswith("fake/benches/a.py:7:") and "not in fake's folder" in p for p in problems), problems
    assert any(p.startswith("fake/benches/a.py:9:") and "f-string" in p for p in problems), problems
    assert any(p.startswith("fake/benches/a.sp:4:") and "'/elsewhere/models.sp'" in p for p in problems), problems
    # `../spec.toml` from benches/ is spec.toml of the folder (inside, and read); line 10 is prose;
    # the deck's ${lib} is filled in by its module, its sub.sp is of the folder
    assert len(problems) == 5, problems
    assert named == {(folder / f).resolve() for f in ("benches/a.sp", "benches/sub.sp", "spec.toml")}
    got = orphans(folder, "alevel.blocks.fake", build_graph(root, "alevel"), named)
    assert sorted(got) == sorted([
        "fake/benches/unused.py: no module of the package imports alevel.blocks.fake.benches.unused",
        "fake/benches/unused.sp: no module in the folder reads it",
        "fake/notes.txt: no module in the folder reads it",
    ]), got


def test_planted_block_without_flow_is_refused(tmp_path, monkeypatch):
    """A BLOCKS entry whose folder (a package on sys.path) has all but flow.py."""
    import alevel.blocks as blocks_mod
    import alevel.library  # noqa: F401 -- its CELLS are built from the real BLOCKS, before the fake goes in

    _tree(tmp_path, {
        "nokit_blk/__init__.py": "",
        "nokit_blk/layout.py": "GENERATOR = None\n",
        "nokit_blk/spec.toml": "",
        "nokit_blk/spec.pin.toml": "",
    })
    monkeypatch.syspath_prepend(str(tmp_path))
    monkeypatch.setattr(blocks_mod, "BLOCKS", {**blocks_mod.BLOCKS, "nokit_blk": ("nokit_blk", "a fake block")})
    bad = block_problems()
    assert any(b == f"block nokit_blk: no flow.py in {(tmp_path / 'nokit_blk').resolve()}" for b in bad), bad
    assert all(b.startswith("block nokit_blk:") for b in bad), bad  # the real blocks stay whole
    assert any("no planted faults in tests/faults/nokit_blk/" in b for b in bad), bad


def test_planted_primitive_bench_elsewhere_is_caught(tmp_path):
    root = _tree(tmp_path, {
        "alevel/__init__.py": "",
        "alevel/sim/__init__.py": "",
        "alevel/sim/cap_cv.py": 'from pathlib import Path\nDECK = Path(__file__).with_name("cap_cv.sp")\n',
        "alevel/sim/cap_cv.sp": "",
        "alevel/primitives/__init__.py": "",
        "alevel/primitives/cap.py": "def characterize():\n    from alevel.sim import cap_cv\n",
        "alevel/primitives/pair.py": "def characterize():\n    from alevel.primitives import pair_caps  # its bench\n"
                                     "from alevel.blocks.blk.schematic import PORTS\n",
        "alevel/primitives/pair_caps.py": "from alevel.primitives.pair import characterize\n",
        "alevel/blocks/__init__.py": "",
        "alevel/blocks/blk/__init__.py": "",
        "alevel/blocks/blk/schematic.py": "PORTS = ()\n",
    })
    g = build_graph(root, "alevel")
    cells = {"cap": ("alevel.primitives.cap", ""), "pair": ("alevel.primitives.pair", "")}
    bad = primitive_problems(g, cells, {"cap": "cap_cv", "pair": "pair_caps"})
    assert len(bad) == 3, bad
    assert any(b.startswith("primitive cap: its bench cap_cv.py is not beside cap.py in primitives/ "
                            "(it is at alevel/sim/cap_cv.py)") for b in bad), bad
    assert any(b.startswith("alevel/primitives/cap.py:2 (function-level) alevel.primitives.cap -> alevel.sim.cap_cv")
               and "reads a deck" in b for b in bad), bad
    assert any(b.startswith("alevel/primitives/pair.py:3 (module-level) alevel.primitives.pair -> alevel.blocks.blk.schematic")
               and "imports from alevel.blocks" in b for b in bad), bad
