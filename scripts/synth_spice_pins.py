#!/usr/bin/env python3
"""Pin-order helpers between Yosys write_spice and the sky130_fd_sc_hd SPICE library."""

import argparse
import re
import sys
from pathlib import Path

POWER_NETS = {"VGND": "VGND", "VNB": "VGND", "VPB": "VPWR", "VPWR": "VPWR"}

# Port order of the output_logic subcircuit, the same as the d_cosim vectors
PORTS = (
    ["clk", "rst_sync_n", "done", "parity"]
    + [f"r.{i}" for i in range(5, -1, -1)]
    + [f"b.{i}" for i in range(5, -1, -1)]
    + ["test_mode"]
    + [f"trim.{i}" for i in range(9, -1, -1)]
    + [f"code.{i}" for i in range(9, -1, -1)]
    + ["valid"]
    + [f"raw.{i}" for i in range(11, -1, -1)]
    + ["VPWR", "VGND"]
)


def read_subcircuits(library):
    pins = {}
    for line in Path(library).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise ValueError(f"no .subckt lines in {library}")
    return pins


def write_stubs(library, stub_file):
    lines = []
    for name, pins in read_subcircuits(library).items():
        signals = [pin for pin in pins if pin not in POWER_NETS]
        lines.append("(* blackbox *)")
        lines.append(f"module {name} ({', '.join(signals)});")
        lines.extend(f"  inout {pin};" for pin in signals)
        lines.append("endmodule")
    Path(stub_file).write_text("\n".join(lines) + "\n")


def map_netlist(library, yosys_spice, out_file, name="output_logic"):
    pins = read_subcircuits(library)
    instances = []
    aliases = {}

    for line in Path(yosys_spice).read_text().splitlines():
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if fields[0].startswith("X"):
            cell = fields[-1]
            if cell not in pins:
                raise ValueError(f"cell {cell} is not in {library}")
            signal_count = sum(pin not in POWER_NETS for pin in pins[cell])
            if len(fields) - 2 != signal_count:
                raise ValueError(f"{fields[0]}: {len(fields) - 2} nets for {signal_count} pins of {cell}")
            instances.append((fields[0], fields[1:-1], cell))
        elif fields[0].startswith("V") and len(fields) == 5:
            aliases[fields[2]] = fields[1]
        else:
            raise ValueError(f"unexpected line in {yosys_spice}: {line}")

    # Yosys joins nets kept under two names with 0 V sources. Those are merged
    # here, because a pair that no cell drives leaves a floating node and a
    # singular matrix. The port name wins when one side is a port.
    def resolve(net):
        seen = set()
        while net in aliases and net not in seen:
            seen.add(net)
            net = aliases[net]
        return net

    groups = {}
    for net in set(aliases) | set(aliases.values()):
        groups.setdefault(resolve(net), set()).add(net)
    rename = {}
    for root, members in groups.items():
        ports = [net for net in PORTS if net in members]
        if len(ports) > 1:
            raise ValueError(f"ports {' '.join(ports)} are the same net")
        keep = ports[0] if ports else root
        rename.update({net: keep for net in members})

    body = []
    nets = set()
    for instance, signals, cell in instances:
        signals = iter(rename.get(net, net) for net in signals)
        nodes = [POWER_NETS[pin] if pin in POWER_NETS else next(signals) for pin in pins[cell]]
        nets.update(nodes)
        body.append(" ".join([instance, *nodes, cell]))

    missing = [port for port in PORTS if port not in nets]
    if missing:
        raise ValueError(f"ports missing from the netlist: {' '.join(missing)}")

    text = [f"* {name} on sky130_fd_sc_hd, {len(instances)} cells", f".subckt {name}"]
    text += ["+ " + " ".join(PORTS[i:i + 12]) for i in range(0, len(PORTS), 12)]
    text += body
    text += [f".ends {name}", ""]
    Path(out_file).write_text("\n".join(text))
    return len(instances)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    stubs = commands.add_parser("stubs", help="blackbox Verilog in the library's pin order, no power pins")
    stubs.add_argument("library")
    stubs.add_argument("stub_file")
    netlist = commands.add_parser("netlist", help="add power pins by name and wrap in a subcircuit")
    netlist.add_argument("library")
    netlist.add_argument("yosys_spice")
    netlist.add_argument("out_file")
    args = parser.parse_args(argv)

    if args.command == "stubs":
        write_stubs(args.library, args.stub_file)
    else:
        print(f"cells = {map_netlist(args.library, args.yosys_spice, args.out_file)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
