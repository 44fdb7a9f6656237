"""Model card values"""

import ast
import math
import re

from . import kit as kits


class CardError(ValueError):
    pass


def _logical_lines(text):
    """Return the lines of a SPICE file in lower case, with continuations joined and comments dropped."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CardError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _assignments(text):
    """Return {name: expression} for every 'name = value' of a statement, values taken up to the next name."""
    marks = []
    depth = 0
    quoted = False
    for i, ch in enumerate(text):
        if ch == "'":
            quoted = not quoted
        elif quoted:
            continue
        elif ch in "({":
            depth += 1
        elif ch in ")}":
            depth -= 1
        elif ch == "=" and depth == 0 and text[i + 1:i + 2] != "=" and text[i - 1:i] not in ("=", "!", "<", ">"):
            marks.append(i)
    if depth != 0 or quoted:
        raise CardError(f"unbalanced brackets or quotes in: {text[:80]}")
    named = []
    for pos in marks:
        match = re.search(r"([a-z_][\w.]*)\s*$", text[:pos])
        if not match:
            raise CardError(f"assignment without a name in: {text[:80]}")
        named.append((match.start(), match.group(1), pos))
    pairs = {}
    for k, (_, name, pos) in enumerate(named):
        end = named[k + 1][0] if k + 1 < len(named) else len(text)
        value = text[pos + 1:end].strip()
        if not value:
            raise CardError(f"{name} has no value in: {text[:80]}")
        pairs[name] = value
    return pairs


def _block(lines, name):
    """Return the parameters and the models of one subcircuit."""
    params, models = {}, {}
    inside = False
    for line in lines:
        tokens = line.split()
        if tokens[0] == ".subckt" and len(tokens) > 1 and tokens[1] == name:
            inside = True
            params.update(_assignments(line))
        elif inside and tokens[0] == ".ends":
            return params, models
        elif inside and tokens[0] == ".param":
            params.update(_assignments(line[len(".param"):]))
        elif inside and tokens[0] == ".model":
            if len(tokens) < 3:
                raise CardError(f"model statement without a type: {line[:80]}")
            rest = line.split(None, 3)[3] if len(tokens) > 3 else ""
            models[tokens[1]] = _assignments(rest)
    raise CardError(f"subcircuit {name} not found" if not inside else f"subcircuit {name} has no .ends")


def _top_params(lines):
    """Return the .param assignments of a file that lie outside every subcircuit."""
    params = {}
    depth = 0
    for line in lines:
        word = line.split()[0]
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif word == ".param" and depth == 0:
            params.update(_assignments(line[len(".param"):]))
    return params


def _section_params(section, kit):
    """Return the global parameters that one section of the model library sets."""
    kits.lib_line(section, kit)
    library = kits.model_lib(kit)
    params = {}
    inside = False
    for line in _logical_lines(library.read_text()):
        tokens = line.split()
        if tokens[0] == ".lib" and len(tokens) == 2 and tokens[1] == section:
            inside = True
        elif inside and tokens[0] == ".endl":
            return params
        elif inside and tokens[0] == ".param":
            params.update(_assignments(line[len(".param"):]))
        elif inside and tokens[0] == ".include":
            path = library.parent / tokens[1].strip("\"'")
            if path.name.startswith("parameters_") or path.name == "models_global.spice":
                if not path.is_file():
                    raise CardError(f"model file missing: {path}")
                params.update(_top_params(_logical_lines(path.read_text())))
    raise CardError(f"section {section} not found in {library}")


FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "ln": math.log, "abs": abs,
             "min": min, "max": max, "tanh": math.tanh, "pow": math.pow}


def _functions(draw):
    """Return the functions with every random draw at draw standard deviations from its mean."""
    # agauss takes an absolute variation and gauss a relative one, each at the given sigma level
    def agauss(mean, variation=0.0, sigmas=1.0, *rest):
        return mean + draw * variation / sigmas

    def gauss(mean, variation=0.0, sigmas=1.0, *rest):
        return mean * (1 + draw * variation / sigmas)

    return {**FUNCTIONS, "agauss": agauss, "gauss": gauss}


OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}


class Card:
    """One subcircuit of the kit's model files, evaluated as a library section sets its parameters."""

    def __init__(self, file_name, block, section, kit="sky130A"):
        self.block = block.lower()
        self.section = section
        lines = _logical_lines(kits.model_file(file_name, kit).read_text())
        self.params, self.models = _block(lines, self.block)
        self.globals = _section_params(section, kit)

    def expression(self, name, model=None):
        """Return the expression text of a parameter of the block, or of one of its models."""
        name = name.lower()
        if model is not None:
            table = self.models.get(model.lower())
            if table is None:
                raise CardError(f"{self.block} has no model {model}")
            if name not in table:
                raise CardError(f"model {model} has no parameter {name}")
            return table[name]
        for table in (self.params, self.globals):
            if name in table:
                return table[name]
        raise CardError(f"{name} is not defined for {self.block} in section {self.section}")

    def value(self, name, model=None, draw=0.0, **given):
        """Evaluate a parameter, with instance parameters such as w and l given as keywords.

        Every agauss and gauss draw takes its mean, as a corner run does, or with draw=1 its
        mean plus one standard deviation, for the size of one instance's mismatch step.
        """
        return self._result(name, self.expression(name, model), (name.lower(),), draw, given)

    def evaluate(self, text, draw=0.0, **given):
        """Evaluate an expression in the card's terms, such as an instance line's parameter, as value does."""
        return self._result(text, text, (), draw, given)

    def _result(self, label, text, stack, draw, given):
        given = {key.lower(): float(v) for key, v in given.items()}
        result = self._evaluate(text.lower(), given, stack, _functions(float(draw)))
        if not math.isfinite(result):
            raise CardError(f"{label} evaluates to {result}")
        return result

    def _lookup(self, name, given, stack, functions):
        if name in given:
            return given[name]
        if name in stack:
            raise CardError(f"{name} is defined in terms of itself")
        return self._evaluate(self.expression(name), given, stack + (name,), functions)

    def _evaluate(self, text, given, stack, functions):
        source = re.sub(r"'([^']*)'", r"(\1)", text).replace("{", "(").replace("}", ")").replace("^", "**")
        try:
            tree = ast.parse(source.strip(), mode="eval")
        except SyntaxError as error:
            raise CardError(f"cannot parse {text!r}: {error.msg}") from error
        try:
            return float(self._node(tree.body, given, stack, text, functions))
        except (ArithmeticError, ValueError, TypeError) as error:
            if isinstance(error, CardError):
                raise
            raise CardError(f"cannot evaluate {text!r}: {error}") from error

    def _node(self, node, given, stack, text, functions):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.Name):
            return self._lookup(node.id, given, stack, functions)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = self._node(node.operand, given, stack, text, functions)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            left = self._node(node.left, given, stack, text, functions)
            right = self._node(node.right, given, stack, text, functions)
            return OPERATORS[type(node.op)](left, right)
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in functions:
            args = [self._node(a, given, stack, text, functions) for a in node.args]
            return functions[node.func.id](*args)
        raise CardError(f"cannot evaluate {ast.unparse(node)!r} in {text!r}")
