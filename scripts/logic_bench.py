# ============================================================================
#  logic_bench.py    wake_seq testbench and reset test in Icarus
# ============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

from spice_netlist import NetlistError, read_cell_ports

ROOT = Path(__file__).resolve().parents[1]

RTL             = ROOT / "rtl" / "wake_seq.sv"
NETLIST         = ROOT / "build" / "wake_seq" / "wake_seq.spice"
TOP             = "wake_seq"
INPUTS          = ["CLK", "PD", "BIASOK"]
OUTPUTS         = ["FASTCHG", "READY"]
SUPPLIES        = {"VDD": "1'b1", "VSS": "1'b0"}
CELL_SUPPLIES   = {"VPWR", "VGND", "VPB", "VNB"}
TIMEOUT_SECONDS = 600

# testbench, the figure that it prints, and the line that it prints for each miss
TESTBENCH  = ("wake_seq_tb", "failures", "FAIL ")
RESET_TEST = ("wake_seq_reset_tb", "unknown_outputs", "UNKNOWN ")


class BenchError(Exception):
    """A testbench that could not be compiled, run or read."""


def kit_folder():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"


def kit_models():
    verilog = kit_folder() / "verilog"
    models = [verilog / "primitives.v", verilog / "sky130_fd_sc_hd.v"]
    for path in models:
        if not path.is_file():
            raise BenchError(f"{path}: kit model not found")
    return models


def run(command, log):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                timeout=TIMEOUT_SECONDS)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} not found") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} did not end within {TIMEOUT_SECONDS} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with status {result.returncode}, see {log}")
    return result.stdout


# ----------------------------------------------------------------------------
#  Transistor netlist as kit-cell Verilog
# ----------------------------------------------------------------------------
def subcircuits(path):
    """{name: (ports, instances)} of a SPICE file, instances as lists of words."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: unreadable netlist ({error})") from None

    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            found[current][1].append([word for word in words if "=" not in word])
    return found


def kit_ports(kit_spice):
    try:
        return read_cell_ports(kit_spice)
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        raise BenchError(f"{kit_spice}: unreadable kit netlist ({error})") from None


def netlist_verilog(path, kit_spice):
    """Structural Verilog of the top subcircuit of path, on the kit's cell models."""
    cells = subcircuits(path)
    if TOP not in cells:
        raise BenchError(f"{path}: no subcircuit {TOP}")
    ports, instances = cells[TOP]
    if ports != INPUTS + OUTPUTS + list(SUPPLIES):
        raise BenchError(f"{path}: {TOP} has ports {' '.join(ports)}, expected "
                         f"{' '.join(INPUTS + OUTPUTS + list(SUPPLIES))}")
    if not instances:
        raise BenchError(f"{path}: {TOP} holds no instances")

    pins_of = {cell: ports for cell, (ports, _) in cells.items()}
    kit = None
    wires, lines = set(), []
    for words in instances:
        name, nodes, cell = words[0], words[1:-1], words[-1]
        if cell not in pins_of:
            kit = kit or kit_ports(kit_spice)
            if cell not in kit:
                raise BenchError(f"{path}: instance {name} of {cell}, which is not a kit cell")
            pins_of[cell] = kit[cell]
        pins = pins_of[cell]
        if len(pins) != len(nodes):
            raise BenchError(f"{path}: instance {name} has {len(nodes)} nodes for the "
                             f"{len(pins)} pins of {cell}")
        connections = []
        for pin, node in zip(pins, nodes):
            if pin in CELL_SUPPLIES:
                continue
            if node in SUPPLIES:
                node = SUPPLIES[node]
            elif node not in INPUTS + OUTPUTS:
                wires.add(node)
                node = identifier(node)
            connections.append(f".{pin}({node})")
        lines.append(f"    {cell} {identifier(name)} ({', '.join(connections)});")

    return "\n".join([
        f"module {TOP} ({', '.join(INPUTS + OUTPUTS)});",
        f"    input  {', '.join(INPUTS)};",
        f"    output {', '.join(OUTPUTS)};",
        *(f"    wire {identifier(wire)};" for wire in sorted(wires)),
        *lines,
        "endmodule",
        "",
    ])


def identifier(name):
    if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name):
        return name
    return f"\\{name} "


# ----------------------------------------------------------------------------
#  Figures
# ----------------------------------------------------------------------------
def read_figure(text, name, miss_prefix):
    """The one 'name = N' line of a simulation log, checked against its listed misses."""
    values = re.findall(rf"^{name} = (\S+)$", text, flags=re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines '{name} = N' in the log, exactly one expected")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"unreadable count '{values[0]}' for {name}")
    count = int(values[0])
    listed = sum(line.startswith(miss_prefix) for line in text.splitlines())
    if listed != count:
        raise BenchError(f"{name} = {count}, but the log lists {listed} lines "
                         f"starting '{miss_prefix.strip()}'")
    return count


def simulate(source, name, miss_prefix, folder, models, design=RTL, view="rtl"):
    """Compile and run one testbench on one view of the design, and read its figure."""
    source = Path(source)
    if not source.is_file():
        raise BenchError(f"{source}: testbench not found")
    bench = source.stem
    executable = folder / f"{bench}.{view}.vvp"

    # Functional views of the kit cells, without unit delays
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", bench,
         "-o", str(executable), *map(str, models), str(design), str(source)],
        folder / f"{bench}.{view}.compile.log")
    text = run(["vvp", "-n", str(executable)], folder / f"{bench}.{view}.log")
    return read_figure(text, name, miss_prefix)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(os.environ.get("SIGNOFF_NETLIST") or NETLIST)

    try:
        models = kit_models()
        gates = folder / "wake_seq_netlist.v"
        gates.write_text(netlist_verilog(netlist, kit_folder() / "spice" / "sky130_fd_sc_hd.spice"))
    except BenchError as error:
        print(f"logic_bench.py: error: {error}", file=sys.stderr)
        return 1

    # Both checks run on the RTL and on the transistor netlist's cells, and
    # each figure is the sum of the two.
    runs = [
        ("failures",        TESTBENCH,  RTL,   "rtl"),
        ("failures",        TESTBENCH,  gates, "netlist"),
        ("unknown_outputs", RESET_TEST, RTL,   "rtl"),
        ("unknown_outputs", RESET_TEST, gates, "netlist"),
    ]
    totals, broken = {}, set()
    for figure, (bench, name, miss_prefix), design, view in runs:
        try:
            count = simulate(ROOT / "bench" / f"{bench}.sv", name, miss_prefix, folder, models,
                             design, view)
        except BenchError as error:
            print(f"logic_bench.py: {bench} on the {view}: error: {error}", file=sys.stderr)
            broken.add(figure)
            continue
        totals[figure] = totals.get(figure, 0) + count

    for figure, count in totals.items():
        if figure not in broken:
            print(f"{figure} = {count}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
