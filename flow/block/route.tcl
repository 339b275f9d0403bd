# Routed block of the kuslice row cells

# Run by python3 -m kuslice.route, which sets BLOCK_ROOT, BLOCK_NETLIST and BLOCK_OUT
set root $::env(BLOCK_ROOT)
set netlist $::env(BLOCK_NETLIST)
set out $::env(BLOCK_OUT)

proc step {text} {
    puts "block: $text"
}

# Read the technology, the cells and the netlist
step "reading the sky130_fd_sc_hd technology LEF and views/kuslice.lef"
read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $root/views/kuslice.lef
read_liberty $root/views/kuslice__tt_025C_1v80.lib
read_verilog $netlist
link_design kuslice_block

# Floorplan on kuslice_site rows with the sky130hd tracks
step "floorplan"
initialize_floorplan -site kuslice_site -utilization 40 -aspect_ratio 1 -core_space 4.76
source $::env(FLOW_HOME)/platforms/sky130hd/make_tracks.tcl

# Taps no more than 14 um apart
step "tap cells"
tapcell -distance 14 -tapcell_master kuslice__tap_1

# Pins on met2 and met3
step "pins"
place_pins -hor_layers met3 -ver_layers met2

# Power grid: met1 rails and met4 stripes
step "power grid"
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name grid -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 13.8 -offset 6.9
add_pdn_connect -grid grid -layers {met1 met4}
pdngen

# Placement
step "global placement"
global_placement -density 0.5 -skip_initial_place
step "detailed placement"
detailed_placement
check_placement -verbose

# Timing repair and the clock tree are left out: the kuslice library has no
# Liberty timing yet, no buffer cell (buf_4 is not drawn) and no tie cell, and
# the write clock of this block is gated by wgate_1 cells, not buffered by a tree
step "fill"
filler_placement {kuslice__fill_2 kuslice__fill_1}
check_placement

# Routing
step "global routing"
set_routing_layers -signal met1-met4
global_route -allow_congestion
step "detailed routing"
detailed_route -output_drc $out/route_drc.rpt -verbose 1

# Results
set core [[ord::get_db_block] getCoreArea]
set width [ord::dbu_to_microns [$core dx]]
set height [ord::dbu_to_microns [$core dy]]
step "core area [format %.1f [expr {$width * $height}]] um2"
step "writing $out/block.odb and $out/block.def"
write_db $out/block.odb
write_def $out/block.def
step done
