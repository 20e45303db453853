import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from trawlib.characterize.logic import Function, FunctionError
from trawlib.liberty import parse_file, unquote

ROOT = Path(__file__).resolve().parents[3]
READ_SCRIPT = ROOT / "sta" / "read_liberty.tcl"


class ConsumerError(RuntimeError):
    pass


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise ConsumerError(f"{name} is not on PATH")
    return path


def opensta(script, settings, error):
    """OpenSTA on a Tcl script that reads its TRAWLIB_ settings; its output, or error on a failed run."""
    if shutil.which("sta") is None:
        raise error("sta is not on PATH")
    if not Path(script).is_file():
        raise error(f"{script}: no such script")

    # no stale setting from the caller's environment
    environment = {name: value for name, value in os.environ.items() if not name.startswith("TRAWLIB_")}
    environment.update({f"TRAWLIB_{name}": value for name, value in settings.items()})
    run = subprocess.run(
        ["sta", "-no_init", "-no_splash", "-exit", str(script)], env=environment, capture_output=True, text=True,
    )
    if run.returncode != 0:
        raise error(f"sta exited with {run.returncode}: {(run.stdout + run.stderr)[-2000:]}")
    return run.stdout + run.stderr


def _cell_names(liberty):
    return [unquote(cell.args[0]) for cell in parse_file(liberty).groups("cell")]


def sta_read(liberty, script=READ_SCRIPT):
    """OpenSTA reads `liberty`; any output line but the cell count fails."""
    liberty = Path(liberty)
    if not Path(script).is_file():
        raise ConsumerError(f"{script}: no such script")
    expected = len(_cell_names(liberty))
    run = subprocess.run(
        [_tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
        env=dict(os.environ, TRAWLIB_LIBERTY=str(liberty)), capture_output=True, text=True,
    )
    lines = [line for line in (run.stdout + run.stderr).splitlines() if line.strip()]
    if run.returncode != 0 or lines != [f"read {expected} cells"]:
        shown = "\n  ".join(lines) or "(no output)"
        raise ConsumerError(f"OpenSTA on {liberty} (exit {run.returncode}, {expected} cells expected):\n  {shown}")
    return expected


# yosys

def _operands(node, kind):
    """The operands of a chain of one operator, left to right."""
    if node[0] == kind:
        return _operands(node[1], kind) + _operands(node[2], kind)
    return [node]


def _balanced(items, operator):
    if len(items) == 1:
        return items[0]
    middle = (len(items) + 1) // 2
    return f"({_balanced(items[:middle], operator)} {operator} {_balanced(items[middle:], operator)})"


def _verilog(node):
    kind = node[0]
    if kind == "pin":
        return node[1]
    if kind == "const":
        return "1'b1" if node[1] else "1'b0"
    if kind == "not":
        return f"~{_verilog(node[1])}"
    operator = {"and": "&", "or": "|", "xor": "^"}[kind]
    # a chain is written as a balanced tree: extract of Yosys 0.69 found no match of a four-term
    # sum of products written left-deep, nor of the balanced one with its default port swaps
    return _balanced([_verilog(item) for item in _operands(node, kind)], operator)


def cell_functions(liberty):
    """Each cell's output pins and their functions as Verilog expressions over the input pins."""
    cells = {}
    for cell in parse_file(liberty).groups("cell"):
        name = unquote(cell.args[0])
        inputs, outputs = [], {}
        for pin in cell.groups("pin"):
            pin_name = unquote(pin.args[0])
            direction = unquote(pin.attribute("direction") or "")
            if direction == "input":
                inputs.append(pin_name)
            elif direction == "output" and pin.attribute("function") is not None:
                try:
                    outputs[pin_name] = _verilog(Function(unquote(pin.attribute("function"))).tree)
                except FunctionError as error:
                    raise ConsumerError(f"{liberty}: {name}/{pin_name}: {error}") from None
        if not outputs:
            raise ConsumerError(f"{liberty}: {name} has no output with a function")
        cells[name] = (inputs, outputs)
    return cells


def _is_wire(expression, inputs):
    return expression in inputs


def extract_sources(liberty):
    """Verilog of each cell as a needle and of a top design that holds every function once."""
    cells = cell_functions(liberty)
    needles, ports, assigns, expected = [], [], [], {}
    # extract takes needles in file order, so a larger one goes first and an inverter
    # cannot take the output stage of a nand
    order = sorted(cells, key=lambda name: -sum(len(re.findall(r"[~&|^]", e)) for e in cells[name][1].values()))
    for number, name in enumerate(order):
        inputs, outputs = cells[name]
        # a buffer is a wire in any design, so there is nothing to match
        if all(_is_wire(expression, inputs) for expression in outputs.values()):
            continue
        expected[name] = 1
        needles.append(
            f"module {name} ({', '.join(inputs + list(outputs))});\n"
            f"  input {', '.join(inputs)};\n  output {', '.join(outputs)};\n"
            + "".join(f"  assign {pin} = {expression};\n" for pin, expression in outputs.items())
            + "endmodule\n"
        )
        rename = {pin: f"c{number}_{pin}" for pin in inputs + list(outputs)}
        ports += [f"input {rename[pin]}" for pin in inputs] + [f"output {rename[pin]}" for pin in outputs]
        for pin, expression in outputs.items():
            local = re.sub(r"\b\w+\b", lambda match: rename.get(match.group(), match.group()), expression)
            assigns.append(f"  assign {rename[pin]} = {local};\n")
    if not expected:
        raise ConsumerError(f"{liberty}: no cell with logic to map")
    design = "module derived_top (" + ", ".join(ports) + ");\n" + "".join(assigns) + "endmodule\n"
    return "".join(needles), design, expected


def _yosys(script, folder):
    path = Path(folder) / "map.ys"
    path.write_text(script)
    run = subprocess.run(
        [_tool("yosys"), "-q", "-s", str(path)], cwd=folder, capture_output=True, text=True,
        env=dict(os.environ, TMPDIR="/tmp"),
    )
    lines = [line for line in (run.stdout + run.stderr).splitlines() if line.strip()]
    if run.returncode != 0 or lines:
        shown = "\n  ".join(lines[-20:]) or "(no output)"
        raise ConsumerError(f"Yosys (exit {run.returncode}):\n  {shown}")
    return (Path(folder) / "mapped.v").read_text()


def _instances(netlist, library_cells):
    found = {}
    for match in re.finditer(r"^\s*(\\?\S+)\s+\S+\s*\(\s*$", netlist, re.M):
        name = match.group(1)
        if name in ("module", "input", "output", "wire", "assign"):
            continue
        if name not in library_cells:
            raise ConsumerError(f"mapped netlist holds {name}, which is not a cell of the library")
        found[name] = found.get(name, 0) + 1
    return found


def yosys_extract(liberty):
    """Yosys maps a design built from the cells' own functions by structural matching (`extract`)."""
    liberty = Path(liberty).resolve()
    needles, design, expected = extract_sources(liberty)
    with tempfile.TemporaryDirectory(prefix="trawlib-yosys-") as folder:
        Path(folder, "needles.v").write_text(needles)
        Path(folder, "derived_top.v").write_text(design)
        counts = "".join(f"select -assert-count {count} t:{name}\n" for name, count in expected.items())
        # needle and design come from one text with the operands in one order, so no port swap is needed
        netlist = _yosys(
            "read_verilog needles.v\nproc\ntechmap\nopt_clean\ndesign -stash needles\n"
            f"read_liberty -lib {liberty}\nread_verilog derived_top.v\nhierarchy -top derived_top\n"
            "proc\ntechmap\nopt_clean\nextract -nodefaultswaps -map %needles\nopt_clean\n"
            "select -assert-none t:$*\n" + counts + "write_verilog -noattr mapped.v\n",
            folder,
        )
    found = _instances(netlist, set(_cell_names(liberty)))
    if found != expected:
        raise ConsumerError(f"extract mapped {found}, expected {expected}")
    return found


def yosys_abc(liberty, design, top):
    """Yosys synthesises `design` and ABC maps it to the library."""
    liberty, design = Path(liberty).resolve(), Path(design).resolve()
    if not design.is_file():
        raise ConsumerError(f"{design}: no such design")
    with tempfile.TemporaryDirectory(prefix="trawlib-yosys-") as folder:
        netlist = _yosys(
            f"read_liberty -lib {liberty}\nread_verilog {design}\nsynth -top {top}\n"
            f"abc -liberty {liberty}\nopt_clean\nselect -assert-none t:$*\nwrite_verilog -noattr mapped.v\n",
            folder,
        )
    found = _instances(netlist, set(_cell_names(liberty)))
    if not found:
        raise ConsumerError(f"ABC mapped {design} to no cell")
    return found
