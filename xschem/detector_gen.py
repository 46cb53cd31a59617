#!/usr/bin/env python3
"""Write the detector schematic (xschem/detector.sch) from a sizing file."""
import json
import sys

AREA = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
        "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
        "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")

NMOS_PINS = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
PMOS_PINS = {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)}


def build(size):
    devices = []
    caps = []

    def mos(name, model, w, l, d, g, s, b, note):
        devices.append(dict(name=name, model=model, w=w, l=l, d=d, g=g, s=s, b=b, note=note))

    def long_stack(count, device, inner, end, cap, note):
        """Gate-grounded lvt PMOS in series from the store to `end`, with a cap to the store on
        each inner node: with only junction capacitance there, the quasi-static channel charge
        pulls an inner node far below vss on a fast store rise."""
        nodes = ["vstore"] + [f"{inner}{i}" for i in range(1, count)] + [end]
        for i in range(count):
            mos(f"{device}{i + 1}", "pfet_01v8_lvt", 0.42, size["lbias"], nodes[i + 1], "vss", nodes[i],
                "vstore", note)
        for i, node in enumerate(nodes[1:-1]):
            caps.append(dict(name=f"{cap}{i + 1}", side=size["cinner"], c0="vstore", c1=node,
                             note="holds the stack's inner node on fast rises"))

    # reference, whose bias caps also let it lead on fast rises
    long_stack(size["nbias"], "MB", "bias", "vref", "CB", "long gate-grounded bias, no start-up loop")
    mos("MR1", size["refmodel"], size["wref"], size["lref"], "vref", "vref", "vmid", "vss",
        "reference diode, sets the threshold")
    mos("MR2", size["refmodel"], size["wref"], size["lref"], "vmid", "vmid", "vss", "vss",
        "reference diode, sets the threshold")
    mos("MK", "nfet_01v8_lvt", 0.42, 0.5, "kick", "kick", "vref", "vss",
        "one-way kick, vref follows fast rises")
    caps.append(dict(name="CK", side=size["ckick"], c0="vstore", c1="kick",
                     note="kick for vref on fast store rises"))

    # divider
    n, k = size["n"], size["k"]
    nodes = ["vss"] + [f"div{i}" for i in range(1, n)] + ["vstore"]
    nodes[k] = "vtap"
    nodes[size["q"]] = "vqual"
    for i in range(n):
        mos(f"MD{i + 1}", "pfet_01v8_lvt", size["wdiv"], size["ldiv"], nodes[i], nodes[i],
            nodes[i + 1], nodes[i + 1], "divider element, area for matching")
    mos("MH", "pfet_01v8_lvt", size["wswitch"], 0.5, nodes[n - 1], "pgb", "vstore", "vstore",
        "hysteresis switch across the top element")
    if size.get("cqual"):
        caps.append(dict(name="CQ", side=size["cqual"], c0="vstore", c1="qb",
                         note="holds the qualifier off on fast store rises"))

    # comparator
    mos("MT", size["refmodel"], size["wtail"], size["lref"], "tail", "vmid", "vss", "vss",
        "tail, mirrors the reference")
    mos("MP1", size["pair"], size["wpair"], size["lpair"], "mirror", size["cmpnode"], "tail", "vss",
        "input pair, area for offset")
    mos("MP2", size["pair"], size["wpair"], size["lpair"], "comp", "vtap", "tail", "vss",
        "input pair, area for offset")
    mos("ML1", "pfet_01v8_lvt", size["wload"], size["lload"], "mirror", "mirror", "vstore",
        "vstore", "load mirror, long for offset")
    mos("ML2", "pfet_01v8_lvt", size["wload"], size["lload"], "comp", "mirror", "vstore",
        "vstore", "load mirror, long for offset")
    mos("MG", "pfet_01v8_lvt", size["wgain"], size["lgain"], "gain", "comp", "vstore", "vstore",
        "second stage")
    mos("MS", size["refmodel"], size["wsink"], size["lref"], "gain", "vmid", "vss", "vss",
        "starved second-stage sink")

    # schmitt trigger
    lw, ll = size["wlogic"], size["llogic"]
    mos("MSP1", "pfet_01v8_lvt", lw, ll, "schp", "gain", "vstore", "vstore", "schmitt trigger")
    mos("MSP2", "pfet_01v8_lvt", lw, ll, "sch", "gain", "schp", "vstore", "schmitt trigger")
    mos("MSN2", "nfet_01v8_lvt", lw, ll, "sch", "gain", "schn", "vss", "schmitt trigger")
    mos("MSN1", "nfet_01v8_lvt", lw, ll, "schn", "gain", "vss", "vss", "schmitt trigger")
    mos("MSPF", "pfet_01v8_lvt", 0.42, ll, "vss", "sch", "schp", "vstore", "weak feedback")
    mos("MSNF", "nfet_01v8_lvt", 0.42, ll, "vstore", "sch", "schn", "vss", "weak feedback")

    # start-up qualifier
    long_stack(size["nqual"], "MQP", "qual", "qb", "CQI", "weak pull-up")
    mos("MQN", "nfet_01v8", size["wqual"], size["lqual"], "qb", "vqual", "vss", "vss",
        "trips well below the threshold")
    # The starved second stage keeps its start-up state for a while, so the qualifier holds it
    # low until it lets go; otherwise pg can rise on that stale state as qb falls.
    mos("MQR", "nfet_01v8_lvt", 0.42, size["llogic"], "gain", "qb", "vss", "vss",
        "resets the second stage while qb is high")

    # output nor and switch drive
    mos("MO1P", "pfet_01v8_lvt", size["wop"], ll, "nor", "sch", "vstore", "vstore", "output nor")
    mos("MO2P", "pfet_01v8_lvt", size["wop"], ll, "pg", "qb", "nor", "vstore", "output nor")
    mos("MO1N", "nfet_01v8_lvt", size["won"], ll, "pg", "sch", "vss", "vss",
        "wide, holds pg low at power-up")
    mos("MO2N", "nfet_01v8_lvt", size["won"], ll, "pg", "qb", "vss", "vss",
        "wide, holds pg low at power-up")
    mos("MI1P", "pfet_01v8_lvt", 0.42, ll, "pgb", "pg", "vstore", "vstore", "switch drive")
    mos("MI1N", "nfet_01v8_lvt", 0.42, ll, "pgb", "pg", "vss", "vss", "switch drive")
    return devices, caps


def schematic(devices, caps, source):
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{Generated by {source}; edit the script and its sizing file, not this file}} "
             "-200 -300 0 0 0.3 0.3 {}"]
    label = 0

    def pin(x, y, net, left):
        nonlocal label
        label += 1
        flip = "0 0" if left else "0 1"
        lines.append(f"C {{lab_pin.sym}} {x} {y} {flip} {{name=l{label} lab={net}}}")

    for index, dev in enumerate(devices):
        x = 200 * (index % 8)
        y = 200 * (index // 8)
        pins = NMOS_PINS if dev["model"].startswith("nfet") else PMOS_PINS
        lines.append(f"C {{sky130_fd_pr/{dev['model']}.sym}} {x} {y} 0 0 "
                     f"{{name={dev['name']} L={dev['l']} W={dev['w']} nf=1 mult=1 {AREA} "
                     f"model={dev['model']} spiceprefix=X}}")
        for key, (dx, dy) in pins.items():
            pin(x + dx, y + dy, dev[key], key == "g")
        lines.append(f"T {{{dev['note']}}} {x + 30} {y - 60} 0 0 0.15 0.15 {{}}")
    base = 200 * (len(devices) // 8 + 1)
    for index, cap in enumerate(caps):
        x = 200 * index
        side = cap["side"]
        lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {base} 0 0 "
                     f"{{name={cap['name']} model=cap_mim_m3_1 W={side} L={side} MF=1 "
                     f"spiceprefix=X}}")
        pin(x, base - 30, cap["c0"], False)
        pin(x, base + 30, cap["c1"], False)
        lines.append(f"T {{{cap['note']}}} {x + 30} {base - 60} 0 0 0.15 0.15 {{}}")
    for index, port in enumerate(["vstore", "pg", "vss"]):
        lines.append(f"C {{iopin.sym}} -200 {-200 + 20 * index} 0 0 "
                     f"{{name=p{index + 1} lab={port}}}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    with open(sys.argv[1]) as handle:
        size = json.load(handle)
    devices, caps = build(size)
    with open(sys.argv[2], "w") as handle:
        handle.write(schematic(devices, caps, "xschem/detector_gen.py from xschem/detector_sizes.json"))
