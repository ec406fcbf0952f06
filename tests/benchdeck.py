"""Testbenches of the tests' own, written apart from the product's decks and measures."""

from threshager.kit import kit, netlist

VDD = 1.8
RAILS = {"KAPWR": VDD, "VPWR": VDD, "VPB": VDD, "VGND": 0.0, "VNB": 0.0}


def _circuit(title, cell, path, inputs, load):
    ports = netlist.read(path, cell).ports
    lines = [f"* {title}, apart from the characterisation decks", f'.lib "{kit.find().models}" tt',
             f'.include "{path.resolve()}"', ".option temp=25 reltol=1e-5"]
    outputs = [port for port in ports if port not in RAILS and port not in inputs]
    for port in ports:
        if port in RAILS:
            lines.append(f"V{port.lower()} {port.lower()} 0 {RAILS[port]}")
        elif port in inputs:
            lines.append(f"Vin_{port.lower()} {port.lower()} 0 {inputs[port]}")
    lines.append(f"Xdut {' '.join(port.lower() for port in ports)} {cell}")
    lines += [f"Cload_{port.lower()} {port.lower()} 0 {load}" for port in outputs]
    return lines


def deck(title, cell, path, inputs, load, tran, measures):
    """One cell with its rails at their levels, each input driven by its source text, the output loaded.

    The models are read through the kit's own `.lib` section, so these benches share nothing with the
    product's header. The measures are printed between the project's point marks under the label "bench".
    """
    lines = _circuit(title, cell, path, inputs, load)
    lines += [".control", "set num_threads=1", tran, "echo @@point bench", *measures, "echo @@end bench",
              ".endc", ".end", ""]
    return "\n".join(lines)


def points_deck(title, cell, path, inputs, load, points, nodeset=None):
    """The bench of deck with several transients, each after setting the parameters its sources use.

    points are (label, parameters, tran, measures), and every point sets every parameter. nodeset maps
    a node inside the cell (such as xdut.a_476_47) to the voltage the operating point starts from.
    """
    first = points[0][1]
    lines = _circuit(title, cell, path, inputs, load)
    lines += [f".param {name}={value}" for name, value in first.items()]
    if nodeset:
        lines.append(".nodeset " + " ".join(f"v({node})={volts}" for node, volts in nodeset.items()))
    lines += [".control", "set num_threads=1"]
    for label, parameters, tran, measures in points:
        if parameters.keys() != first.keys():
            raise ValueError(f"point {label} sets {sorted(parameters)}, not {sorted(first)}")
        lines += [f"alterparam {name}={value}" for name, value in parameters.items()]
        lines += ["reset", tran, f"echo @@point {label}", *measures, f"echo @@end {label}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)
