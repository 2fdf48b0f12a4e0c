#!/usr/bin/env python3
import json
import re
import sys

PORTS = (["clk", "rst_n", "start", "cmp"] + [f"act{index}" for index in range(16)]
         + ["rst_int", "int_en", "can_en", "deint_en", "code0", "code1", "code2", "code3", "code4", "code5", "done"]
         + [f"act_held{index}" for index in range(16)] + ["vdd", "vss"])
OUTPUT_BUFFER = "sky130_fd_sc_hd__buf_2"

# The held activations stay unbuffered. Each drives one minimum read-stack gate and about 15 fF of
# wire, which the latch's own output stage drives in well under a nanosecond, and 16 more buffers
# would add their transistors to every whole-column deck.
UNBUFFERED = {"act_held"}
POWER = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}


def fail(message):
    sys.exit(f"error: {message}")


def top_module(netlist):
    modules = netlist.get("modules", {})
    if "sequencer" not in modules:
        fail("no module sequencer in the netlist")
    return modules["sequencer"]


# OUTPUT BUFFERS
def buffer_outputs(source, target):
    with open(source) as handle:
        netlist = json.load(handle)
    module = top_module(netlist)

    used = [bit for net in module["netnames"].values() for bit in net["bits"] if isinstance(bit, int)]
    next_bit = max(used) + 1
    for name, port in module["ports"].items():
        if port["direction"] != "output" or name in UNBUFFERED:
            continue
        for index, bit in enumerate(port["bits"]):
            if not isinstance(bit, int):
                fail(f"output {name}[{index}] is tied to a constant")
            port["bits"][index] = next_bit
            label = name if len(port["bits"]) == 1 else f"{name}_{index}"
            module["cells"][f"output_buffer_{label}"] = {
                "hide_name": 0,
                "type": OUTPUT_BUFFER,
                "parameters": {},
                "attributes": {},
                "port_directions": {"A": "input", "X": "output"},
                "connections": {"A": [bit], "X": [next_bit]},
            }
            module["netnames"][f"{label}_register"] = {"hide_name": 0, "bits": [bit], "attributes": {}}
            next_bit += 1
        module["netnames"][name]["bits"] = list(port["bits"])

    with open(target, "w") as handle:
        json.dump(netlist, handle, indent=1)


# SPICE
def kit_pin_orders(path):
    orders = {}
    with open(path) as handle:
        for line in handle:
            if line.lower().startswith(".subckt"):
                fields = line.split()
                orders[fields[1]] = fields[2:]
    if not orders:
        fail(f"no subcircuits in {path}")
    return orders


def write_spice(source, cells_spice, target):
    with open(source) as handle:
        module = top_module(json.load(handle))
    orders = kit_pin_orders(cells_spice)

    names = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            names[bit] = name if len(bits) == 1 else f"{name}{index}"
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names and not net.get("hide_name", 0):
                label = name if len(bits) == 1 else f"{name}_{index}"
                names[bit] = re.sub(r"[^A-Za-z0-9_]", "_", label)

    def net_name(bit):
        if not isinstance(bit, int):
            fail(f"constant {bit!r} on a cell pin; constants must come from tie cells")
        return names.setdefault(bit, f"n{bit}")

    missing = [port for port in PORTS if port not in ("vdd", "vss") and port not in names.values()]
    if missing:
        fail(f"ports missing from the netlist: {', '.join(missing)}")

    lines = [".subckt sequencer " + " ".join(PORTS)]
    types = {}
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in orders:
            fail(f"cell {name} of type {kind} is not a kit cell")
        pins = []
        for pin in orders[kind]:
            if pin in POWER:
                pins.append(POWER[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    fail(f"pin {pin} of {name} is {len(bits)} bits wide")
                pins.append(net_name(bits[0]))
            else:
                fail(f"pin {pin} of {name} ({kind}) is unconnected")
        lines.append(f"x{index} " + " ".join(pins) + f" {kind}")
        types[kind] = types.get(kind, 0) + 1
    lines.append(".ends")

    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"{sum(types.values())} cells:")
    for kind in sorted(types):
        print(f"  {kind} {types[kind]}")


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "buffer":
        buffer_outputs(sys.argv[2], sys.argv[3])
    elif len(sys.argv) == 5 and sys.argv[1] == "spice":
        write_spice(sys.argv[2], sys.argv[3], sys.argv[4])
    else:
        fail("usage: sequencer_netlist.py buffer MAPPED OUT | spice NETLIST CELLS_SPICE OUT")
