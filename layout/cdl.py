# =============================================================================
# cdl.py  schematic subcircuit as CDL for the kit's KLayout LVS
# =============================================================================

import argparse
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
KEPT = {"w", "l", "ng", "m"}


def logical_lines(text):
    """Lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation before any line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def convert_device(words):
    name = words[0]
    positional = [word for word in words[1:] if "=" not in word]
    params = [word for word in words[1:] if "=" in word]
    if not positional:
        raise ValueError(f"{name} has no model")
    model, nets = positional[-1], positional[:-1]
    kept = [word for word in params if word.split("=", 1)[0].lower() in KEPT]
    if model in MOS_MODELS:
        if len(nets) != 4:
            raise ValueError(f"{name}: a MOS needs four nets, not {len(nets)}")
        if not any(word.lower().startswith("w=") for word in kept):
            raise ValueError(f"{name} has no width")
        return " ".join(["M" + name[1:]] + nets + [model] + kept)
    if model == "rppd":
        if len(nets) != 3:
            raise ValueError(f"{name}: an rppd needs three nets, not {len(nets)}")
        return " ".join(["R" + name[1:]] + nets + [model] + kept)
    if model == "cap_cmim":
        if len(nets) != 2:
            raise ValueError(f"{name}: a cap_cmim needs two nets, not {len(nets)}")
        return " ".join(["C" + name[1:]] + nets + [model] + kept)
    raise ValueError(f"{name}: no CDL form for model {model}")


def convert(text, cell):
    """The subcircuit named cell, written with M, R and C lines."""
    out = []
    inside = False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == cell
            if inside:
                out.append(" ".join([".SUBCKT", cell] + words[2:]))
            continue
        if keyword == ".ends":
            if inside:
                out.append(".ENDS " + cell)
                return "\n".join(out) + "\n"
            continue
        if inside:
            if not words[0][0] in "Xx":
                raise ValueError(f"unexpected line in {cell}: {line}")
            out.append(convert_device(words))
    raise ValueError(f"no complete subcircuit {cell}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("schematic")
    parser.add_argument("cell")
    parser.add_argument("cdl")
    args = parser.parse_args()
    try:
        with open(args.schematic) as handle:
            text = convert(handle.read(), args.cell)
    except (OSError, ValueError) as error:
        sys.exit(f"cdl: {error}")
    with open(args.cdl, "w") as handle:
        handle.write(f"* Written by layout/cdl.py from {args.schematic}\n" + text)


if __name__ == "__main__":
    main()
