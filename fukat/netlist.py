import ast
import operator
import re

MOSFET = re.compile(r"^(X\S+)\s+((?:\S+\s+){4})(sky130_fd_pr__[np]fet\S*)\s+(.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"\b(w|l|ad|as|pd|ps)\s*=\s*([0-9.eE+-]+)", re.IGNORECASE)


PARAM_LINE = re.compile(r"^\.param\s+(.*)$", re.IGNORECASE)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)")
BRACED = re.compile(r"\{([^}]*)\}")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg}


def evaluate(expression, values):
    """Arithmetic on numbers and known parameters, nothing else."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in values:
            return values[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise ValueError(f"cannot evaluate '{expression}'")
    return walk(ast.parse(expression.strip(), mode="eval"))


def resolve(text):
    """Netlist with the block's own .param values written into its device lines."""
    values = {}
    lines = []
    for line in text.splitlines():
        match = PARAM_LINE.match(line.strip())
        if match:
            body = match.group(1).split(";", 1)[0]
            for name, expression in ASSIGNMENT.findall(body):
                values[name.lower()] = evaluate(expression.strip("{}"), values)
            lines.append(line)
            continue
        lines.append(BRACED.sub(lambda found: f"{evaluate(found.group(1), values):.6g}", line))
    return "\n".join(lines) + "\n"


def parameters(text):
    values = {}
    for line in text.splitlines():
        match = PARAM_LINE.match(line.strip())
        if match:
            for name, expression in ASSIGNMENT.findall(match.group(1).split(";", 1)[0]):
                values[name.lower()] = evaluate(expression.strip("{}"), values)
    return values


def group_of(name):
    """Fingers of one CAT share the prefix before their underscore."""
    return name.split("_", 1)[0].upper()


def transistors(text):
    """(instance, group, model, width) for every kit MOSFET line."""
    found = []
    for line in resolve(text).splitlines():
        match = MOSFET.match(line.strip())
        if not match:
            continue
        values = {key.lower(): float(value) for key, value in PARAMETER.findall(match.group(4))}
        if "w" not in values:
            raise ValueError(f"no width on {match.group(1)}")
        found.append((match.group(1), group_of(match.group(1)), match.group(3), values["w"]))
    return found


def scale_group(text, group, factor):
    """Copy of the netlist with every device of the group widened by factor (areas follow)."""
    lines = []
    touched = 0
    for line in resolve(text).splitlines():
        match = MOSFET.match(line.strip())
        if match and group_of(match.group(1)) == group:
            values = {key.lower(): float(value) for key, value in PARAMETER.findall(match.group(4))}
            width = values["w"]

            def replace(found):
                key = found.group(1).lower()
                value = float(found.group(2))
                if key in ("w", "ad", "as"):
                    value *= factor
                elif key in ("pd", "ps"):
                    value += 2 * width * (factor - 1)
                else:
                    return found.group(0)
                return f"{found.group(1)}={value:.6g}"

            line = PARAMETER.sub(replace, line)
            touched += 1
        lines.append(line)
    if not touched:
        raise ValueError(f"no device in group {group}")
    return "\n".join(lines) + "\n"
