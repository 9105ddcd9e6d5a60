"""Merge the parallel fingers and MIM units of a flat capacitance-only extraction.

Fingers that share all four nets, model, width and length become one instance with m fingers,
and MIM units that share both plates, model and size become one with m units. The kit's models
scale their mismatch by mult (transistors) and mf (MIM), so these are set to the same count and a
mismatch sample keeps the spread of the sum. Junction areas and perimeters are averaged, since
m multiplies them again. Wiring capacitors are kept as they are.

usage: merge_fingers.py EXTRACTED MERGED
"""

import sys
from collections import OrderedDict

AREA_KEYS = ("ad", "as", "pd", "ps")


def parse_params(tokens):
    params = OrderedDict()
    for token in tokens:
        key, separator, value = token.partition("=")
        if not separator:
            raise ValueError(f"unparsed parameter {token!r}")
        params[key] = value
    return params


def merge(lines):
    head, tail, devices, wires = [], [], OrderedDict(), []
    for number, line in enumerate(lines, 1):
        text = line.rstrip("\n")
        if text.startswith("+"):
            raise ValueError(f"line {number}: continuation lines are not expected")
        tokens = text.split()
        if not tokens or text.startswith("*") or text.startswith(".subckt"):
            (tail if devices else head).append(text)
            continue
        if text.startswith(".ends"):
            tail.append(text)
            continue
        if tokens[0][0] in "Cc":
            wires.append(text)
            continue
        if tokens[0][0] not in "Xx":
            raise ValueError(f"line {number}: unexpected element {tokens[0]!r}")
        model = next((token for token in tokens[1:] if "=" not in token and token.startswith("sky130_fd_pr__")), None)
        if model is None:
            raise ValueError(f"line {number}: no kit model")
        at = tokens.index(model)
        nets, params = tokens[1:at], parse_params(tokens[at + 1:])
        if "m" in params or "mult" in params or "mf" in params or "nf" in params:
            raise ValueError(f"line {number}: already multiplied")
        if "fet" in model:
            if len(nets) != 4:
                raise ValueError(f"line {number}: a transistor needs four nets")
            drain, gate, source, bulk = nets
            key = ("fet", model, gate, bulk, tuple(sorted((drain, source))), params["w"], params["l"])
        elif "cap_mim" in model:
            if len(nets) != 2:
                raise ValueError(f"line {number}: a MIM needs two nets")
            key = ("mim", model, nets[0], nets[1], params["w"], params["l"])
        else:
            raise ValueError(f"line {number}: no merge rule for {model}")
        entry = devices.setdefault(key, {"name": tokens[0], "nets": nets, "model": model,
                                         "params": params, "count": 0, "sums": dict.fromkeys(AREA_KEYS, 0.0)})
        entry["count"] += 1
        for name in AREA_KEYS:
            if name in params:
                entry["sums"][name] += float(params[name])

    out = list(head)
    for key, entry in devices.items():
        count, params = entry["count"], OrderedDict(entry["params"])
        for name in AREA_KEYS:
            if name in params:
                params[name] = f"{entry['sums'][name] / count:.6g}"
        if count > 1:
            params["mult" if key[0] == "fet" else "mf"] = str(count)
            params["m"] = str(count)
        fields = [entry["name"], *entry["nets"], entry["model"]] + [f"{k}={v}" for k, v in params.items()]
        out.append(" ".join(fields))
    out.extend(wires)
    out.extend(tail)
    return out, sum(e["count"] for e in devices.values()), len(devices)


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1])
    with open(argv[1]) as handle:
        lines = handle.readlines()
    out, before, after = merge(lines)
    with open(argv[2], "w") as handle:
        handle.write("\n".join(out) + "\n")
    print(f"{argv[1]}: {before} devices merged into {after}")


if __name__ == "__main__":
    main(sys.argv)
