"""Merge the fingers of Magic's core extraction into one device a drawn instance."""
import re
import sys
from collections import OrderedDict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
AREAS = ("ad", "as", "pd", "ps")


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def merge(lines):
    devices = OrderedDict()
    others = []
    for line in lines:
        words = line.split()
        model = next((w for w in words if w in MOS), None)
        if not words or model is None:
            others.append(line)
            continue
        drain, gate, source, bulk = words[1:5]
        params = dict(re.findall(r"(\w+)=(\S+)", line))
        key = (model, params["l"], gate, bulk, frozenset((drain, source)))
        entry = devices.setdefault(key, dict(name=words[0], drain=drain, source=source, w=0.0, ng=0,
                                             **{area: 0.0 for area in AREAS}))
        flipped = drain != entry["drain"]
        entry["w"] += value(params["w"])
        entry["ng"] += int(params.get("ng", "1"))
        for area in AREAS:
            swapped = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[area] if flipped else area
            entry[swapped] += value(params.get(area, "0"))

    merged = []
    for (model, length, gate, bulk, _), entry in devices.items():
        merged.append(f"{entry['name']} {entry['drain']} {gate} {entry['source']} {bulk} {model}"
                      f" w={entry['w'] * 1e6:.4g}u l={length} ng={entry['ng']}"
                      f" ad={entry['ad']:.4g} as={entry['as']:.4g} pd={entry['pd']:.4g} ps={entry['ps']:.4g}"
                      " pre_layout=0")
    end = next(i for i, line in enumerate(others) if line.strip().lower().startswith(".ends"))
    return others[:end] + merged + others[end:]


if __name__ == "__main__":
    source, target = sys.argv[1:3]
    with open(source) as handle:
        lines = handle.read().splitlines()
    result = merge(lines)
    with open(target, "w") as handle:
        handle.write("\n".join(result) + "\n")
    before = sum(1 for line in lines if any(model in line.split() for model in MOS))
    after = sum(1 for line in result if any(model in line.split() for model in MOS))
    print(f"merged {before} transistors into {after}")
