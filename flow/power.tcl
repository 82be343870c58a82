read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

set period [get_property [get_clocks clk] period]
if {abs($period - 31.25) > 1e-6} {
  error "clock clk has a period of $period ns, not 31.25 ns"
}

# state after calibration
# Every net but the clock is held at activity 0. With done high the gate latch holds 0, so the clock stops at the
# gate's AND. A case analysis on the latch output crashes report_power in this OpenROAD, so the AND's clock arc is
# disabled instead, and the gated tree and the flops then take the global activity 0 too.
set_power_activity -global -activity 0
if {$::env(GATE) eq "held"} {
  set enable [get_nets -quiet clk_enable]
  if {[llength $enable] != 1} {
    error "no gate enable net clk_enable"
  }
  set latch [get_cells -quiet -of_objects [get_pins -quiet -of_objects $enable -filter "direction == output"]]
  set enable_pin [get_pins -quiet -of_objects $enable -filter "direction == input"]
  if {[llength $latch] != 1 || ![string match "sky130_fd_sc_hd__dlxtn_*" [get_property $latch ref_name]]} {
    error "the gate enable is not driven by one latch"
  }
  if {[llength $enable_pin] != 1} {
    error "the gate enable drives [llength $enable_pin] pins"
  }
  set gate [get_cells -of_objects $enable_pin]
  if {![string match "sky130_fd_sc_hd__and2_*" [get_property $gate ref_name]]} {
    error "the gate enable drives [get_property $gate ref_name], not an AND gate"
  }
  set clock_pin [expr {[get_property $enable_pin lib_pin_name] eq "A" ? "B" : "A"}]
  set_disable_timing -from $clock_pin -to X $gate
} elseif {$::env(GATE) ne "open"} {
  error "GATE is $::env(GATE), not held or open"
}

# clocked pins
# A held gate leaves only the latch and the AND clocked, and an open gate clocks every flop.
set clocked 0
set flops [all_registers -edge_triggered]
foreach pin [get_pins -of_objects $flops -filter "is_register_clock == 1"] {
  if {[lindex [get_property $pin activity] 0] > 0} {
    incr clocked
  }
}
set expected [expr {$::env(GATE) eq "held" ? 0 : [llength $flops]}]
if {[llength $flops] == 0 || $clocked != $expected} {
  error "$clocked of [llength $flops] flops clocked with the gate $::env(GATE)"
}
set latch_clock [get_pins -of_objects [all_registers -level_sensitive] -filter "is_register_clock == 1"]
if {[llength $latch_clock] != 1 || [lindex [get_property $latch_clock activity] 0] <= 0} {
  error "the gate latch is not clocked"
}
puts "clocked flops $clocked of [llength $flops]"

report_power -digits 6
