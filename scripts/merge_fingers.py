import os
import re
import sys

USAGE = "Usage: python3 scripts/merge_fingers.py EXTRACTED.spice MERGED.spice"

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
AREA_KEYS = ("as", "ad", "ps", "pd")


def parse_value(text):
    """A SPICE number with an optional scale suffix, as Magic writes them (2.28p, 12.38u)."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def format_value(value, unit):
    """Microns as 'u' and square microns as 'p', as in the input."""
    if unit == "p":
        return f"{value / 1e-12:.9g}p"
    return f"{value / 1e-6:.9g}u"


# Merge the parallel transistor fingers of a flat extracted netlist into one device each.
#
# Magic writes every drawn finger as a device of its own, and ngspice evaluates each one, so the extracted first
# integrator (295 fingers) made a loop run about 1.5 times as long as its schematic (110 devices). Fingers of one
# model, length and finger width whose drain and source nets are the same pair and whose gate and bulk nets are the
# same become one device of the finger's width with m copies. Its as, ad, ps and pd are the fingers' areas and
# perimeters on each of its two diffusion nets over m, so that the m copies hold the drawn junctions' sums. The kit's
# model draws one mismatch for the device, scaled by the whole area, which has the spread of the mean of m fingers.
# Merging into one device of m x the width with ng fingers instead gave the same DC current but up to a fifth less
# gate-drain charge on a clock edge (kit's PSP model, tt), so the copies are kept as copies. The m goes on the kit's
# own device subcircuit, which declares it and hands it to the model as its multiplier; tests/test_merge_fingers.py
# shows the copies carrying the fingers' current and charge.
#
# MIM capacitors with both plates on one net (the array's dummies) carry no charge and are left out. Every other
# line, the wiring capacitance among them, is copied unchanged. Nothing else is reduced.
def merge(lines):
    """Return the merged netlist's lines and a count of what was merged."""
    out = []
    groups = {}
    counts = {"fingers": 0, "devices": 0, "dummies": 0}
    for line in lines:
        fields = line.split()
        if line.startswith("+"):
            raise ValueError("continuation lines are not expected in Magic's flat netlist")
        if fields and fields[0][0] in "Xx" and len(fields) >= 6 and fields[5] in MOS_MODELS:
            name, drain, gate, source, bulk, model = fields[:6]
            params = {}
            for item in fields[6:]:
                key, _, value = item.partition("=")
                params[key.lower()] = value
            for key in ("w", "l", *AREA_KEYS):
                if key not in params:
                    raise ValueError(f"{name}: no {key}")
            if "m" in params or "ng" in params:
                raise ValueError(f"{name}: m or ng already set")
            rest = tuple(sorted((k, v) for k, v in params.items() if k not in ("w", *AREA_KEYS)))
            key = (model, frozenset((drain, source)), gate, bulk, params["w"], rest)
            if key not in groups:
                groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate, "bulk": bulk,
                               "model": model, "w": parse_value(params["w"]), "rest": rest, "n": 0,
                               "area": {}, "perim": {}}
                out.append(key)
            group = groups[key]
            group["n"] += 1
            counts["fingers"] += 1
            group["area"][drain] = group["area"].get(drain, 0.0) + parse_value(params["ad"])
            group["area"][source] = group["area"].get(source, 0.0) + parse_value(params["as"])
            group["perim"][drain] = group["perim"].get(drain, 0.0) + parse_value(params["pd"])
            group["perim"][source] = group["perim"].get(source, 0.0) + parse_value(params["ps"])
            continue
        if fields and fields[0][0] in "Xx" and len(fields) >= 4 and fields[3] == "cap_cmim" \
                and fields[1] == fields[2]:
            counts["dummies"] += 1
            continue
        out.append(line)
    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        group = groups[item]
        counts["devices"] += 1
        drain, source = group["drain"], group["source"]
        if drain == source:
            area_d = area_s = group["area"][drain] / 2
            perim_d = perim_s = group["perim"][drain] / 2
        else:
            area_d, area_s = group["area"][drain], group["area"][source]
            perim_d, perim_s = group["perim"][drain], group["perim"][source]
        count = group["n"]
        params = [f"ad={format_value(area_d / count, 'p')}", f"pd={format_value(perim_d / count, 'u')}",
                  f"as={format_value(area_s / count, 'p')}", f"ps={format_value(perim_s / count, 'u')}",
                  f"w={format_value(group['w'], 'u')}"]
        params += [f"{k}={v}" for k, v in group["rest"]]
        if count > 1:
            params.append(f"m={count}")
        text.append(" ".join([group["name"], drain, group["gate"], source, group["bulk"], group["model"], *params]))
    return text, counts


def main(argv):
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    with open(argv[1]) as handle:
        lines = handle.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        print(f"{argv[1]}: no .subckt", file=sys.stderr)
        return 2
    text, counts = merge(lines)
    header = (f"* generated by scripts/merge_fingers.py from {argv[1]}: {counts['fingers']} transistor fingers "
              f"merged into {counts['devices']} devices, {counts['dummies']} shorted MIM dummies left out")
    os.makedirs(os.path.dirname(argv[2]) or ".", exist_ok=True)
    with open(argv[2], "w") as handle:
        handle.write(header + "\n" + "\n".join(text) + "\n")
    print(header[2:])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
