# ----------------------------------------------------------------
# estimate.py  area of one cmult from its schematic
# ----------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout" / "estimate"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"

# ---- folding, as layout/cmult.tcl draws ---------------------------
FINGER_MAX = 10.0      # um of MOS width in one finger
RES_FINGER_MAX = 25.0  # most um of poly in one resistor finger, as layout/cmult.tcl
MIM_SIDE_MAX = 31.5    # largest plate side drawn
ARRAY_DUMMIES = 2      # one at each end of the R2/R3 array

# ---- spacings and well overheads, um -------------------------------
GAP = 0.5              # between devices of one kind
GAP_WELL = 2.4         # round an n-well on its own net
WELL_OVER = 0.4        # n-well of a PMOS run beyond its devices
TAP = 1.0              # a tap column with its spacing
TAP_REACH = 14.0       # row length served by one tap
MIM_GAP = 1.2          # between MIM plates
DNW_INSIDE = 1.53      # device ring to deep n-well edge
DNW_SPACE = 6.3        # deep n-well to deep n-well

BLOCKS = ["xin", "xout", "R2/R3 array and trim", "Rs", "C1", "CN and damping"]
ARRAY_UNIT = re.compile(r"x(r2_|r3_|t\d_)")


def subcircuits(path):
    found, current = {}, None
    for line in path.read_text().splitlines():
        words = re.split(r"\s\$\s|;", line)[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = found.setdefault(words[1], {"ports": words[2:], "elements": []})
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["elements"].append(words)
    return found


def values(words):
    return {key.lower(): float(value) for key, value in (word.split("=") for word in words if "=" in word)}


def devices(cells, name, prefix=""):
    """(instance path, model, nets, sizes) of every kit device under a subcircuit."""
    for words in cells[name]["elements"]:
        if not words[0].lower().startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes[-1]
        if model.startswith("sky130_fd_pr__"):
            yield prefix + words[0], model, nodes[:-1], values(words)
        elif model in cells:
            inner = dict(zip(cells[model]["ports"], nodes[:-1]))
            for path, kind, nets, size in devices(cells, model, prefix + words[0] + "."):
                yield path, kind, [inner.get(net, net) for net in nets], size
        else:
            raise SystemExit(f"no subcircuit or kit device for {words[0]} ({model})")


def block(path):
    if path.startswith("xin."):
        return "xin"
    if path.startswith("xout."):
        return "xout"
    leaf = path.split(".")[-1]
    if re.match(r"xc1", leaf):
        return "C1"
    if re.match(r"xrs", leaf):
        return "Rs"
    if ARRAY_UNIT.match(leaf) or re.match(r"xsw", leaf):
        return "R2/R3 array and trim"
    if re.match(r"x(cn|rcn|rd|cd)", leaf):
        return "CN and damping"
    raise SystemExit(f"no block for {path}")


def resistor_fingers(length):
    """Even finger count, so both ends of a folded resistor face the same channel."""
    fingers = math.ceil(length / RES_FINGER_MAX - 1e-9)
    return fingers + fingers % 2 if fingers > 1 else 1


def generator(model, size):
    """(generator, parameters, copies) in the way that layout/cmult.tcl draws the device."""
    if "fet" in model:
        fingers = math.ceil(size["w"] / FINGER_MAX - 1e-9)
        return model, {"w": round(size["w"] / fingers, 3), "l": size["l"], "nf": fingers, "topc": 1, "botc": 0, "guard": 0}, 1
    if "res_high_po" in model:
        width = size.get("w", 0.69 if model.endswith("0p69") else 0.35)
        if width not in (0.35, 0.69):
            raise SystemExit(f"no generator for {model} w={width}")
        fingers = resistor_fingers(size["l"])
        kit = "sky130_fd_pr__res_high_po_0p35" if width == 0.35 else "sky130_fd_pr__res_high_po_0p69"
        return kit, {"l": round(size["l"] / fingers, 3), "nx": fingers}, 1
    if "mim" in model:
        plates = math.ceil(size["w"] * size["l"] / MIM_SIDE_MAX ** 2 - 1e-9)
        side = round(math.sqrt(size["w"] * size["l"] / plates), 2)
        return model, {"w": side, "l": side, "wmax": MIM_SIDE_MAX, "lmax": MIM_SIDE_MAX, "bconnect": 0}, plates
    raise SystemExit(f"no generator for {model}")


def measure(calls):
    """{call index: (width, height) um} from Magic's generators."""
    OUT.mkdir(parents=True, exist_ok=True)
    lines = ["load estimate", "snap internal"]
    for index, (model, params) in enumerate(calls):
        lines.append(f"set p [sky130::{model}_defaults]")
        lines += [f"dict set p {key} {value}" for key, value in params.items()]
        lines += ["box 0 0 0 0", f"magic::gencell sky130::{model} d{index} {{*}}$p", f"select cell d{index}",
                  f'puts "BOX {index} [magic::i2u [box width]] [magic::i2u [box height]]"', "delete"]
    lines.append("quit -noprompt")
    script = OUT / "measure.tcl"
    script.write_text("\n".join(lines) + "\n")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                         cwd=OUT, capture_output=True, text=True, timeout=600)
    sizes = {int(index): (float(width), float(height)) for index, width, height in re.findall(r"^BOX (\d+) (\S+) (\S+)", run.stdout, re.M)}
    if len(sizes) != len(calls):
        sys.exit(f"Magic measured {len(sizes)} of {len(calls)} devices; see {script}\n{run.stderr[-2000:]}")
    return sizes


def accumulate(plan, sizes, calls, block_of, array_count=1):
    """Device, deep n-well and MIM areas with spacing, by block."""
    area = defaultdict(lambda: defaultdict(float))
    largest = []
    mim_pf = defaultdict(float)
    wells = defaultdict(lambda: defaultdict(list))
    for path, model, nets, index, copies in plan:
        width, height = sizes[index]
        name = block_of(path)
        if model == "array unit":
            area[name]["devices"] += (width + GAP) * (height + GAP) / array_count
            continue
        largest.append((copies * width * height, path, model))
        if "mim" in model:
            area[name]["mim"] += copies * (width + MIM_GAP) * (height + MIM_GAP)
            side = dict(calls[index][1])["w"]
            mim_pf[name] += copies * (2.0 * side * side + 0.19 * 4 * side) / 1000
        elif "nfet" in model and nets[3] != "vssa":
            wells[name][nets[3]].append((width, height))
        elif "fet" in model:
            # taps within latch-up reach; a PMOS on a body net of its own
            # has a well and a tap to itself
            over = WELL_OVER if "pfet" in model else 0.0
            if "pfet" in model and nets[3] != "vdda":
                area[name]["devices"] += (width + TAP + over + GAP_WELL) * (height + over + GAP)
            else:
                area[name]["devices"] += ((width + GAP) * (1 + TAP / TAP_REACH) + over) * (height + over + GAP)
        else:
            area[name]["devices"] += (width + GAP) * (height + GAP)
    for name, groups in wells.items():
        for bulk, members in groups.items():
            inner_w = sum(width + GAP for width, _ in members) - GAP
            inner_h = max(height for _, height in members)
            area[name]["deep n-wells"] += (inner_w + 2 * DNW_INSIDE + DNW_SPACE) * (inner_h + 2 * DNW_INSIDE + DNW_SPACE)
    return area, mim_pf, largest


def report(lines, name):
    text = "\n".join(lines) + "\n"
    (OUT.parent / name).write_text(text)
    print(text, end="")


def plan_calls(found, calls, plan):
    """Append one generator call per distinct device, and each device's place in the plan."""
    for path, model, nets, size in found:
        kit, params, copies = generator(model, size)
        key = (kit, tuple(sorted(params.items())))
        if key not in calls:
            calls.append(key)
        plan.append((path, model, nets, calls.index(key), copies))


def main():
    cells = {}
    for name in ("cmult", "vcii_p", "vcii_m"):
        cells.update(subcircuits(ROOT / "cells" / f"{name}.sp"))
    found = list(devices(cells, "cmult"))

    # ---- one generator call per distinct device ------------------
    # The R2 and R3 units are drawn as one array in one guard ring.
    units = [(path, size) for path, model, nets, size in found if ARRAY_UNIT.match(path)]
    if not units or len({size["l"] for _, size in units}) != 1:
        sys.exit("the R2 and R3 units must exist and share one length")
    array = ("sky130_fd_pr__res_high_po_0p35", {"l": units[0][1]["l"], "nx": len(units) + ARRAY_DUMMIES})
    calls, plan = [(array[0], tuple(sorted(array[1].items())))], []
    plan += [(path, "array unit", nets, 0, 1) for path, model, nets, size in found if ARRAY_UNIT.match(path)]
    plan_calls([device for device in found if not ARRAY_UNIT.match(device[0])], calls, plan)
    sizes = measure([(kit, dict(params)) for kit, params in calls])

    # ---- sum by block ----------------------------------------------
    area, mim_pf, largest = accumulate(plan, sizes, calls, block, array[1]["nx"])
    width, height = sizes[0]
    area["R2/R3 array and trim"]["devices"] += ARRAY_DUMMIES * (width + GAP) * (height + GAP) / array[1]["nx"]

    # ---- table -------------------------------------------------------
    rows, total = [], defaultdict(float)
    for name in BLOCKS:
        parts = area[name]
        placed = parts["devices"] + parts["deep n-wells"]
        flat, stacked = placed + parts["mim"], max(placed, parts["mim"])
        for key, value in (("devices", parts["devices"]), ("dnw", parts["deep n-wells"]), ("mim", parts["mim"]),
                           ("pf", mim_pf[name]), ("flat", flat), ("stacked", stacked)):
            total[key] += value
        rows.append((name, parts["devices"], parts["deep n-wells"], parts["mim"], mim_pf[name], flat, stacked))
    rows.append(("total", total["devices"], total["dnw"], total["mim"], total["pf"], total["flat"], total["stacked"]))

    head = f"{'block':<22} {'devices':>9} {'deep nw':>9} {'MIM':>9} {'MIM pF':>7} {'side by side':>13} {'MIM stacked':>12}"
    lines = [head, "-" * len(head)]
    lines += [f"{name:<22} {dev:9.0f} {dnw:9.0f} {mim:9.0f} {pf:7.2f} {flat:13.0f} {stacked:12.0f}" for name, dev, dnw, mim, pf, flat, stacked in rows]
    anywhere = max(total["devices"] + total["dnw"], total["mim"])
    lines.append(f"{'MIM over any device':<22} {'':>9} {'':>9} {'':>9} {'':>7} {'':>13} {anywhere:12.0f}")
    lines += ["", "largest devices, um2 of bounding box:"]
    lines += [f"  {path:<22} {model:<32} {size:7.0f}" for size, path, model in sorted(largest, reverse=True)[:8]]
    lines.append("")
    lines.append("Areas in um2, with spacing. MIM stacked counts each block's MIM over its own devices, so the block")
    lines.append("takes the larger of the two. Wiring channels are not counted.")
    report(lines, "estimate.txt")


# ---- whole channel ---------------------------------------------------
CHANNEL_BLOCKS = {"xrf": "RF", "xcf": "RF midpoint capacitors", "xrp": "pole before ota_buf", "xcp": "pole before ota_buf", "xbuf": "ota_buf", "xdrv": "adc_drv", "xbias": "bias_tree"}


def channel_block(path):
    top = path.split(".")[0]
    for prefix, name in CHANNEL_BLOCKS.items():
        if top.startswith(prefix):
            return name
    raise SystemExit(f"no channel block for {path}")


def drawn_cmult():
    """Bounding box of the drawn multiplier, as make layout printed it."""
    log = OUT.parent / "magic.log"
    found = re.search(r"^cmult: (\S+) x (\S+) um", log.read_text(), re.M) if log.is_file() else None
    if not found:
        sys.exit(f"no drawn multiplier in {log}: run make layout first")
    return float(found.group(1)) * float(found.group(2))


def channel():
    cells = {}
    for name in ("ormcap", "ota_buf", "adc_drv", "bias_tree"):
        cells.update(subcircuits(ROOT / "cells" / f"{name}.sp"))
    # both multipliers are counted at their drawn size
    cells["cmult"] = {"ports": [], "elements": []}
    found = list(devices(cells, "ormcap_core"))
    calls, plan = [], []
    plan_calls(found, calls, plan)
    sizes = measure([(kit, dict(params)) for kit, params in calls])
    area, mim_pf, _ = accumulate(plan, sizes, calls, channel_block)

    rows = [(name, area[name]["devices"] + area[name]["deep n-wells"], area[name]["mim"], mim_pf[name])
            for name in dict.fromkeys(CHANNEL_BLOCKS.values())]
    multiplier = drawn_cmult()
    rows.append(("cmult, drawn, two", 2 * multiplier, 0.0, 0.0))
    head = f"{'block':<24} {'devices':>9} {'MIM':>9} {'MIM pF':>7} {'side by side':>13}"
    lines = [head, "-" * len(head)]
    lines += [f"{name:<24} {dev:9.0f} {mim:9.0f} {pf:7.2f} {dev + mim:13.0f}" for name, dev, mim, pf in rows]
    total = sum(dev + mim for _, dev, mim, _ in rows)
    lines.append(f"{'total':<24} {'':>9} {'':>9} {'':>7} {total:13.0f}")
    lines.append("")
    lines.append("Areas in um2, with spacing; the multipliers at their drawn bounding box. The sampler is the")
    lines.append("converter's and is not counted. Wiring channels between the blocks are not counted.")
    report(lines, "estimate_channel.txt")


if __name__ == "__main__":
    if sys.argv[1:] == ["--channel"]:
        channel()
    elif sys.argv[1:]:
        sys.exit("usage: estimate.py [--channel]")
    else:
        main()
