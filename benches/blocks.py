# ----------------------------------------------------------------
# benches/blocks.py  block simulations that feed the model
# ----------------------------------------------------------------
"""Every passive, port, gain and noise density of the model is simulated
here at the bench's corner. Passives, noise and the buffers come from
the device lines of the cell files themselves, so that an edit to a
cell moves the model. The conveyors' ports and gains come from the
drawn multiplier in the bench's netlist, cut at the conveyors' pins,
because the coupling inside the drawn conveyors moves the multiplier
above the band; `make layout` draws it from the same cell files."""
import re
from pathlib import Path

import numpy as np

import trim
from meas import raw
from model import ModelError
from model.channel import Buffer, Channel, Pole, Section
from model.cmult import Multiplier
from model.grid import Sweep
from model.vcii import Conveyor

CELLS = trim.ROOT / "cells"
SWEEP = "dec 40 10 100meg"
VCM = 1.7
R_SOURCE = 200.0
R_STEP = 0.05

# passive groups: cell file, subcircuit, instances, terminals a and b
PASSIVES = {
    "c1":    ("cmult.sp",   "cmult",       r"xc1[a-z]",             "n",     "c"),
    "rs":    ("cmult.sp",   "cmult",       r"xrs\d+",               "c",     "yin"),
    "r2":    ("cmult.sp",   "cmult",       r"xr2_\d+",              "z",     "yout"),
    "r3":    ("cmult.sp",   "cmult",       r"xr3_\d+|xt\d_\d+|xsw\d", "nn",  "vcm"),
    "cn":    ("cmult.sp",   "cmult",       r"xcn|xrcn",             "nn",    "vcm"),
    "damp":  ("cmult.sp",   "cmult",       r"xrd1|xcd1",            "n",     "vcm"),
    "rf1a":  ("ormcap.sp",  "ormcap_core", r"xrf1_[12]",            "in",    "rf1_2"),
    "rf1b":  ("ormcap.sp",  "ormcap_core", r"xrf1_[34]",            "rf1_2", "n1"),
    "cm1":   ("ormcap.sp",  "ormcap_core", r"xcf1[a-z]",            "rf1_2", "vssa"),
    "cw1":   ("ormcap.sp",  "ormcap_core", r"cw_n1",                "n1",    "vssa"),
    "rp1":   ("ormcap.sp",  "ormcap_core", r"xrp1_\d",              "n1",    "p1"),
    "cp1":   ("ormcap.sp",  "ormcap_core", r"xcp1[a-z]|cw_p1",      "p1",    "vssa"),
    "rf2a":  ("ormcap.sp",  "ormcap_core", r"xrf2_[12]",            "b1",    "rf2_2"),
    "rf2b":  ("ormcap.sp",  "ormcap_core", r"xrf2_[34]",            "rf2_2", "n2"),
    "cm2":   ("ormcap.sp",  "ormcap_core", r"xcf2[a-z]",            "rf2_2", "vssa"),
    "cw2":   ("ormcap.sp",  "ormcap_core", r"cw_n2",                "n2",    "vssa"),
    "cs":    ("sampler.sp", "sampler",     r"xcs\d+",               "cs",    "vssa"),
}
RESISTORS = ("rs", "r2", "r3", "rf1a", "rf1b", "rp1", "rf2a", "rf2b")
CAPACITORS = ("c1", "cm1", "cw1", "cp1", "cm2", "cw2", "cs")
SERIES = ("cn", "damp")
ANALYSIS_HZ = 100e3

GLOBAL = {"0", "vdda", "vcm"}

# closed sampling gate as poly resistors, each GATE_UNITS times its
# on-resistance, so that each unit is long against its heads
GATE_UNITS = 4
GATE_WIDTH = 5.73


# ================================================================
# Cell files
# ================================================================

def subckt_lines(text, subckt, where):
    """Device lines of one subcircuit, continuations joined and comments dropped."""
    lines, inside, header = [], False, False
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if re.match(rf"(?i)^\.subckt\s+{subckt}\s", line):
            inside = header = True
            continue
        if not inside:
            continue
        if header and line.startswith("+"):
            continue
        header = False
        if re.match(r"(?i)^\.ends", line):
            return lines
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise trim.RunError(f"{where}: continuation before any line in {subckt}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    raise trim.RunError(f"{where}: no subcircuit {subckt}")


def body(file, subckt):
    return subckt_lines((CELLS / file).read_text(), subckt, file)


def ports(file, subckt):
    for line in (CELLS / file).read_text().splitlines():
        match = re.match(rf"(?i)^\.subckt\s+{subckt}\s+(.*)$", line)
        if match:
            return match.group(1).split()
    raise trim.RunError(f"{file}: no subcircuit {subckt}")


def node_slots(tokens):
    """Indices of the node tokens of one device line."""
    kind = tokens[0][0].lower()
    if kind in "crlvi":
        return [1, 2]
    if kind == "x":
        last = next((i for i, t in enumerate(tokens) if "=" in t), len(tokens))
        return list(range(1, last - 1))
    raise trim.RunError(f"device line of unknown kind: {' '.join(tokens)}")


def place(lines, prefix, nodes):
    """Copy device lines with their names prefixed; nodes are mapped, or prefixed when local."""
    placed = []
    for line in lines:
        tokens = line.split()
        tokens[0] = f"{tokens[0][0]}{prefix}_{tokens[0][1:]}"
        for slot in node_slots(tokens):
            node = tokens[slot].lower()
            tokens[slot] = nodes.get(node, node if node in GLOBAL else f"{prefix}_{node}")
        placed.append(" ".join(tokens))
    return placed


def pick(file, subckt, pattern):
    found = [line for line in body(file, subckt) if re.fullmatch(pattern, line.split()[0], re.I)]
    if not found:
        raise trim.RunError(f"{file}: no instance of {pattern} in {subckt}")
    return found


def instance(name, cell_file, cell, nodes):
    order = ports(cell_file, cell)
    missing = [p for p in order if p not in nodes]
    if missing:
        raise trim.RunError(f"{name}: no node for {', '.join(missing)} of {cell}")
    return " ".join([name, *(nodes[p] for p in order), cell])


def plots(path, count):
    found = raw.read(path)
    if len(found) != count:
        raise trim.RunError(f"{path.name} holds {len(found)} plots, {count} expected")
    return found


# ================================================================
# Passives at the corner
# ================================================================

def passives(work, head, code, vccd):
    deck = [f"* model passives\n{head}", "vdd vdda 0 {vdd}", f"vvcm vcm 0 {VCM}"]
    for bit, level in trim.bits(code, vccd).items():
        deck.append(f"v{bit} trim{bit[1]} 0 {level}")
    for group, (file, subckt, pattern, a, b) in PASSIVES.items():
        nodes = {"vssa": "0", "vcm": "vcm", a: f"a_{group}", b: f"b_{group}"}
        nodes.update({f"trim{i}": f"trim{i}" for i in range(4)})
        deck += place(pick(file, subckt, pattern), group, nodes)
        deck.append(f"va_{group} a_{group} 0 dc {VCM + R_STEP / 2} ac 1")
        deck.append(f"vb_{group} b_{group} 0 dc {VCM - R_STEP / 2}")
    currents = " ".join(f"i(vb_{group})" for group in PASSIVES)
    deck += [".control", "set filetype=binary", "op", f"write passives_op.raw {currents}",
             f"ac lin 1 {ANALYSIS_HZ} {ANALYSIS_HZ}", f"write passives_ac.raw {currents}", ".endc", ".end", ""]
    for name in ("passives_op.raw", "passives_ac.raw"):
        (work / name).unlink(missing_ok=True)
    trim.run(work, "passives", "\n".join(deck))

    op = plots(work / "passives_op.raw", 1)[0]
    ac = plots(work / "passives_ac.raw", 1)[0]
    omega = 2 * np.pi * ANALYSIS_HZ
    values = {}
    for group in RESISTORS:
        values[group] = R_STEP / op[f"i(vb_{group})"].real[0]
    for group in CAPACITORS:
        values[group] = ac[f"i(vb_{group})"][0].imag / omega
    for group in SERIES:
        impedance = 1 / ac[f"i(vb_{group})"][0]
        values[f"r_{group}"] = impedance.real
        values[f"c_{group}"] = -1 / (omega * impedance.imag)
    for name, number in values.items():
        if not np.isfinite(number) or number <= 0:
            raise trim.RunError(f"passive {name} reads {number}, not a positive value")
    return values


# ================================================================
# Layout capacitance of the drawn multiplier
# ================================================================

def layout_caps(netlist):
    """Capacitance at n and N of the extracted cmult, split into what lies across C1 or CN and the rest.

    Coupling to a conveyor's own nets (xin_, xout_) is left out, because
    the port sweeps of the drawn conveyors already hold it."""
    totals = {"c1": 0.0, "n": 0.0, "cn": 0.0, "nn": 0.0}
    for line in _drawn_lines(netlist):
        tokens = line.split()
        if len(tokens) < 4 or not tokens[0].lower().startswith("c"):
            continue
        a, b = tokens[1].lower(), tokens[2].lower()
        try:
            farads = float(tokens[3])
        except ValueError:
            raise trim.RunError(f"extracted capacitor line not read: {line}")
        for node, across, key in (("n", "c", "c1"), ("nn", "cnz", "cn")):
            if node in (a, b):
                other = b if a == node else a
                if other.startswith(("xin_", "xout_")):
                    continue
                totals[key if other == across else node] += farads
    return totals


# ================================================================
# Conveyor ports, noise and the buffers, biased by the bias tree
# ================================================================

def _multiplier_probed(code, vccd, netlist):
    """The drawn cmult with zero-volt probes at the conveyors' Y, X and Z pins, loaded at n by the first RF and the pole after it.

    The conveyors are taken as drawn and extracted, with the coupling
    inside and between them, because above the band that coupling moves
    the multiplier by several dB (notes/model-stopband-and-cs-noise.md)."""
    return _multiplier_rest(_probe_drawn(_drawn_lines(netlist)), code, vccd)


def _multiplier_rest(lines, code, vccd):
    """The multiplier's lines placed, with the probes, the first RF and pole as its load, and the trim levels."""
    # currents into Y, into X and out of Z
    lines += ["viyin yin pyin 0", "vixin nn pnn 0", "vizin pz z 0", "viyout yout pyout 0", "vixout nx pnx 0"]

    pins = {"n": "m_n", "nx": "m_n", "yin": "m_yin", "ys_in": "m_yin", "z": "m_z", "zs_in": "m_z",
            "yout": "m_yout", "ys_out": "m_yout", "zo": "m_zo", "zs_out": "m_zo",
            "ib_in": "ib_in", "ib_out": "ib_out", "vssa": "0"}
    pins.update({f"trim{i}": f"trim{i}" for i in range(4)})
    deck = place(lines, "m", pins)
    deck += place(pick("ormcap.sp", "ormcap_core", r"xrf1_\d|xcf1[a-z]|cw_n1|xrp1_\d|xcp1[a-z]|cw_p1"), "f",
                  {"in": "m_ld", "n1": "m_n", "vssa": "0"})
    deck += [f"vld m_ld 0 dc {VCM} ac 0",
             "iinn 0 m_nn dc 0 ac 0", "iinz 0 m_z dc 0 ac 0"]
    for bit, level in trim.bits(code, vccd).items():
        deck.append(f"v{bit} trim{bit[1]} 0 {level}")
    return deck


# pins of the conveyors inside the drawn multiplier, and the probe node on the conveyor's side
DRAWN_PINS = {"yin": "pyin", "nn": "pnn", "z": "pz", "yout": "pyout", "nx": "pnx"}
OUTSIDE = {"vdda", "vssa", "vcm", "ib_in", "ib_out", "0", "trim0", "trim1", "trim2", "trim3",
           "n", "c", "cnz", "ys_in", "zs_in", "ys_out", "zs_out", "zo"}


def _drawn_lines(netlist):
    return subckt_lines(Path(netlist).read_text(), "cmult", netlist)


def _probe_drawn(lines):
    """Cut each conveyor pin of the drawn multiplier: terminals of the conveyor's devices move to the probe node.

    A device on a pin belongs to the pin's conveyor if it is a transistor,
    or if its other terminal reaches a net of that conveyor (xin_ or xout_)
    through resistors alone, without passing a pin or a supply."""
    parent = {}

    def find(a):
        parent.setdefault(a, a)
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    parsed = []
    for line in lines:
        tokens = line.split()
        slots = node_slots(tokens)
        model = tokens[slots[-1] + 1].lower() if tokens[0][0].lower() == "x" else ""
        nets = [tokens[i].lower() for i in slots]
        parsed.append((tokens, slots, model, nets))
        if "res" in model:
            inner = [n for n in nets[:2] if n not in DRAWN_PINS and n not in OUTSIDE]
            for a, b in zip(inner, inner[1:]):
                parent[find(a)] = find(b)
    owner = {}
    for _, _, _, nets in parsed:
        for n in nets:
            if n.startswith("xin_"):
                owner[find(n)] = "xin_"
            elif n.startswith("xout_"):
                owner[find(n)] = "xout_"
    side = {"yin": "xin_", "nn": "xin_", "z": "xin_", "yout": "xout_", "nx": "xout_"}
    out, moved, kept = [], set(), set()
    for tokens, slots, model, nets in parsed:
        pins = [n for n in nets if n in DRAWN_PINS]
        if pins:
            others = [n for n in nets if n not in DRAWN_PINS and n not in OUTSIDE]
            for slot in slots:
                node = tokens[slot].lower()
                if node not in DRAWN_PINS:
                    continue
                if "fet" in model or any(owner.get(find(n)) == side[node] for n in others):
                    tokens[slot] = DRAWN_PINS[node]
                    moved.add(node)
                else:
                    kept.add(node)
        out.append(" ".join(tokens))
    # a pin that the cut leaves whole on one side was not found as drawn
    for pin in DRAWN_PINS:
        if pin not in moved or pin not in kept:
            raise trim.RunError(f"drawn cmult: pin {pin} has no devices on the "
                                f"{'conveyor' if pin not in moved else 'outer'} side")
    return out


def _quiet_conveyors(r_load):
    """Each conveyor with Y open and X held at vcm, its X current read as a voltage (1 V/A).

    xout also runs with its Y returned to vcm through a noiseless r_load,
    as R2 returns it in the multiplier, so that the noise of its Y stage
    reaches X together with X's own, correlated as they are in the loop."""
    deck = [instance("xqin", "vcii_p.sp", "vcii_p_core",
                     {"y": "qyin", "ys": "qyin", "x": "qxin", "z": "qz", "zs": "qz",
                      "vcm": "vcm", "ib": "ib_inq", "vdda": "vdda", "vssa": "0"}),
            f"vqx qxin 0 {VCM}", "hqx qix 0 vqx 1", "rqix qix 0 1meg"]
    deck += place(pick("cmult.sp", "cmult", r"xr2_\d+"), "q", {"z": "qz", "yout": "vcm", "vssa": "0"})
    deck += [instance("xqout", "vcii_m.sp", "vcii_m_core",
                      {"y": "qyout", "ys": "qyout", "x": "qxout", "z": "qzo", "zs": "qzo",
                       "vcm": "vcm", "ib": "ib_outq", "vdda": "vdda", "vssa": "0"}),
             f"vqxo qxout 0 {VCM}", "hqxo qixo 0 vqxo 1", "rqixo qixo 0 1meg"]
    deck += [instance("xqoutl", "vcii_m.sp", "vcii_m_core",
                      {"y": "qyoutl", "ys": "qyoutl", "x": "qxoutl", "z": "qzol", "zs": "qzol",
                       "vcm": "vcm", "ib": "ib_outq", "vdda": "vdda", "vssa": "0"}),
             f"rqyl qyoutl vcm {r_load:.6g} noisy=0",
             f"vqxl qxoutl 0 {VCM}", "hqxl qixl 0 vqxl 1", "rqixl qixl 0 1meg"]
    return deck


def gate_standin(length, node_in, node_cs):
    """The sampler while it tracks: its four MIM units, with the closed gate as GATE_UNITS poly resistors.

    The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so
    no .noise run may hold a closed gate (notes/sampler-noise-nan.md)."""
    placed = place(pick("sampler.sp", "sampler", r"xcs\d+"), f"s{node_cs}",
                   {"cs": node_cs, "vssa": "0"})
    placed += [f"xron{unit}_{node_cs} {node_in} {node_cs} 0 sky130_fd_pr__res_high_po w={GATE_WIDTH} l={length:.4f}"
               for unit in range(GATE_UNITS)]
    return placed


def _buffers(gate_length=None):
    """ota_buf into the second RF, adc_drv into the sampler, as in the channel.

    With gate_length, the sampler tracks through its stand-in, for the
    driver's noise."""
    deck = [f"vob ob_in 0 dc {VCM} ac 0", "xob ob_in ob_out ib_buf vdda 0 ota_buf"]
    deck += place(pick("ormcap.sp", "ormcap_core", r"xrf2_\d|xcf2[a-z]|cw_b1"), "g",
                  {"b1": "ob_out", "n2": "ob_n", "vssa": "0"})
    # ota_buf's noise is a few tenths of a percent of the noise at cs, so
    # the multiplier at n2 stands as its nominal 80 pF, as in ota_noise
    deck += ["cob ob_n vcm 80p",
             f"vdr dr_in 0 dc {VCM} ac 0", "xdr dr_in dr_out ib_drv vdda 0 adc_drv"]
    deck += place(pick("ormcap.sp", "ormcap_core", r"cw_out"), "h", {"out": "dr_out", "vssa": "0"})
    if gate_length is None:
        deck += ["vsm smsrc 0 {vdd}", "rsm smsrc dr_samp 50", "xsm dr_out dr_cs dr_samp vdda 0 sampler"]
    else:
        deck += gate_standin(gate_length, "dr_out", "dr_cs")
    return deck


PORT_RUNS = ("vld", "iinn", "iinz")
PORT_VECTORS = ("v(m_n) v(m_yin) v(m_nn) v(m_z) v(m_yout) i(vm_iyin) i(vm_ixin) i(vm_izin) "
                "i(vm_iyout) i(vm_ixout)")
NOISE_RUNS = (("ix_in", "v(qix)"), ("vy_in", "v(qyin)"), ("vz_in", "v(qz)"),
              ("ix_out", "v(qixo)"), ("vy_out", "v(qyout)"), ("vz_out", "v(qzo)"), ("ix_out_loaded", "v(qixl)"),
              ("ota", "v(ob_out)"))


def blocks(work, head, netlist, code, vccd, gate_length, r_load):
    top = [f"* model blocks\n{head}\n.include {netlist}",
           "vdd vdda 0 {vdd}", f"vvcm vcmsrc 0 {VCM}", "rvcm vcmsrc vcm 10", "iref vdda iref 10u",
           "xbias iref ib_buf ib_drv ib_in ib_out ib_inq ib_outq vdda 0 bias_tree",
           "vnz nzin 0 dc 0 ac 1", "rnz nzin 0 1k"]
    deck = top + _multiplier_probed(code, vccd, netlist) + _quiet_conveyors(r_load) + _buffers()

    control = [".control", "set filetype=binary", "set appendwrite"]
    for source in PORT_RUNS:
        control += [f"alter {source} acmag=1", f"ac {SWEEP}", f"write ports.raw {PORT_VECTORS}",
                    f"alter {source} acmag=0"]
    control += ["alter vob acmag=1", f"ac {SWEEP}", "write buffers.raw v(ob_out) i(vob)", "alter vob acmag=0",
                "alter vdr acmag=1", f"ac {SWEEP}", "write buffers.raw v(dr_out) v(dr_cs) i(vdr)",
                "alter vsm dc=0", f"ac {SWEEP}", "write buffers.raw v(dr_out)", "alter vdr acmag=0"]
    for _, output in NOISE_RUNS:
        control += [f"noise {output} vnz {SWEEP}", "setplot previous", "write noise.raw onoise_spectrum"]
    control += [".endc", ".end", ""]

    # the driver's noise while the sampler tracks, through the gate's stand-in
    tracking = top + _multiplier_probed(code, vccd, netlist) + _quiet_conveyors(r_load) + _buffers(gate_length)
    tracking += [".control", "set filetype=binary", f"noise v(dr_out) vnz {SWEEP}", "setplot previous",
                 "write drv_noise.raw onoise_spectrum", ".endc", ".end", ""]

    for name in ("ports.raw", "buffers.raw", "noise.raw", "drv_noise.raw"):
        (work / name).unlink(missing_ok=True)
    trim.run(work, "blocks", "\n".join(deck + control))
    trim.run(work, "blocks_tracking", "\n".join(tracking))

    return (plots(work / "ports.raw", len(PORT_RUNS)), plots(work / "buffers.raw", 3),
            plots(work / "noise.raw", len(NOISE_RUNS)) + plots(work / "drv_noise.raw", 1))


# ================================================================
# From simulations to model parameters
# ================================================================

def _solve(first, second):
    """Per frequency, (p, q) from first = (u1, v1, w1), second = (u2, v2, w2) with w = p u - q v."""
    u1, v1, w1 = first
    u2, v2, w2 = second
    det = -u1 * v2 + u2 * v1
    if np.any(np.abs(det) < 1e-30):
        raise trim.RunError("port equations are singular at some frequency")
    p = (-w1 * v2 + w2 * v1) / det
    q = (u1 * w2 - u2 * w1) / det
    return p, q


def _band(freq, low, high):
    inside = (freq >= low) & (freq <= high)
    if not inside.any():
        raise trim.RunError(f"sweep holds no point from {low} to {high} Hz")
    return inside


def conveyors(port_plots, noise_plots):
    freq = port_plots[0].scale.real
    for plot in port_plots + noise_plots:
        if len(plot.scale) != len(freq) or not np.allclose(plot.scale.real, freq):
            raise trim.RunError("block sweeps differ in frequency")
    signal, at_nn, at_z = port_plots

    def runs(first, second, *keys):
        return [tuple(-plot[key[1:]] if key.startswith("-") else plot[key] for key in keys) for plot in (first, second)]

    # xin: I_X = beta I_Y + Y_X V_N into X, from the signal and from a current at N
    beta_in, y_x_in = _solve(*runs(signal, at_nn, "i(vm_iyin)", "v(m_nn)", "i(vm_ixin)"))
    # xin: V_Z = alpha V_N - R_Z I_Z, from the signal and from a current at Z
    alpha_in, z_z_in = _solve(*runs(signal, at_z, "v(m_nn)", "i(vm_izin)", "v(m_z)"))
    # xout is a VCII-: X sources what enters Y, so its beta is taken with
    # the sign turned. The second run drives Z, because a current at n
    # excites the loop exactly as the signal through RF does.
    beta_out, y_x_out = _solve(*runs(signal, at_z, "-i(vm_iyout)", "v(m_n)", "i(vm_ixout)"))
    y_x_in, y_x_out = -y_x_in, -y_x_out
    z_y_in = signal["v(m_yin)"] / signal["i(vm_iyin)"]
    z_y_out = signal["v(m_yout)"] / signal["i(vm_iyout)"]

    low = _band(freq, 100, 10e3)
    high = _band(freq, 100e3, 1e6)
    omega = 2 * np.pi * freq

    noise = {key: plot["onoise_spectrum"].real for (key, _), plot in zip(NOISE_RUNS, noise_plots)}

    def conveyor(name, beta, alpha, y_x, z_y, z_z, v_y, i_x, v_z):
        return Conveyor(
            gains=Sweep(name, freq, beta=beta, alpha=alpha),
            noise=Sweep(f"{name} noise", freq, v_y=v_y, i_x=i_x, v_z=v_z),
            r_x=1 / np.mean(y_x.real[low]),
            c_x=float(np.mean(y_x.imag[high] / omega[high])),
            r_y=float(np.mean(z_y.real[low])),
            r_z=float(np.mean(z_z.real[low])),
            measured=Sweep(f"{name} ports", freq, z_y=z_y, y_x=y_x, z_z=z_z))

    xin = conveyor("xin", beta_in, alpha_in, y_x_in, z_y_in, z_z_in,
                   noise["vy_in"], noise["ix_in"], noise["vz_in"])
    # Z of xout is not used in the multiplier: its gain is not measured
    xout = conveyor("xout", beta_out, np.ones_like(beta_out), y_x_out, z_y_out, np.zeros_like(z_y_out),
                    noise["vy_out"], noise["ix_out"], noise["vz_out"])
    xout.loaded = Sweep("xout noise with Y through R2", freq, i_x=noise["ix_out_loaded"])
    return xin, xout, freq


def buffers(buffer_plots, noise_plots, freq):
    ota, drv, drv_open = buffer_plots
    for plot in (ota, drv, drv_open):
        if len(plot.scale) != len(freq) or not np.allclose(plot.scale.real, freq):
            raise trim.RunError("buffer sweeps differ in frequency from the ports")
    # a 1 V source drives each input, so its current gives the input admittance
    ota_buffer = Buffer(Sweep("ota_buf", freq, gain=ota["v(ob_out)"], y_in=-ota["i(vob)"],
                              noise=noise_plots[len(NOISE_RUNS) - 1]["onoise_spectrum"].real))
    drv_buffer = Buffer(Sweep("adc_drv", freq, gain=drv["v(dr_out)"], y_in=-drv["i(vdr)"],
                              gain_open=drv_open["v(dr_out)"],
                              noise=noise_plots[len(NOISE_RUNS)]["onoise_spectrum"].real))
    sampler = Sweep("sampler", freq, h=drv["v(dr_cs)"] / drv["v(dr_out)"])
    return ota_buffer, drv_buffer, sampler


def channel(work, head, netlist, code, vccd, temp, gate_length):
    """The model's channel at this corner and code, and the figures it was built from.

    gate_length is the length of each unit of the closed gate's stand-in."""
    values = passives(work, head, code, vccd)
    layout = layout_caps(netlist)
    port_plots, buffer_plots, noise_plots = blocks(work, head, netlist, code, vccd, gate_length, values["r2"])
    xin, xout, freq = conveyors(port_plots, noise_plots[:len(NOISE_RUNS)])
    ota, drv, sampler = buffers(buffer_plots, noise_plots, freq)

    def section(index, wire):
        mult = Multiplier(c1=values["c1"] + layout["c1"], rs=values["rs"], r2=values["r2"], r3=values["r3"],
                          cn=values["c_cn"] + layout["cn"], r_cn=values["r_cn"], c_nn=layout["nn"],
                          xin=xin, xout=xout)
        return Section(r_a=values[f"rf{index}a"], r_b=values[f"rf{index}b"], c_mid=values[f"cm{index}"],
                       multiplier=mult, r_damp=values["r_damp"], c_damp=values["c_damp"],
                       c_node=values[wire] + layout["n"])

    try:
        built = Channel(r_source=R_SOURCE, first=section(1, "cw1"), second=section(2, "cw2"),
                        pole=Pole(r_pole=values["rp1"], c_pole=values["cp1"]),
                        ota=ota, drv=drv, sampler=sampler, c_sample=values["cs"], temp_k=temp + 273.15)
    except ModelError as error:
        raise trim.RunError(f"model parameters: {error}")
    summary = dict(values)
    summary.update({f"layout_{key}": number for key, number in layout.items()})
    for name, conv in (("xin", xin), ("xout", xout)):
        summary.update({f"{name}_r_x": conv.r_x, f"{name}_c_x": conv.c_x,
                        f"{name}_r_y": conv.r_y, f"{name}_r_z": conv.r_z})
    return built, freq, summary
