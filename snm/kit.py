# -----------------------------------------------------------------------------
# kit.py  Threshold mismatch of a device size from the PDK
# -----------------------------------------------------------------------------

import ast
import functools
import math
import os
import re
from pathlib import Path

from snm import MeasurementError

MODEL_FOLDER = "libs.tech/combined/continuous"
GLOBAL_FILE = "models_global.spice"
DEVICE_FILE = "models_fet.spice"

FUNCTIONS = {"sqrt": math.sqrt, "abs": abs, "min": min, "max": max, "exp": math.exp, "log": math.log}
GAUSS = re.compile(r"agauss\s*\([^()]*\)", re.IGNORECASE)


def model_folder(kit, pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise MeasurementError("PDK_ROOT is not set")
    folder = Path(root) / kit / MODEL_FOLDER
    if not (folder / GLOBAL_FILE).is_file() or not (folder / DEVICE_FILE).is_file():
        raise MeasurementError(f"kit {kit}: no model files under {folder}")
    return folder


# -----------------------------------------------------------------------------
# Model file reading
# -----------------------------------------------------------------------------

def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if lines:
                lines[-1] += " " + line[1:]
            continue
        lines.append(line)
    return lines


ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s]+)")


def assignments(line):
    """name = value pairs of one line, values either braced, quoted or bare."""
    return {name.lower(): value.strip("{}'") for name, value in ASSIGNMENT.findall(line)}


@functools.lru_cache(maxsize=None)
def mismatch_coefficient(folder, model):
    name = f"sw_mm_vth0_{model}".lower()
    for line in logical_lines((folder / GLOBAL_FILE).read_text()):
        values = assignments(line)
        if name in values:
            return float(values[name])
    raise MeasurementError(f"{GLOBAL_FILE}: no {name}")


@functools.lru_cache(maxsize=None)
def device_block(folder, model):
    """Parameters, delvto expression and inner device name of one subcircuit."""
    inside = False
    parameters = {}
    for line in logical_lines((folder / DEVICE_FILE).read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == model.lower()
            continue
        if not inside:
            continue
        if keyword == ".ends":
            break
        if keyword == ".param":
            parameters.update(assignments(line))
        elif keyword.startswith("m") and "delvto" in line.lower():
            return parameters, assignments(line)["delvto"], words[0].lower()
    raise MeasurementError(f"{DEVICE_FILE}: no subcircuit {model} with a delvto")


# -----------------------------------------------------------------------------
# Expression evaluation
# -----------------------------------------------------------------------------

def evaluate(expression, names):
    """Arithmetic SPICE expression, with only numbers, names and a few functions."""
    try:
        tree = ast.parse(expression.replace("^", "**"), mode="eval")
    except SyntaxError:
        raise MeasurementError(f"cannot read expression {expression!r}") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return names(node.id.lower())
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp):
            left, right = walk(node.left), walk(node.right)
            operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right,
                          ast.Mult: lambda: left * right, ast.Div: lambda: left / right,
                          ast.Pow: lambda: left ** right}
            if type(node.op) in operations:
                return operations[type(node.op)]()
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name):
            function = FUNCTIONS.get(node.func.id.lower())
            if function:
                return function(*[walk(argument) for argument in node.args])
        raise MeasurementError(f"unsupported term in {expression!r}")

    return walk(tree)


def delvto(parameters, expression, coefficient, model, width, length, gauss):
    """delvto of one instance with every corner shift at zero."""
    fixed = {
        "w": width, "l": length, "mult": 1.0, "nf": 1.0,
        "mismatch_factor": 1.0, "mc_mm_switch": 1.0, "gauss": gauss,
        f"sw_mm_vth0_{model}".lower(): coefficient,
    }

    def names(name, depth=0):
        if name in fixed:
            return fixed[name]
        if name in parameters and depth < 20:
            return evaluate(GAUSS.sub("gauss", parameters[name]), lambda inner: names(inner, depth + 1))
        if name.startswith("sw_"):
            return 0.0
        raise MeasurementError(f"{model}: unknown parameter {name}")

    return evaluate(GAUSS.sub("gauss", expression), names)


# -----------------------------------------------------------------------------
# Sigma of one device size
# -----------------------------------------------------------------------------

def threshold_sigma(model, width, length, kit="sky130A", pdk_root=None):
    """Threshold sigma in volts of one instance (width and length in um).

    The kit draws one unit Gaussian per instance and carries it into delvto,
    scaled by its own area law and, for some devices, by geometry factors. The
    sigma is therefore the change of delvto for a unit draw.
    """
    if width <= 0 or length <= 0:
        raise MeasurementError(f"{model}: size {width}/{length}")
    folder = model_folder(kit, pdk_root)
    coefficient = mismatch_coefficient(folder, model)
    parameters, expression, _ = device_block(folder, model)
    drawn = delvto(parameters, expression, coefficient, model, width, length, 1.0)
    nominal = delvto(parameters, expression, coefficient, model, width, length, 0.0)
    sigma = abs(drawn - nominal)
    if not sigma > 0:
        raise MeasurementError(f"{model}: delvto carries no mismatch term")
    return sigma
