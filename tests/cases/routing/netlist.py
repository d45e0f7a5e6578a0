#!/usr/bin/env python3
"""Write the structural Verilog netlist of the routing case, a block of 64 toggle flip-flops among
inverters and NAND2 gates, on udm_tffpc_1 or on sky130_fd_sc_hd__dfbbp_1."""

import argparse
import random
import sys

MODULE = "toggle_block"
SEED = 130
GATE_TARGET = 550
DATA_BITS = 8
OBSERVE_BITS = 8
LOCAL_SHARE = 0.8

# clock source, counter bits and divider stages of each domain, 16 flip-flops each
DOMAINS = [
    ("port", 8, 8),
    ("port", 6, 10),
    ("inverter_ring", 10, 6),
    ("nand2_ring", 8, 8),
]
RING_STAGES = 21
CHAIN_STAGES = 5

FLOPS = {
    "tffpc": "udm_tffpc_1",
    "dfbbp": "sky130_fd_sc_hd__dfbbp_1",
}


class Block:
    def __init__(self, flop):
        self.flop = flop
        self.lines = []
        self.wires = []
        self.driven = set()
        self.loads = {}
        self.domain = {}
        self.cells = {}
        self.names = {}

    def new_name(self, prefix):
        count = self.names.get(prefix, 0)
        self.names[prefix] = count + 1
        return f"{prefix}_{count}"

    def drive(self, net, domain=None):
        assert net not in self.driven, f"{net} has two drivers"
        self.driven.add(net)
        self.loads.setdefault(net, 0)
        self.domain[net] = domain

    def new_net(self, prefix, domain, exact=False):
        net = prefix if exact else self.new_name(prefix)
        self.wires.append(net)
        self.drive(net, domain)
        return net

    def place(self, cell, name, pins, inputs):
        for net in inputs:
            self.loads[net] = self.loads.get(net, 0) + 1
        self.cells[cell] = self.cells.get(cell, 0) + 1
        connections = ", ".join(f".{pin}({net})" for pin, net in pins)
        self.lines.append(f"    {cell} {name} ({connections});")

    def inverter(self, a, prefix, domain=None, cell="udm_inv_1", out=None):
        y = out or self.new_net(prefix, domain)
        self.place(cell, self.new_name(f"{prefix}_inv"), [("A", a), ("Y", y)], [a])
        return y

    def nand(self, a, b, prefix, domain=None, out=None):
        y = out or self.new_net(prefix, domain)
        self.place("udm_nand2_1", self.new_name(f"{prefix}_nand"), [("A", a), ("B", b), ("Y", y)], [a, b])
        return y

    def conjunction(self, a, b, prefix, domain=None):
        return self.inverter(self.nand(a, b, prefix, domain), prefix, domain)

    def toggle(self, name, clock, preset_b, clear_b, domain):
        q = self.new_net(f"{name}_q", domain, exact=True)
        q_n = self.new_net(f"{name}_q_n", domain, exact=True)
        if self.flop == "tffpc":
            pins = [("CLK", clock), ("PRE_B", preset_b), ("CLR_B", clear_b), ("Q", q), ("Q_N", q_n)]
        else:
            # D on Q_N makes the kit's flip-flop toggle, and that load is left out of the bookkeeping
            # so that both variants are built from the same choices
            pins = [("CLK", clock), ("D", q_n), ("SET_B", preset_b), ("RESET_B", clear_b), ("Q", q), ("Q_N", q_n)]
        self.place(FLOPS[self.flop], name, pins, [clock, preset_b, clear_b])
        return q, q_n

    def unused(self):
        return [net for net in self.wires if self.loads[net] == 0]


def clock_source(block, index, kind):
    prefix = f"clock{index}"
    enable = f"enable[{index}]"

    if kind == "port":
        node = block.nand(f"clock_in[{index}]", enable, f"{prefix}_gate")
        for _ in range(CHAIN_STAGES):
            node = block.inverter(node, f"{prefix}_chain")
    else:
        # the loop is closed through a net named before its driver, so it is driven by hand
        last = f"{prefix}_ring_last"
        block.wires.append(last)
        node = block.nand(enable, last, f"{prefix}_ring")
        for stage in range(1, RING_STAGES):
            out = None
            if stage == RING_STAGES - 1:
                out = last
                block.drive(out)
            if kind == "inverter_ring":
                node = block.inverter(node, f"{prefix}_ring", out=out)
            else:
                node = block.nand(node, enable, f"{prefix}_ring", out=out)

    # clock driver
    node = block.inverter(node, f"{prefix}_drive")
    return block.inverter(node, f"{prefix}_drive", cell="udm_inv_4")


def counter(block, index, bits, clock, reset_b):
    """Toggle flip-flops whose clocks are gated by the carry of the stages below, cleared by the
    domain's reset and on reaching all ones."""
    prefix = f"count{index}"
    terminal_b = f"{prefix}_terminal_b"
    clear_b = f"{prefix}_clear_b"
    block.wires += [terminal_b, clear_b]
    block.drive(clear_b, index)

    outputs = []
    carry = None
    for bit in range(bits):
        stage_clock = clock if bit == 0 else block.conjunction(clock, carry, f"{prefix}_clock{bit}")
        q, q_n = block.toggle(f"{prefix}_bit{bit}", stage_clock, "preset_b", clear_b, index)
        outputs.append((q, q_n))
        if bit == 0:
            carry = q
        elif bit < bits - 1:
            carry = block.conjunction(carry, q, f"{prefix}_carry{bit}", index)
        else:
            block.drive(terminal_b, index)
            block.nand(carry, q, f"{prefix}_carry{bit}", out=terminal_b)

    block.inverter(block.nand(reset_b, terminal_b, f"{prefix}_clear"), f"{prefix}_clear", out=clear_b)
    return outputs


def divider(block, index, stages, clock, reset_b, load, data_b, rng):
    """A ripple chain that loads a data bit into each stage through its preset and clear."""
    prefix = f"divide{index}"
    outputs = []
    for stage in range(stages):
        bit = rng.randrange(DATA_BITS)
        preset_b = block.nand(load, f"data[{bit}]", f"{prefix}_preset{stage}")
        zero_b = block.nand(load, data_b[bit], f"{prefix}_zero{stage}")
        clear_b = block.conjunction(reset_b, zero_b, f"{prefix}_clear{stage}")
        q, q_n = block.toggle(f"{prefix}_stage{stage}", clock, preset_b, clear_b, index)
        outputs.append((q, q_n))
        clock = q_n
    return outputs


def compare(block, index, left, right):
    """High when the counter and the divider agree in every bit they share, from XNORs on Q and Q_N."""
    prefix = f"match{index}"
    terms = []
    for (a, a_n), (b, b_n) in zip(left, right):
        both_high_b = block.nand(a, b, f"{prefix}_high")
        both_low_b = block.nand(a_n, b_n, f"{prefix}_low")
        terms.append(block.nand(both_high_b, both_low_b, f"{prefix}_equal", index))
    while len(terms) > 2:
        terms = [block.conjunction(terms[i], terms[i + 1], f"{prefix}_and", index) if i + 1 < len(terms)
                 else terms[i] for i in range(0, len(terms), 2)]
    last = block.nand(terms[0], terms[1], f"{prefix}_and")
    block.inverter(last, f"{prefix}_drive", cell="udm_inv_4", out=f"match[{index}]")


def pick(rng, nets, block, index):
    local = [net for net in nets if block.domain[net] == index]
    if local and rng.random() < LOCAL_SHARE:
        return rng.choice(local)
    return rng.choice(nets)


def random_logic(block, rng, pool):
    """Add NAND2 and inverters on the flip-flops' outputs until the gate count, with the trees that
    later gather the unused nets onto the observe outputs, reaches GATE_TARGET."""
    def gates():
        return block.cells.get("udm_inv_1", 0) + block.cells.get("udm_nand2_1", 0)

    def after_gather():
        return gates() + max(0, len(block.unused()) - OBSERVE_BITS) + OBSERVE_BITS

    while after_gather() < GATE_TARGET:
        unused = [net for net in block.unused() if block.domain[net] is not None]
        first = rng.choice(unused) if unused and rng.random() < 0.7 else rng.choice(pool)
        index = block.domain[first]
        if rng.random() < 0.2:
            out = block.inverter(first, f"logic{index}", index)
        else:
            out = block.nand(first, pick(rng, pool, block, index), f"logic{index}", index)
        pool.append(out)


def gather(block, rng):
    # pair nets of one domain first, so only the top of each tree crosses the block
    nets = block.unused()
    rng.shuffle(nets)
    nets.sort(key=lambda net: block.domain[net])
    assert len(nets) >= OBSERVE_BITS, "too few unused nets for the observe outputs"
    while len(nets) > OBSERVE_BITS:
        a, b = nets.pop(0), nets.pop(0)
        nets.append(block.nand(a, b, "gather"))
    for bit, net in enumerate(nets):
        block.inverter(net, "observe", out=f"observe[{bit}]")


def build(flop):
    rng = random.Random(SEED)
    block = Block(flop)

    data_b = [block.inverter(f"data[{bit}]", f"data{bit}_b") for bit in range(DATA_BITS)]

    pool = []
    for index, (kind, bits, stages) in enumerate(DOMAINS):
        clock = clock_source(block, index, kind)
        reset_b = block.inverter(block.inverter("rst_b", f"reset{index}"), f"reset{index}")
        load = block.inverter(block.inverter("load", f"load{index}"), f"load{index}")
        counted = counter(block, index, bits, clock, reset_b)
        divided = divider(block, index, stages, clock, reset_b, load, data_b, rng)
        compare(block, index, counted, divided)
        pool += [net for pair in counted + divided for net in pair]

    random_logic(block, rng, pool)
    gather(block, rng)
    check(block)
    return block


def check(block):
    undriven = [net for net in block.wires if net not in block.driven]
    if undriven:
        raise ValueError(f"nets without a driver: {', '.join(undriven[:5])}")
    unloaded = block.unused()
    if unloaded:
        raise ValueError(f"nets without a load: {', '.join(unloaded[:5])}")
    clocked = sum(1 for kind, _, _ in DOMAINS if kind == "port")
    inputs = ["rst_b", "load", "preset_b"] + [f"data[{bit}]" for bit in range(DATA_BITS)] \
        + [f"enable[{index}]" for index in range(len(DOMAINS))] + [f"clock_in[{index}]" for index in range(clocked)]
    unused = [port for port in inputs if block.loads.get(port, 0) == 0]
    if unused:
        raise ValueError(f"inputs without a load: {', '.join(unused)}")


def verilog(block):
    domains = len(DOMAINS)
    clocked = sum(1 for kind, _, _ in DOMAINS if kind == "port")
    ports = ["clock_in", "enable", "rst_b", "preset_b", "load", "data", "match", "observe"]
    lines = [
        f"// generated by tests/cases/routing/netlist.py for {FLOPS[block.flop]}",
        f"module {MODULE} ({', '.join(ports)});",
        f"    input [{clocked - 1}:0] clock_in;",
        f"    input [{domains - 1}:0] enable;",
        "    input rst_b;",
        "    input preset_b;",
        "    input load;",
        f"    input [{DATA_BITS - 1}:0] data;",
        f"    output [{domains - 1}:0] match;",
        f"    output [{OBSERVE_BITS - 1}:0] observe;",
        "",
    ]
    lines += [f"    wire {net};" for net in block.wires]
    lines.append("")
    lines += block.lines
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def write(flop, path):
    block = build(flop)
    with open(path, "w") as stream:
        stream.write(verilog(block))
    return block.cells


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--flop", choices=sorted(FLOPS), required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    cells = write(args.flop, args.out)
    for cell, count in sorted(cells.items()):
        print(f"{cell} {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
