import os
import re
import sys

CELL = "baize_isrc"
BIAS = ("vpg", "vcas")
# the logic's nets inside the charge source, every one of which toggles while the bias holds
SWITCHED = (
    "t0", "t1", "t2", "t3", "t4", "t0b", "t1b", "t2b", "t3b", "t4b", "half", "halfb",
    "chg", "dis", "sel", "selb", "en", "enb", "ge", "gr", "nge", "ngr",
)
PREFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class CouplingError(RuntimeError):
    pass


def value(word):
    """A SPICE number in farads: 1.5f, 1.5fF, 1.5e-15, 2meg."""
    m = NUMBER.match(word.lower())
    if not m:
        raise CouplingError(f"not a value: {word}")
    return float(m.group(1)) * PREFIX.get(m.group(2), 1.0)


def subckt(text, cell=CELL):
    """The lines of one subcircuit, continuations joined."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    body = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if body is None:
            if head == ".subckt" and len(words) > 1 and words[1].lower() == cell:
                body = []
        elif head == ".ends":
            return body
        else:
            body.append(line)
    raise CouplingError(f"no complete subcircuit {cell} in the netlist")


def couplings(body):
    """Capacitance between every two nets, in farads, summed over the capacitors between them.
    Also returns every net that any element of the subcircuit touches."""
    pairs = {}
    nets = set()
    for line in body:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        name = words[0].lower()
        if name[0] == "c":
            if len(words) < 4:
                raise CouplingError(f"capacitor without a value: {line.strip()}")
            a, b = words[1].lower(), words[2].lower()
            nets.update((a, b))
            if a != b:
                key = tuple(sorted((a, b)))
                pairs[key] = pairs.get(key, 0.0) + value(words[3])
        elif name[0] == "x":
            # a subcircuit call: nodes up to the model name, then parameters
            for w in words[1:]:
                if "=" in w:
                    break
                nets.add(w.lower())
        else:
            nets.update(w.lower() for w in words[1:3])
    return pairs, nets


def worst(pairs, nets, bias=BIAS, switched=SWITCHED):
    """The largest capacitance from a switched net to a bias line, as (farads, switched, bias)."""
    for n in bias:
        if n not in nets:
            raise CouplingError(f"bias line {n} not in the extracted netlist")
    missing = [n for n in switched if n not in nets]
    if missing:
        # a switched net merged into another one would hide its coupling
        raise CouplingError(f"switched nets not in the extracted netlist: {' '.join(missing)}")
    best = (0.0, switched[0], bias[0])
    for s in switched:
        for b in bias:
            c = pairs.get(tuple(sorted((s, b))), 0.0)
            if c > best[0]:
                best = (c, s, b)
    return best


def main():
    path = os.environ.get("SIGNOFF_NETLIST", "")
    if not path or not os.path.isfile(path):
        print(f"isrc_coupling: no netlist at '{path}'", file=sys.stderr)
        return 1
    try:
        with open(path) as f:
            pairs, nets = couplings(subckt(f.read()))
        c, s, b = worst(pairs, nets)
    except CouplingError as e:
        print(f"isrc_coupling: {e}", file=sys.stderr)
        return 1
    ranked = sorted(((pairs.get(tuple(sorted((s2, b2))), 0.0), s2, b2)
                     for s2 in SWITCHED for b2 in BIAS), reverse=True)
    for c2, s2, b2 in ranked[:5]:
        print(f"coupling {s2} to {b2}: {c2 * 1e15:.4f} fF")
    print(f"largest pair: {s} to {b}")
    print(f"max_ff = {c * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
