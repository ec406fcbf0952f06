# Ports of tests/cases/bus_yosys.v: slews in ns, duties, loads in pF. A bus's name stands for each of its bits,
# and held[0] is given on its own. No [wires] table, so thresh-ager spef needs --wire-cap.

[ports.data]
slew = 0.04
duty = 0.5

[ports.sleep]
slew = 0.08
duty = 0.2

[ports.clamped]
load = 0.004

[ports."held[1]"]
load = 0.002

[ports."held[0]"]
load = 0.003

[ports."flag.out"]
load = 0.006
