yosys -import

foreach name {THRESHAGER_LIB THRESHAGER_NETLIST} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}
set liberty $::env(THRESHAGER_LIB)
set netlist $::env(THRESHAGER_NETLIST)
if {![file isfile $liberty]} {
    error "no Liberty file at $liberty"
}
set here [file dirname [file normalize [info script]]]
set stem [file rootname $netlist]

read_liberty -lib $liberty

# the held bits are latches on purpose
logger -nowarn {Latch inferred for signal `\\iso_clamp\.\\held'}
# synth/design.v unless THRESHAGER_DESIGN names another, its top module found by Yosys
if {[info exists ::env(THRESHAGER_DESIGN)] && $::env(THRESHAGER_DESIGN) ne ""} {
    set design $::env(THRESHAGER_DESIGN)
} else {
    set design [file join $here design.v]
}
if {![file isfile $design]} {
    error "no design at $design"
}
read_verilog $design
synth -flatten -auto-top

# generic netlist, read back when a later step stops
write_json $stem.premap.json

if {![info exists ::env(THRESHAGER_DFFLIBMAP)] || $::env(THRESHAGER_DFFLIBMAP)} {
    dfflibmap -liberty $liberty
    # one inverter for all latch enables, where dfflibmap adds one per latch
    opt_merge
    write_json $stem.premap.json
}
if {[info exists ::env(THRESHAGER_TECHMAP)]} {
    # plain gates, then each gate onto its library cell
    if {$::env(THRESHAGER_GATES) ne ""} {
        abc -g $::env(THRESHAGER_GATES)
    }
    techmap -map $::env(THRESHAGER_TECHMAP)
} else {
    abc -liberty $liberty
}
opt_clean
stat -liberty $liberty

write_verilog -noattr $netlist
write_json $stem.json
