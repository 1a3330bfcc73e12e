# Isolation design onto the lpflow cells

if {$argc != 4} {
    error "usage: yosys -c map_isolation.tcl -- LIBERTY DESIGN REFERENCE WORK"
}
lassign $argv liberty design reference work
foreach path [list $liberty $design $reference] {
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

# Synthesise and map
yosys synth -flatten -top $top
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
# from the Liberty under test, because abc maps onto whatever function the
# Liberty states and a wrong function would prove equal to itself. Read the
# models with FUNCTIONAL set and USE_POWER_PINS unset, where these cells are
# gate primitives only (the power-pin and sequential models use UDPs, which
# Yosys cannot read). UNIT_DELAY is defined empty so that the sequential
# models, which are never used here, still parse.
yosys design -reset
yosys read_verilog -DFUNCTIONAL -DUNIT_DELAY= $reference
yosys read_verilog [file join $work mapped.v]
yosys hierarchy -check -top $top
yosys flatten
yosys rename $top gate

# Prove the mapped netlist equal to the source
yosys design -copy-from source -as gold $top
yosys miter -equiv -flatten -make_outputs gold gate miter
yosys hierarchy -top miter
yosys sat -verify -prove trigger 0 -show-inputs -show-outputs miter
puts "map_isolation: equivalence proof passed for $top"
