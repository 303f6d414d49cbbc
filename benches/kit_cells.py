# ---------------------------------------------------------------------------
# kit_cells.py: kit standard cells as ngspice subcircuits
# ---------------------------------------------------------------------------
import os
import pathlib
import re
from dataclasses import dataclass

NETLISTS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/netlist"

# schematic netlists by threshold flavour, named by the cell's suffix
LIBRARIES = {
    "R":  "asap7sc7p5t_28_R.cdl",
    "L":  "asap7sc7p5t_28_L.cdl",
    "SL": "asap7sc7p5t_28_SL.cdl",
}

# device models of the cell netlists that the kit's model cards define
MODELS = {"nmos_rvt", "pmos_rvt", "nmos_lvt", "pmos_lvt", "nmos_slvt", "pmos_slvt"}

# The OSDI model takes no width, so w is dropped and nfin sizes the device.
KNOWN_PARAMETERS = {"w", "l", "nfin"}

# Junction areas and perimeters a fin, and the threshold offset, as the
# project's device symbols give them.
DEVICE_TAIL = ("asej={{({n})*7.3e-16}} adej={{({n})*7.3e-16}} "
               "psej={{({n})*5.4e-8+5.4e-8}} pdej={{({n})*5.4e-8+5.4e-8}} "
               "delvtrand={{mismatch*agauss(0,0.01,1)/sqrt({n})}}")


class KitCellError(RuntimeError):
    pass


@dataclass
class Cell:
    name: str
    ports: list
    text: str

    def instance(self, name, connections):
        """Instance line with its nodes given by port name; every port must be named."""
        missing = [port for port in self.ports if port.lower() not in connections]
        extra = set(connections) - {port.lower() for port in self.ports}
        if missing or extra:
            raise KitCellError(f"{self.name}: ports missing {missing}, unknown {sorted(extra)}")
        nodes = " ".join(connections[port.lower()] for port in self.ports)
        return f"{name} {nodes} {self.name}\n"


# ---------------------------------------------------------------- conversion

def library_file(cell, folder=NETLISTS):
    suffix = cell.rsplit("_", 1)[-1]
    if suffix not in LIBRARIES:
        raise KitCellError(f"{cell}: no kit library for the suffix {suffix}")
    return pathlib.Path(folder) / LIBRARIES[suffix]


def cell_lines(text, cell):
    """Lines of one .SUBCKT to its .ENDS, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    start = [k for k, line in enumerate(joined)
             if line.lower().startswith(".subckt") and line.split()[1:2] == [cell]]
    if not start:
        raise KitCellError(f"no cell {cell} in the netlist")
    if len(start) > 1:
        raise KitCellError(f"cell {cell} is defined {len(start)} times")
    for end in range(start[0] + 1, len(joined)):
        if joined[end].lower().startswith(".ends"):
            return joined[start[0]:end + 1]
        if joined[end].lower().startswith(".subckt"):
            break
    raise KitCellError(f"cell {cell} has no .ENDS")


def device_line(line, cell):
    """One M line as an N line for the OSDI model."""
    fields = line.split()
    if len(fields) < 7:
        raise KitCellError(f"{cell}: short device line: {line}")
    name, nodes, model, settings = fields[0], fields[1:5], fields[5].lower(), fields[6:]
    if model not in MODELS:
        raise KitCellError(f"{cell}: device {name} uses the unknown model {fields[5]}")
    values = {}
    for setting in settings:
        key, _, value = setting.partition("=")
        key = key.lower()
        if not value or key not in KNOWN_PARAMETERS:
            raise KitCellError(f"{cell}: device {name} has the unknown setting {setting}")
        values[key] = value
    if "l" not in values or "nfin" not in values:
        raise KitCellError(f"{cell}: device {name} lacks l or nfin")
    if not re.fullmatch(r"[1-9][0-9]*", values["nfin"]):
        raise KitCellError(f"{cell}: device {name} has nfin={values['nfin']}")
    fins = values["nfin"]
    return (f"N{name} {' '.join(nodes)} {model} nfin={fins} l={values['l']} "
            + DEVICE_TAIL.format(n=fins))


def convert(text, cell):
    """The cell from a schematic netlist's text, converted for ngspice."""
    lines = cell_lines(text, cell)
    ports = lines[0].split()[2:]
    if not ports:
        raise KitCellError(f"{cell}: no ports")
    body = []
    for line in lines[1:-1]:
        if not line or line.startswith("*"):
            continue
        if line[0] not in "Mm":
            raise KitCellError(f"{cell}: only devices are converted, not: {line}")
        body.append(device_line(line, cell))
    if not body:
        raise KitCellError(f"{cell}: no devices")
    text = "\n".join([f".subckt {cell} {' '.join(ports)}", *body, f".ends {cell}", ""])
    return Cell(cell, ports, text)


def load(cell, folder=NETLISTS):
    """The kit's schematic of the cell, converted for ngspice."""
    path = library_file(cell, folder)
    if not path.is_file():
        raise KitCellError(f"missing kit netlist {path}")
    return convert(path.read_text(errors="replace"), cell)
