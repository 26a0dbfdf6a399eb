#!/usr/bin/env python3
"""Write a loop top level with chosen blocks behavioural and the rest on transistors."""
import sys

BLOCKS = ["ref_rx", "delay_line", "replica_bias", "tap_buffer", "selector", "correction",
          "pfd", "pump", "filter", "window_comparator", "divider"]


def main():
    transistor = set(sys.argv[2:])
    unknown = transistor - set(BLOCKS)
    if unknown:
        sys.exit(f"unknown blocks: {sorted(unknown)}")
    text = open("blocks/llatik.spice").read()
    text = text.replace(".subckt llatik ", ".subckt llatik_scaffold ").replace(".ends llatik", ".ends llatik_scaffold")
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    lines = []
    for line in joined:
        words = line.split()
        if line.startswith("x") and words[-1] in BLOCKS and words[-1] not in transistor:
            line = line + "_beh"
        lines.append(line)
    children = {"delay_line": ["delay_stage"], "divider": ["tspc_dff"], "correction": ["tspc_dff", "selector"]}
    needed = set(transistor)
    for name in transistor:
        needed.update(children.get(name, []))
    includes = [f".include blocks/{name}.spice" for name in sorted(needed)]
    with open(sys.argv[1], "w") as out:
        out.write("* Scaffold top level\n" + "\n".join(includes + lines) + "\n")
    print(f"wrote {sys.argv[1]} with transistors for: {', '.join(sorted(transistor)) or 'none'}")


if __name__ == "__main__":
    main()
