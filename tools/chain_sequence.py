#!/usr/bin/env python3
"""Write the chain bench's ratio player: every ordered pair among 7 to 14 once, as an XSPICE d_state file."""

import argparse
import sys

LOW = 7
HIGH = 14
LEAD = 16


def eulerian_sequence(low=LOW, high=HIGH):
    """Eulerian circuit of the complete digraph with self-loops on low..high (Hierholzer)."""
    nodes = list(range(low, high + 1))
    unused = {node: list(reversed(nodes)) for node in nodes}
    stack = [low]
    circuit = []
    for _ in range(4 * len(nodes) ** 2):
        if not stack:
            break
        node = stack[-1]
        if unused[node]:
            stack.append(unused[node].pop())
        else:
            circuit.append(stack.pop())
    if stack or len(circuit) != len(nodes) ** 2 + 1:
        raise RuntimeError("sequence generation did not close")
    return circuit[::-1]


def transitions(sequence):
    return set(zip(sequence, sequence[1:]))


def player_sequence(lead=LEAD):
    """Ratios in the order that the player puts them out: a lead-in at the first ratio, then the circuit."""
    sequence = eulerian_sequence()
    return [sequence[0]] * lead + sequence


def state_file_text(ratios):
    """d_state table: state k puts out ratios[k] (r3 first) and steps on each div edge, the last state holds."""
    lines = ["* made by tools/chain_sequence.py, do not edit",
             "* state  r3 r2 r1 r0  input -> next"]
    for state, ratio in enumerate(ratios):
        bits = " ".join(f"{(ratio >> bit) & 1}s" for bit in (3, 2, 1, 0))
        following = min(state + 1, len(ratios) - 1)
        for level in (0, 1):
            lines.append(f"{state} {bits} {level} -> {following}")
    return "\n".join(lines) + "\n"


def read_state_file(path):
    """Ratios of a d_state file written by state_file_text, in state order."""
    ratios = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("*"):
                continue
            fields = text.split()
            if len(fields) != 8 or fields[6] != "->":
                raise ValueError(f"{path}:{number}: unreadable state line")
            bits = fields[1:5]
            if any(bit not in ("0s", "1s") for bit in bits):
                raise ValueError(f"{path}:{number}: unreadable output bits")
            ratio = sum(int(bit[0]) << shift for bit, shift in zip(bits, (3, 2, 1, 0)))
            state = int(fields[0])
            if ratios.setdefault(state, ratio) != ratio:
                raise ValueError(f"{path}:{number}: state {state} given two outputs")
    if sorted(ratios) != list(range(len(ratios))) or not ratios:
        raise ValueError(f"{path}: states are not numbered 0 to N-1")
    return [ratios[state] for state in range(len(ratios))]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    args = parser.parse_args(argv)
    with open(args.output, "w") as handle:
        handle.write(state_file_text(player_sequence()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
