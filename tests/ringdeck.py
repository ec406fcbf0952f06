"""A ring oscillator deck of the tests' own, written apart from the product's ring deck and measures."""

from threshager.kit import kit, netlist

VDD = 1.8
RAILS = {"KAPWR": VDD, "VPWR": VDD, "VPB": VDD, "VGND": 0.0, "VNB": 0.0}


def deck(stages, paths, wire_f, tran, measures):
    """A closed ring of stages, each (cell, {pin: node or level}), the models read through the kit's `.lib`.

    A pin given 0 or 1 is held at that rail. Node names are the caller's; every node that a stage drives
    carries wire_f of capacitance. The measures are printed between the project's point marks under the
    label "bench".
    """
    lines = ["* ring of the tests' own, apart from the product's ring deck", f'.lib "{kit.find().models}" tt']
    lines += [f'.include "{path.resolve()}"' for path in paths.values()]
    lines += [".option temp=25 reltol=1e-5"]
    lines += [f"V{rail.lower()} {rail.lower()} 0 {volts}" for rail, volts in RAILS.items()]
    lines += ["Vlow tie0 0 0", f"Vhigh tie1 0 {VDD}"]
    driven = []
    for index, (cell, pins) in enumerate(stages):
        ports = netlist.read(paths[cell], cell).ports
        words = []
        for port in ports:
            if port in RAILS:
                words.append(port.lower())
            elif pins[port] in (0, 1):
                words.append(f"tie{pins[port]}")
            else:
                words.append(pins[port])
        lines.append(f"Xstage{index} {' '.join(words)} {cell}")
        driven += [node for port, node in pins.items() if port in ("Y", "X", "Q")]
    lines += [f"Cwire_{node} {node} 0 {wire_f}" for node in driven]
    lines += [".control", "set num_threads=1", tran, "echo @@point bench", *measures, "echo @@end bench",
              ".endc", ".end", ""]
    return "\n".join(lines)
