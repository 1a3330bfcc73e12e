# Isolation design onto the lpflow cells

if {$argc != 5} {
    error "usage: yosys -c map_isolation.tcl -- LIBERTY DESIGN REFERENCE PRIMITIVES WORK"
}
lassign $argv liberty design reference primitives work
foreach path [list $liberty $design $reference $primitives] {
    if {![file isfile $path]} {
        error "$path does not exist"
    }
}
file mkdir $work

# Read the design and keep its source
yosys read_liberty -lib $liberty
yosys read_verilog $design
yosys hierarchy -check -auto-top
set top [string trim [yosys tee -q -s result.string select -list-mod A:top]]
if {$top eq ""} {
    error "$design has no top module"
}
yosys proc
yosys design -save source

# Synthesise and count the latches
yosys synth -flatten -top $top
set latches [llength [split [string trim [yosys tee -q -s result.string select -list {t:$_DLATCH*}]] "\n"]]
yosys log "map_isolation: latches after synthesis: $latches"

# Map the latches, then the logic
# dfflibmap places the written latch cell and adds an inverter where the
# enable polarity differs. abc maps only the combinational cells and leaves
# the latch instance alone.
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty -dont_use *__lpflow_lsbuf_*
yosys opt_clean -purge

# Buffer the outputs driven straight from an input
yosys insbuf -buf sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A X
yosys check -assert
yosys tee -o [file join $work stat.txt] stat -liberty $liberty

# Write the mapped netlist
yosys write_verilog -noattr [file join $work mapped.v]
yosys write_json [file join $work mapped.json]

# Bind the written netlist to the kit's models
# Each cell's behaviour is taken from the kit's functional Verilog and never
# from the Liberty under test, because abc and dfflibmap map onto whatever
# function and latch group the Liberty states, and a wrong one would prove
# equal to itself. Read the models with FUNCTIONAL set and USE_POWER_PINS
# unset, where the combinational cells are gate primitives only. The latch
# model instantiates a UDP, which Yosys cannot read, so the project's
# behavioural stand-in of that UDP is read beside it. UNIT_DELAY is defined
# empty so that the other sequential models still parse.
yosys design -reset
yosys read_verilog -DFUNCTIONAL -DUNIT_DELAY= $reference
yosys read_verilog $primitives
yosys read_verilog [file join $work mapped.v]
yosys hierarchy -check -top $top
yosys proc
yosys flatten
yosys rename $top gate

# Prove the mapped netlist equal to the source
# sat has no model of a level-sensitive latch, so async2sync turns each one
# into a register and a multiplexer with the same zero-delay behaviour. Both
# sides start from zero, and the temporal induction covers every state from
# there. An induction that does not close within 4 steps fails.
yosys design -copy-from source -as gold $top
yosys miter -equiv -flatten -make_outputs gold gate miter
yosys hierarchy -top miter
yosys async2sync
yosys sat -verify -tempinduct -maxsteps 4 -set-init-zero -prove trigger 0 -show-inputs -show-outputs miter
puts "map_isolation: equivalence proof passed for $top"
