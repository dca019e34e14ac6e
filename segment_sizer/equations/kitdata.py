import ast
import operator
import os
import re
from pathlib import Path

from .. import kit


class KitDataError(Exception):
    pass


def combined_folder(pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitDataError("PDK_ROOT is not set")
    folder = Path(pdk_root) / kit.PDK / "libs.tech" / "combined" / "continuous"
    if not folder.is_dir():
        raise KitDataError(f"{folder} is missing")
    return folder


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def _evaluate(node, names):
    if isinstance(node, ast.Expression):
        return _evaluate(node.body, names)
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name) and node.id in names:
        return names[node.id]
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
        value = _evaluate(node.operand, names)
        return -value if isinstance(node.op, ast.USub) else value
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_evaluate(node.left, names), _evaluate(node.right, names))
    raise ValueError("not plain arithmetic")


def parameter(name, path):
    """A parameter of the kit's model files at its corner value (corner_factor 1, no Monte Carlo term)."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise KitDataError(f"{path} is missing") from None
    found = re.search(rf"\b{re.escape(name)}\s*=\s*(\{{[^}}]*\}}|[-+0-9.eE]+)", text)
    if not found:
        raise KitDataError(f"{path} does not set {name}")
    expression = found.group(1).strip("{}")
    try:
        return _evaluate(ast.parse(expression, mode="eval"), {"corner_factor": 1.0})
    except (SyntaxError, ValueError, ZeroDivisionError):
        raise KitDataError(f"{path}: {name} = {found.group(1)!r} is not plain arithmetic") from None


def mim(pdk_root=None, cap="nom"):
    """Area capacitance (F/um2), edge growth (um) and Pelgrom coefficient of cap_mim_m3_1."""
    folder = combined_folder(pdk_root)
    return {
        "area": parameter("sw_cap_mim_ca", folder / f"parameters_cap_{cap}.spice") * 1.0,
        "growth": parameter("sw_cap_mim_dw", folder / f"parameters_cap_{cap}.spice") * 1e6,
        "pelgrom": parameter("sw_mm_cmim", folder / "models_global.spice"),
    }
