#!/usr/bin/env python3
# Sets the cw_* wire estimates of ip/retimer.sp from the extracted block.

import argparse
import collections
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent

# nets whose coupling to each other is drawn as its own capacitor
PAIRS = [('ck', 'ckb')]


def read_extracted(path):
    """Wiring capacitance of every net, in fF, and of every pair of nets."""
    total, pair = collections.Counter(), collections.Counter()
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith('cw'):
            continue
        a, b, value = words[1], words[2], float(words[3]) * 1e15
        total[a] += value
        total[b] += value
        pair[frozenset((a, b))] += value
    return total, pair


def estimates(schematic, total, pair):
    """New text of the schematic, and the nets whose estimate moved."""
    lines, changes = [], []
    subckt, instances = None, {}
    text = schematic.read_text().splitlines()

    # instances of each leaf in the top, whose inner nets the extraction names INST_NET
    inside = False
    for line in text:
        words = line.split('$')[0].split()
        if words[:2] == ['.subckt', 'retimer']:
            inside = True
        elif inside and words[:1] == ['.ends']:
            inside = False
        elif inside and words and words[0].startswith('x'):
            instances.setdefault(words[-1], []).append(words[0])

    coupled = {frozenset(p) for p in PAIRS}
    for line in text:
        words = line.split()
        if words[:1] == ['.subckt']:
            subckt = words[1]
        elif words[:1] == ['.ends']:
            subckt = None
        match = re.match(r'(cw_(\w+))\s+(\S+)\s+(\S+)\s+(\S+)(.*)', line)
        if not match:
            lines.append(line)
            continue
        name, _, net, other, old, rest = match.groups()
        if subckt == 'retimer':
            if other != 'vss':
                key = frozenset((net, other))
                value = pair[key] if key in coupled else None
            else:
                value = total[net] - sum(pair[frozenset(p)] for p in PAIRS if net in p) \
                    if net in total else None
        else:
            names = [f'{inst}_{net}' for inst in instances.get(subckt, [])]
            found = [total[n] for n in names if n in total]
            value = sum(found) / len(found) if found else None
        if value is None:
            lines.append(line)
            continue
        new = f'{max(value, 0.5):.1f}f'
        if new != old:
            changes.append(f'{subckt} {net}: {old} -> {new}')
        lines.append(f'{name} {net} {other} {new}{rest}')
    return '\n'.join(lines) + '\n', changes


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('--extracted', default=str(ROOT / 'build' / 'extracted' / 'retimer.spice'))
    parser.add_argument('--schematic', default=str(ROOT / 'ip' / 'retimer.sp'))
    parser.add_argument('--out', help='write here instead of over the schematic')
    args = parser.parse_args()
    total, pair = read_extracted(pathlib.Path(args.extracted))
    text, changes = estimates(pathlib.Path(args.schematic), total, pair)
    pathlib.Path(args.out or args.schematic).write_text(text)
    for change in changes:
        print(change)


if __name__ == '__main__':
    main()
